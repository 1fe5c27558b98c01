Loop filter, preset and monitor at one corner

vsupply vdd 0 {vdd}
ehalf half 0 vdd 0 0.5

* Gear integration: at 20 ns steps the trapezoidal rule rings at the
* comparators' regenerative edges and shows chatter that the circuit lacks.
.option method=gear

* flip-flop input as the monitor's load
.subckt flop_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
.ends flop_load

* filter impedance, preset off and monitor on the node
xfilter_a fa 0 loop_filter
xpreset_a fa pa vdd 0 tune_preset
xmonitor_a fa ha la iba vdd 0 tune_monitor
xload_ha ha vdd 0 flop_load
xload_la la vdd 0 flop_load
iba vdd iba 20u
rpa pa 0 1k
iac 0 fa dc 0 ac 1
rhold fa hold 1e12
vhold hold 0 0.95

* preset: vtune starts at 0.5 V, preset rises at 5 us and falls at 60 us
xfilter_b fb 0 loop_filter
xpreset_b fb pb vdd 0 tune_preset
xmonitor_b fb hb lb ibb vdd 0 tune_monitor
xload_hb hb vdd 0 flop_load
xload_lb lb vdd 0 flop_load
ibb vdd ibb 20u
vpb pbs 0 pulse(0 {vdd} 5u 200p 200p 55u 200u)
rpb pbs pb 1k
.ic v(fb)=0.5 v(xfilter_b.zero)=0.5

* thresholds: slow vtune ramp up and down through 10 kOhm into the filter
xmonitor_c mc hc lc ibc vdd 0 tune_monitor
xfilter_c mc 0 loop_filter
xpreset_c mc pc vdd 0 tune_preset
xload_hc hc vdd 0 flop_load
xload_lc lc vdd 0 flop_load
ibc vdd ibc 20u
rpc pc 0 1k
vramp ramp 0 pwl(0 0.45 40u 0.45 440u 1.45 480u 1.45 880u 0.45)
rramp ramp mc 10k

* monitor input capacitance at three vtune levels
xmonitor_e1 ve1 he1 le1 ibe1 vdd 0 tune_monitor
xmonitor_e2 ve2 he2 le2 ibe2 vdd 0 tune_monitor
xmonitor_e3 ve3 he3 le3 ibe3 vdd 0 tune_monitor
ibe1 vdd ibe1 20u
ibe2 vdd ibe2 20u
ibe3 vdd ibe3 20u
vve1 ve1 0 dc 0.6 ac 1
vve2 ve2 0 dc 0.95 ac 1
vve3 ve3 0 dc 1.3 ac 1

* supply power, preset off and vtune mid-window
vsupply_d vdd_d 0 {vdd}
xpreset_d vd pd vdd_d 0 tune_preset
xmonitor_d vd hd ld ibd vdd_d 0 tune_monitor
xload_hd hd vdd_d 0 flop_load
xload_ld ld vdd_d 0 flop_load
ibd vdd_d ibd 20u
rpd pd 0 1k
vvd vd 0 0.95

* preset leakage onto vtune, preset off
xpreset_low vlow pl vdd 0 tune_preset
xpreset_high vhigh pl vdd 0 tune_preset
rpl pl 0 1k
vlow vlow 0 0.5
vhigh vhigh 0 1.3

.control
* leakage and power
op
let preset_leak_low_na = abs(i(vlow)) * 1e9
let preset_leak_high_na = abs(i(vhigh)) * 1e9
let preset_leak_na = (preset_leak_low_na + preset_leak_high_na + abs(preset_leak_low_na - preset_leak_high_na)) / 2
let power_mw = abs(i(vsupply_d)) * v(vdd_d) * 1e3
print preset_leak_low_na preset_leak_high_na preset_leak_na power_mw

* filter values from the impedance at 1 kHz and 20 MHz
* C1 still adds a little susceptance at 20 MHz, so we remove it once with
* the 1 kHz total before reading R and C2.
ac lin 1 1k 1k
let ctotal = imag(1 / v(fa)) / (2 * pi * 1e3)
ac lin 1 20meg 20meg
let omega = 2 * pi * 20e6
let y = 1 / v(fa)
let c2 = imag(y) / omega
let zs = 1 / (y - j(c2 * omega))
let c1 = ac1.ctotal - c2
let c2 = (imag(y) + 1 / (omega * c1) / (real(zs) ^ 2 + 1 / (omega * c1) ^ 2)) / omega
let zs = 1 / (y - j(c2 * omega))
let filter_r_kohm = real(zs) / 1e3
let filter_c1_pf = (ac1.ctotal - c2) * 1e12
let filter_c2_pf = c2 * 1e12
let filter_vtune_headroom_pf = filter_c1_pf / 30 - filter_c2_pf
print filter_r_kohm filter_c1_pf filter_c2_pf filter_vtune_headroom_pf

* monitor input capacitance
let cin1 = abs(imag(i(vve1))) / omega * 1e15
let cin2 = abs(imag(i(vve2))) / omega * 1e15
let cin3 = abs(imag(i(vve3))) / omega * 1e15
let cin_high = (cin1 + cin2 + abs(cin1 - cin2)) / 2
let cin_low = (cin1 + cin2 - abs(cin1 - cin2)) / 2
let mon_cin_ff = (cin_high + cin3 + abs(cin_high - cin3)) / 2
let mon_cin_spread_ff = mon_cin_ff - (cin_low + cin3 - abs(cin_low - cin3)) / 2
print mon_cin_ff mon_cin_spread_ff


* preset level, settling and release step
tran 20n 880u
meas tran preset_v find v(fb) at=55u
meas tran preset_supply_v find v(vdd) at=55u
let preset_ratio_pct = preset_v / preset_supply_v * 100
print preset_ratio_pct
meas tran preset_off_before_v find v(fb) at=59.5u
meas tran preset_off_after_v find v(fb) at=64u
let preset_off_step_mv = abs(preset_off_after_v - preset_off_before_v) * 1e3
let settle_level = preset_v - 0.005
meas tran preset_settle_s when v(fb)=settle_level rise=1
let preset_settle_us = (preset_settle_s - 5e-6) * 1e6
print preset_off_step_mv preset_settle_us

* thresholds and hysteresis
meas tran mon_hi_rise_v find v(mc) when v(hc)=v(half) rise=1
meas tran mon_hi_fall_v find v(mc) when v(hc)=v(half) fall=1
meas tran mon_lo_rise_v find v(mc) when v(lc)=v(half) fall=1
meas tran mon_lo_fall_v find v(mc) when v(lc)=v(half) rise=1
let mon_hi_hyst_mv = (mon_hi_rise_v - mon_hi_fall_v) * 1e3
let mon_lo_hyst_mv = (mon_lo_rise_v - mon_lo_fall_v) * 1e3
let mon_window_v = mon_hi_rise_v - mon_lo_fall_v
print mon_hi_hyst_mv mon_lo_hyst_mv mon_window_v
.endc
