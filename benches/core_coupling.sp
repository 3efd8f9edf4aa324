capvega coupling network alone, high-pass corner and loss at 100 MHz

vdd vdd 0 {vdd}
vcmi vcmi 0 {vdd * 0.67}

* balun and 50 ohm legs
vsig sig 0 dc 0 ac 1
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50
rsn sn inn 50

xdut 0 inp inn outp outn vcmi vga_coupling

* the next stage's input pair as the load
xmp vdd outp tail 0 sg13_lv_nmos w=27u l=0.28u ng=6
xmn vdd outn tail 0 sg13_lv_nmos w=27u l=0.28u ng=6
itail tail 0 450u

.control
set num_threads=1
save inp inn outp outn
ac dec 100 10k 1g

let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac pass_db find gain_db at=100meg
let edge_db = pass_db - 3
meas ac corner_hz when gain_db = $&edge_db cross=1
let corner_mhz = corner_hz / 1e6
let loss_db = -pass_db
echo "corner_mhz = $&corner_mhz"
echo "loss_db = $&loss_db"
.endc

.end
