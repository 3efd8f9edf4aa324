capvega cmfb amplifier alone, gain, balance point and unity-gain frequency against the output common mode

vdd vdd 0 {vdd}

* replica-load and tail biases from diodes, as the control and bias blocks make them
xmlp vlp vlp vdd vdd sg13_lv_pmos w=18.3u l=0.5u ng=1
ilp vlp 0 30u
xmbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1
ibn vdd vbn 20u

vcm cm 0 dc 0.5 ac 1
xdut vdd 0 cm cm vlp vbn vcmfb vga_cmfb

* the trim gates of one stage as the load
xmcp vdd vcmfb vdd vdd sg13_lv_pmos w=42u l=0.5u ng=8
xmcn vdd vcmfb vdd vdd sg13_lv_pmos w=42u l=0.5u ng=8

.control
set num_threads=1
save vdd cm vcmfb
dc vcm 0.2 0.9 1m

let half = v(vdd) / 2
meas dc balance_v when vcmfb = $&half cross=1
let slope = abs(deriv(v(vcmfb)))
meas dc slope_max max slope
let balance_mv = balance_v * 1000
let gain_db = db(slope_max)
echo "balance_mv = $&balance_mv"
echo "gain_db = $&gain_db"

* small signal at the balance point
alter vcm dc = $&balance_v
ac dec 50 10k 1g
let loop_db = db(v(vcmfb))
let loop_deg = 180 / pi * cph(v(vcmfb))
meas ac ugf_hz when loop_db = 0 cross=1
meas ac ugf_deg find loop_deg at=$&ugf_hz
let ugf_mhz = ugf_hz / 1e6
let lag_deg = -ugf_deg
echo "ugf_mhz = $&ugf_mhz"
echo "lag_deg = $&lag_deg"
.endc

.end
