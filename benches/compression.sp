capvega output compression at maximum gain, 100 MHz

.include cells/vga_top.spice

* supplies and reference currents
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref vdd iref 20u
irefl vddl irefl 20u

* tone, input balun and 50 ohm legs
vsig sig 0 dc 0 sin(0 1m 100meg)
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50
rsn sn inn 50

* control driver centred on vctlcm, vctl = +0.4 V
vhalfp halfp 0 dc 0.2
vhalfn halfn 0 dc -0.2
ecp cp halfp vctlcm 0 1
ecn cn halfn vctlcm 0 1
rcp cp vctlp 1k
rcn cn vctln 1k
rlcp cp lvctlp 1k
rlcn cn lvctln 1k

xdut vdd 0 inp inn outp outn vctlp vctln vctlcm iref vga_top
xload vddl 0 outp outn loutp loutn lvctlp lvctln lvctlcm irefl vga_top

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp inn outp outn

* differential source amplitude from 1 mV to 300 mV peak in 25 log steps
* each step starts from the operating point, settles for 5 periods and keeps the next 5
let steps = 25
let k = 0
while k < steps
  let amplitude = 1m * 300 ^ (k / (steps - 1))
  alter @vsig[sin] = [ 0 $&amplitude 100meg ]
  tran 0.1n 100n 50n
  linearize v(inp) v(inn) v(outp) v(outn)
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  set index = $&k
  if k < 10
    set name = compression_0{$index}.txt
  else
    set name = compression_{$index}.txt
  end
  wrdata $name vin vout
  destroy all
  let k = k + 1
end
.endc

.end
