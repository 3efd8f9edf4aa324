capvega supply ripple to the outputs at both ends of the control range

.include cells/vga_top.spice
.include benches/load.sp

* ripple on the dut's supply only; the reference current source rides on it
vdd vdd 0 dc {vdd} ac 0
vddl vddl 0 {vdd}
iref vdd iref 20u
irefl vddl irefl 20u

* input balun and 50 ohm legs
vsig sig 0 dc 0 ac 0
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50
rsn sn inn 50

* control driver centred on vctlcm
vhalfp halfp 0 dc 0.2
vhalfn halfn 0 dc -0.2
ecp cp halfp vctlcm 0 1
ecn cn halfn vctlcm 0 1
rcp cp vctlp 1k
rcn cn vctln 1k
rlcp cp lvctlp 1k
rlcn cn lvctln 1k

xdut vdd 0 inp inn outp outn vctlp vctln vctlcm iref vga_top
xload vddl 0 outp outn lvctlp lvctln lvctlcm irefl vga_load

.option method=gear reltol=1e-4

.control
set num_threads=1
save vdd inp inn outp outn
set wr_singlescale
set wr_vecnames

* each end: the signal gain, then the ripple gains to the differential and common-mode outputs
foreach half 0.2 -0.2
  let minus_half = -$half
  alter vhalfp dc = $half
  alter vhalfn dc = $&minus_half
  if $half > 0
    set end = max
  else
    set end = min
  end
  alter @vsig[acmag] = 1
  alter @vdd[acmag] = 0
  ac dec 10 1meg 1g
  set signal = $curplot
  let gain_dm = (v(outp) - v(outn)) / (v(inp) - v(inn))
  alter @vsig[acmag] = 0
  alter @vdd[acmag] = 1
  ac dec 10 1meg 1g
  let supply_dm = (v(outp) - v(outn)) / v(vdd)
  let supply_cm = (v(outp) + v(outn)) / 2 / v(vdd)
  let gain_dm = {$signal}.gain_dm
  set name = supply_rejection_{$end}.txt
  wrdata $name gain_dm supply_dm supply_cm
  * ten points a decade from 1 MHz put 100 MHz at index 20
  let at_100m = frequency[20]
  if abs(at_100m - 100meg) > 1
    echo "Error: the 100 MHz point is not at index 20"
  else
    let psr_cm_db = db(gain_dm[20]) - db(supply_cm[20])
    echo "psr_cm_{$end}_db = $&psr_cm_db"
  end
  destroy all
end
.endc

.end
