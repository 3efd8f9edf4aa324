capvega control common-mode amplifier alone, gain, balance point and phase lag at unity gain against the sensed gate common mode

vdd vdd 0 {vdd}

* tail bias from the reference diode, and the reference level from a copy of M15r at its typical current
ibn vdd vbn 20u
xmbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1
iref vdd vref 17u
xmref vref vref 0 0 sg13_lv_nmos w=4.4u l=4u ng=1

vcm cms 0 dc 0.5 ac 1
xdut vdd 0 vbn vref cms vsk vga_ctlfb

* the level-shift sources as the load, drains at the gate level of the control pair
xmsp gp vsk vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xmsn gn vsk vdd vdd sg13_lv_pmos w=16u l=4u ng=2
vgp gp 0 0.5
vgn gn 0 0.5

* the sources' gate voltage at their typical level-shift current of 8 uA
itarget target 0 8u
xmtarget target target vdd vdd sg13_lv_pmos w=16u l=4u ng=2

.control
set num_threads=1
save vdd cms vsk target vref
dc vcm 0.2 0.9 1m

let slope = abs(deriv(v(vsk)))
meas dc slope_max max slope
let gain_db = db(slope_max)
let aim = v(target)[0]
meas dc balance_v when vsk = $&aim cross=1
let balance_mv = balance_v * 1000
let offset_mv = (balance_v - v(vref)[0]) * 1000
echo "gain_db = $&gain_db"
echo "balance_mv = $&balance_mv"
echo "offset_mv = $&offset_mv"

* small signal at the balance point
alter vcm dc = $&balance_v
ac dec 50 10 1g
let amp_db = db(v(vsk))
let amp_deg = 180 / pi * cph(v(vsk))
meas ac dc_db find amp_db at=10
meas ac ugf_hz when amp_db = 0 cross=1
meas ac ugf_deg find amp_deg at=$&ugf_hz
let ugf_mhz = ugf_hz / 1e6
let lag_deg = -ugf_deg
echo "balance_gain_db = $&dc_db"
echo "ugf_mhz = $&ugf_mhz"
echo "lag_deg = $&lag_deg"
.endc

.end
