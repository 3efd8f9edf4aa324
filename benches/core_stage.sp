capvega one stage alone at maximum gain, gain at 100 MHz and flatness from 30 to 300 MHz into the next stage's input

vdd vdd 0 {vdd}

* stage currents of the whole VGA at tt and vctl = +0.4 V, mirrored into the stage by diode replicas
itail vdd vtn 42.12u
xmtr vtn vtn 0 0 sg13_lv_nmos w=5.2u l=0.5u ng=1
ifa vfa 0 42.39u
xmfar vfa vfa sfa vdd sg13_lv_pmos w=8.88u l=0.5u ng=2
xrfar vdd sfa vss rppd w=2u l=21.6u b=0
* vlp from an l 0.5 diode, within 1 mV of the vga's vlp at maximum gain with Mlp at l 0.5, so Mrd sees that vlp
ifb vlp 0 5.40u
xmfbr vlp vlp vdd vdd sg13_lv_pmos w=17.3u l=0.5u ng=1
* vlf from a short diode at the same current for the load-current fold parts
ifl vlf 0 5.40u
xmflr vlf vlf vdd vdd sg13_lv_pmos w=5.5u l=0.15u ng=1
* the stage's own cmfb holds the loads at the replica's current, as in the vga
iref vdd vbn 20u
xmbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1
xcm vdd 0 outp outn vlp vbn vcmfb vga_cmfb
vcg vcg 0 0.0441
vss vss 0 0

* input common mode from an input replica at the stage's current density over 0.25 V of tail
icm vdd cmr 42.12u
xmir cmr cmr cmt 0 sg13_lv_nmos w=2.4u l=0.28u ng=1
rcmt cmt 0 5k
ecm cm 0 cmr 0 1

* balun and 50 ohm legs
vsig sig 0 dc 0 ac 1
esp sp cm sig 0 0.5
esn sn cm sig 0 -0.5
rsp sp inp 50
rsn sn inn 50

xdut vdd 0 inp inn outp outn vtn vfa vlp vcmfb vcg vlf vga_stage

* the next stage's coupling network and input pair as the load
xnext 0 outp outn gp gn cm vga_coupling
xmnp vdd gp ntail 0 sg13_lv_nmos w=27u l=0.28u ng=6
xmnn vdd gn ntail 0 sg13_lv_nmos w=27u l=0.28u ng=6
inext ntail 0 993u

.control
set num_threads=1
save inp inn outp outn cm xdut.tail
op
let output_cm_mv = (v(outp) + v(outn)) / 2 * 1000
let tail_mv = v(xdut.tail) * 1000
let cm_mv = v(cm) * 1000
echo "op_output_cm_mv = $&output_cm_mv"
echo "op_tail_mv = $&tail_mv"
echo "op_input_cm_mv = $&cm_mv"

ac dec 100 10meg 3g
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac low_db find gain_db at=30meg
meas ac mid_db find gain_db at=100meg
meas ac top_db max gain_db from=30meg to=300meg
meas ac bottom_db min gain_db from=30meg to=300meg
meas ac peak_db max gain_db
let edge_db = low_db - 1
meas ac f1db_hz when gain_db = $&edge_db cross=1
let gain_100m_db = mid_db
let window_db = max(top_db - low_db, low_db - bottom_db)
let peaking_db = peak_db - low_db
let f1db_mhz = f1db_hz / 1e6
echo "gain_db = $&gain_100m_db"
echo "window_db = $&window_db"
echo "peaking_db = $&peaking_db"
echo "f1db_mhz = $&f1db_mhz"
.endc

.end
