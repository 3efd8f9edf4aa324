capvega input compression at minimum gain, 100 MHz

.include cells/vga_top.spice
.include benches/load.sp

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

* control driver centred on vctlcm, vctl = -0.4 V
vhalfp halfp 0 dc -0.2
vhalfn halfn 0 dc 0.2
ecp cp halfp vctlcm 0 1
ecn cn halfn vctlcm 0 1
rcp cp vctlp 1k
rcn cn vctln 1k
rlcp cp lvctlp 1k
rlcn cn lvctln 1k

xdut vdd 0 inp inn outp outn vctlp vctln vctlcm iref vga_top
xload vddl 0 outp outn lvctlp lvctln lvctlcm irefl vga_load

.option method=gear reltol=1e-4
* from zero volts the first Newton pass never converges and spends its 100 iterations before gmin stepping
* takes over: noopiter goes to gmin stepping at once
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp inn outp outn

* differential source amplitude of 1 mV peak for the small-signal gain, then the maximum-gain deck's grid
* (2.06 dB a step) from its step 13 (22 mV) to its step 26 (483 mV), which puts six steps or more on either
* side of the 1-dB point at every locked corner; the first step's output is only about 50 uV, but it reads
* the gain of a 2.6 mV step within 0.001 dB
* each step starts from the operating point, settles for 5 periods and keeps the next 5 (at tt, windows kept
* from 350 ns moved the 1-dB point by under 0.1%); the steps end one past the first whose gain is 1 dB or more under
* that of the first step, as in the maximum-gain deck
let steps = 15
let last = steps - 1
let crossed = 0
let target = 0
let k = 0
while k <= last
  let amplitude = 1m
  if k > 0
    let amplitude = 1m * 300 ^ ((k + 12) / 24)
  end
  alter @vsig[sin] = [ 0 $&amplitude 100meg ]
  tran 0.1n 100n 50n 0.25n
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

  let turn = 2 * pi * 100meg * time
  let n = length(time) - 1
  let in_c = vin * cos(turn)
  let in_s = vin * sin(turn)
  let out_c = vout * cos(turn)
  let out_s = vout * sin(turn)
  let in_re = mean(in_c) * (n + 1) - (in_c[0] + in_c[n]) / 2
  let in_im = mean(in_s) * (n + 1) - (in_s[0] + in_s[n]) / 2
  let out_re = mean(out_c) * (n + 1) - (out_c[0] + out_c[n]) / 2
  let out_im = mean(out_s) * (n + 1) - (out_s[0] + out_s[n]) / 2
  let gain_db = 10 * log10((out_re^2 + out_im^2) / (in_re^2 + in_im^2))
  if k = 0
    let const.target = gain_db - 1
  end
  if const.crossed = 0
    if gain_db <= const.target
      let const.crossed = 1
      if k < const.last
        let const.last = k + 1
      end
    end
  end
  echo "compression step $&k: source $&amplitude V peak, gain $&gain_db dB, 1 dB under the first at $&const.target dB"
  destroy all
  let k = k + 1
end
.endc

.end
