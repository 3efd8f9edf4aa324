capvega gain ends and supply current with the control common mode off vctlcm

.include cells/vga_top.spice
.include benches/load.sp

* supplies and reference currents, the reference counted with the dut
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref vdd iref 20u

* input balun and 50 ohm legs
vsig sig 0 dc 0 ac 1
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50
rsn sn inn 50

* control driver on vctlcm plus a common-mode error in series, ramped from -0.4 to +0.4 V in the transient
vhalfp halfp cmerr dc 0.2 pwl(0 -0.2 1u -0.2 5u 0.2)
vhalfn halfn cmerr dc -0.2 pwl(0 0.2 1u 0.2 5u -0.2)
vcmerr cmerr 0 dc 0.05
ecp cp halfp vctlcm 0 1
ecn cn halfn vctlcm 0 1
rcp cp vctlp 1k
rcn cn vctln 1k

xdut vdd 0 inp inn outp outn vctlp vctln vctlcm iref vga_top
xload vddl 0 outp outn xdut.vtn xdut.vfa xdut.vlp xdut.vcg xdut.vlf xdut.vcmi iref vga_load_buffered

.option method=gear reltol=1e-4
* from zero volts the first Newton pass never converges and spends its 100 iterations before gmin stepping
* takes over: noopiter goes to gmin stepping at once
.option noopiter

.control
set num_threads=1
save inp inn outp outn vdd#branch

* every figure starts at a sentinel and is printed only once its analysis has run
let gain_max = -1e30
let gain_min = -1e30
let idd_max = -1
foreach offset 0.05 -0.05
  alter vcmerr dc = $offset
  let sign = $offset
  if sign > 0
    set side = high
  else
    set side = low
  end

  let const.gain_max = -1e30
  alter vhalfp dc = 0.2
  alter vhalfn dc = -0.2
  ac lin 1 100meg 100meg
  let const.gain_max = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  destroy all
  if const.gain_max > -1e29
    echo "gain_max_cm_{$side}_db = $&const.gain_max"
  end

  let const.gain_min = -1e30
  alter vhalfp dc = -0.2
  alter vhalfn dc = 0.2
  ac lin 1 100meg 100meg
  let const.gain_min = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  destroy all
  if const.gain_min > -1e29
    echo "gain_min_cm_{$side}_db = $&const.gain_min"
  end

  let const.idd_max = -1
  alter vhalfp dc = -0.2
  alter vhalfn dc = 0.2
  tran 10n 5u
  let idd = -i(vdd)
  let window = time ge 1u
  let const.idd_max = vecmax(idd * window) * 1e3
  destroy all
  if const.idd_max > 0
    echo "idd_max_cm_{$side}_ma = $&const.idd_max"
  end
end
.endc

.end
