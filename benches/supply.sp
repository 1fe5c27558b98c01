Bank lines, supply-loss detector and ready through supply steps, ramps and a slow sweep

* Every section reshapes one supply waveform through parameters and a reset.
.param s0=0 t1=1u s1=0 t2=2u s2=0 t3=3u s3=0 t4=4u s4=0 t5=5u s5=0 t6=6u s6=0 t7=7u s7=0
* A level of -1 stands for the corner's supply.
vsupply vdd 0 pwl(0 {s0} {t1} {s1 < 0 ? vdd : s1} {t2} {s2 < 0 ? vdd : s2} {t3} {s3 < 0 ? vdd : s3}
+ {t4} {s4 < 0 ? vdd : s4} {t5} {s5 < 0 ? vdd : s5} {t6} {s6 < 0 ? vdd : s6} {t7} {s7 < 0 ? vdd : s7})

* band code and preset as logic levels on the supply
.param bit0=0 bit1=0 bit2=0 bit3=0
eband0 band0 0 vdd 0 {bit0}
eband1 band1 0 vdd 0 {bit1}
eband2 band2 0 vdd 0 {bit2}
eband3 band3 0 vdd 0 {bit3}
epreset preset 0 vdd 0 1

* mirror input standing in for a bias user that is not on the bench
.subckt bias_user in vss
xn in in vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_user

* quiet tank: the tail's enable is tied low, so the bank driver's ready is only watched
xcoil outp outn vdd 0 coil
xtank outp outn tail vtune b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 0 tank
xtail tail ib_tail outp outn 0 vdd 0 vco_tail
xdriver band0 band1 band2 band3 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vtune ready ib_bank vdd 0 bank_driver
xfilter vtune vdd 0 loop_filter
xpreset vtune preset vdd 0 tune_preset
xbias vdd 0 ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias
xuser_buf ib_buf 0 bias_user
xuser_cml ib_cml 0 bias_user
xuser_pump ib_pump 0 bias_user
xuser_mon ib_mon 0 bias_user

.control
* line departure through a step to 1.71 V and back, at code 0 and code 4
* The first window is the last instant before the return edge, 1 us after the first edge.
let departure = 0
let ready_worst = 0
foreach code 0 4
  if $code = 0
    alterparam bit2=0
  else
    alterparam bit2=1
  end
  alterparam s0=1.89
  alterparam t1=1u
  alterparam s1=1.89
  alterparam t2=1.05u
  alterparam s2=1.71
  alterparam t3=2.05u
  alterparam s3=1.71
  alterparam t4=2.1u
  alterparam s4=1.89
  alterparam t5=7.1u
  alterparam s5=1.89
  alterparam t6=7.2u
  alterparam s6=1.89
  alterparam t7=7.3u
  alterparam s7=1.89
  reset
  tran 2n 7.1u 0 20n
  if $code = 0
    let first = 0
  else
    let first = 4
  end
  let line = first
  while line < 15
    let index = line
    * A failed meas keeps its old value, so each reading starts from a value that fails the row.
    let before = 10
    let shift = 10
    let during = 10
    let after = 10
    meas tran before find v(b$&index) at=0.99u
    let shift = abs(v(b$&index) - before)
    meas tran during max shift from=2.0u to=2.05u
    meas tran after max shift from=3.1u to=7.1u
    let worst = (during + after + abs(during - after)) / 2
    * An on line stands near 0.7 V before the step, so any other reading is a missing line.
    let plausible = (before gt 0.3) and (before lt 1.2)
    let worst = worst * plausible + 10 * (1 - plausible)
    let const.departure = (const.departure + worst + abs(const.departure - worst)) / 2
    let line = line + 1
  end
end
let line_departure_mv = const.departure * 1e3
print line_departure_mv

* detector thresholds on a slow sweep, 1.80 to 1.30 V and back at 10 mV/us, with a faster dip
* to 0.8 V between, where the bias has lost its headroom
alterparam bit2=0
alterparam s0=1.8
alterparam t1=1u
alterparam s1=1.8
alterparam t2=51u
alterparam s2=1.3
alterparam t3=56u
alterparam s3=0.8
alterparam t4=61u
alterparam s4=1.3
alterparam t5=111u
alterparam s5=1.8
alterparam t6=112u
alterparam s6=1.8
alterparam t7=113u
alterparam s7=1.8
reset
tran 10n 112u 0 50n
let supply_trip_v = 10
let supply_release_v = 10
meas tran supply_trip_v find v(vdd) when v(xdriver.supply_ok)=0.7 fall=1
meas tran supply_release_v find v(vdd) when v(xdriver.supply_ok)=0.7 rise=1
let supply_hysteresis_mv = (supply_release_v - supply_trip_v) * 1e3
print supply_trip_v supply_release_v supply_hysteresis_mv

* time to ready from a supply ramp, code 8 with the preset on
alterparam bit3=1
foreach ramp 100n 2u
  alterparam s0=0
  alterparam t1=$ramp
  alterparam s1=-1
  alterparam t2=80u
  alterparam s2=-1
  alterparam t3=81u
  alterparam s3=-1
  alterparam t4=82u
  alterparam s4=-1
  alterparam t5=83u
  alterparam s5=-1
  alterparam t6=84u
  alterparam s6=-1
  alterparam t7=85u
  alterparam s7=-1
  reset
  tran 10n 80u 0 50n
  let supply_up = -1
  let ready_up = 1
  meas tran supply_up when v(vdd)=1.7099 rise=1
  meas tran ready_up when v(ready)=0.9 rise=1
  let ready_time = ready_up - supply_up
  let const.ready_worst = (const.ready_worst + ready_time + abs(const.ready_worst - ready_time)) / 2
end
let ready_after_supply_us = const.ready_worst * 1e6
print ready_after_supply_us
.endc
.end
