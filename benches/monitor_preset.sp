Preset and monitor thresholds at one corner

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

* mirror input standing in for a bias user that is not on the bench
.subckt bias_user in vss
xn in in vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_user

* preset: vtune starts at 0.5 V, preset rises at 5 us and falls at 60 us
xfilter_b fb vdd 0 loop_filter
xpreset_b fb pb vdd 0 tune_preset
xmonitor_b fb hb lb ibb vdd 0 tune_monitor
xload_hb hb vdd 0 flop_load
xload_lb lb vdd 0 flop_load
xbias_b vdd 0 tb_b bb_b cb_b pb_b ibb kb_b bias
xuser_tb tb_b 0 bias_user
xuser_bb bb_b 0 bias_user
xuser_cb cb_b 0 bias_user
xuser_pb pb_b 0 bias_user
xuser_kb kb_b 0 bias_user
vpb pbs 0 pulse(0 {vdd} 5u 200p 200p 55u 200u)
rpb pbs pb 1k
.ic v(fb)=0.5 v(xfilter_b.zero)=0.5

* thresholds: slow vtune ramp up and down through 10 kOhm into the filter
xmonitor_c mc hc lc ibc vdd 0 tune_monitor
xfilter_c mc vdd 0 loop_filter
xpreset_c mc pc vdd 0 tune_preset
xload_hc hc vdd 0 flop_load
xload_lc lc vdd 0 flop_load
xbias_c vdd 0 tc_c bc_c cc_c pc_c ibc kc_c bias
xuser_tc tc_c 0 bias_user
xuser_bc bc_c 0 bias_user
xuser_cc cc_c 0 bias_user
xuser_pc pc_c 0 bias_user
xuser_kc kc_c 0 bias_user
rpc pc 0 1k
vramp ramp 0 pwl(0 0.45 40u 0.45 440u 1.45 480u 1.45 880u 0.45)
rramp ramp mc 10k

.control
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
