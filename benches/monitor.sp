Loop filter, preset and monitor at one corner

vsupply vdd 0 {vdd}

* Sections used only by op and ac run from vdd_ac, and the oscillator from vdd_osc.
* Each is switched off by alterparam before the transients that do not need it,
* because an idle pump and an oscillator would otherwise set the time step of the
* 880 us run.
.param ac_on=1 osc_on=0
vsupply_ac vdd_ac 0 {vdd * ac_on}
vsupply_osc vdd_osc 0 {vdd * osc_on}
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

* filter impedance with everything else that sits on vtune: preset off, monitor,
* and the pump enabled with its switches idle as between detector pulses
xfilter_a fa vdd 0 loop_filter
xpreset_a fa pa vdd 0 tune_preset
xmonitor_a fa ha la iba vdd 0 tune_monitor
xload_ha ha vdd 0 flop_load
xload_la la vdd 0 flop_load
xbias_a vdd_ac 0 ta_a ba_a ca_a ipa iba ka_a bias
xuser_ta ta_a 0 bias_user
xuser_ba ba_a 0 bias_user
xuser_ca ca_a 0 bias_user
xuser_ka ka_a 0 bias_user
xpump_a upa upba dna dnba ena fa ipa vdd_ac 0 charge_pump
rupa upa 0 1k
rupba upba vdd_ac 1k
rdna dna 0 1k
rdnba dnba vdd_ac 1k
rena ena vdd_ac 1k
rpa pa 0 1k
iac 0 fa dc 0 ac 1
* The idle pump leaves about 70 nA on the node at tt, which would walk a weaker hold
* to a rail. The hold adds only conductance, which the control block takes out again.
rhold fa hold 100k
vhold hold 0 0.95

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

* monitor input capacitance at three vtune levels
xmonitor_e1 ve1 he1 le1 ibe1 vdd 0 tune_monitor
xmonitor_e2 ve2 he2 le2 ibe2 vdd 0 tune_monitor
xmonitor_e3 ve3 he3 le3 ibe3 vdd 0 tune_monitor
* one bias block, three of its 20 uA outputs
xbias_e vdd_ac 0 te_e ibe2 ibe3 pe_e ibe1 ke_e bias
xuser_te te_e 0 bias_user
xuser_pe pe_e 0 bias_user
xuser_ke ke_e 0 bias_user
vve1 ve1 0 dc 0.6 ac 1
vve2 ve2 0 dc 0.95 ac 1
vve3 ve3 0 dc 1.3 ac 1

* supply power, preset off and vtune mid-window
vsupply_d vdd_d 0 {vdd}
xpreset_d vd pd vdd_d 0 tune_preset
xmonitor_d vd hd ld ibd vdd_d 0 tune_monitor
xload_hd hd vdd_d 0 flop_load
xload_ld ld vdd_d 0 flop_load
* The bias block has a supply of its own. The 20 uA it sends into the monitor is
* measured in vsense_d and counted with the monitor's power.
xbias_d vdd_ac 0 td_d bd_d cd_d pd_d ibd_source kd_d bias
vsense_d ibd_source ibd 0
xuser_td td_d 0 bias_user
xuser_bd bd_d 0 bias_user
xuser_cd cd_d 0 bias_user
xuser_pd pd_d 0 bias_user
xuser_kd kd_d 0 bias_user
rpd pd 0 1k
vvd vd 0 0.95

* preset leakage onto vtune, preset off
xpreset_low vlow pl vdd 0 tune_preset
xpreset_high vhigh pl vdd 0 tune_preset
rpl pl 0 1k
vlow vlow 0 0.5
vhigh vhigh 0 1.3

* oscillating tank on vtune, band 5, with the loads it has in the IP
.include blocks/oscillator.spice
.subckt tank_fixture vtune vdd vss
xosc outp outn vtune band0 band1 band2 band3 ib_tail ib_bank vdd vss oscillator
xbias vdd vss ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias
xuser_pump ib_pump vss bias_user
xuser_mon ib_mon vss bias_user
xbuf outp outn clk ib_buf vdd vss vco_buf
xfirst clk q qb vdd vss tspc_div2
xcml outp outn adcp adcn ib_cml vdd vss cml_out
cadcp adcp vss 100f
cadcn adcn vss 100f
rband0 band0 vdd 1k
rband1 band1 vss 1k
rband2 band2 vdd 1k
rband3 band3 vss 1k
* A 100 ps current pulse across the tank starts the oscillation.
ikick outn outp pulse(0 2m 10p 20p 20p 100p 1)
.ends tank_fixture

xtank vtune_osc vdd_osc 0 tank_fixture
* 20 mV steps at 0.7, 0.95 and 1.2 V, the first after 20 ns for the swing to settle
vtune_osc vtune_osc 0 pwl(0 0.69 20n 0.69 20.05n 0.71 24n 0.71 25n 0.94 31n 0.94
+ 31.05n 0.96 35n 0.96 36n 1.19 42n 1.19 42.05n 1.21 46n 1.21)

.control
* leakage and power
op
let preset_leak_low_na = abs(i(vlow)) * 1e9
let preset_leak_high_na = abs(i(vhigh)) * 1e9
let preset_leak_na = (preset_leak_low_na + preset_leak_high_na + abs(preset_leak_low_na - preset_leak_high_na)) / 2
let power_mw = (abs(i(vsupply_d)) + abs(i(vsense_d))) * v(vdd_d) * 1e3
print preset_leak_low_na preset_leak_high_na preset_leak_na power_mw

* filter values from the impedance at 1 kHz and 20 MHz
* At 1 kHz the node reads C1 + C2. At 20 MHz the series R-C1 branch still adds
* a susceptance of (1/wC1)/(R^2 + (1/wC1)^2), which we subtract before reading C2,
* and a few passes settle R and C2 together.
ac lin 1 1k 1k
let ctotal = imag(1 / v(fa)) / (2 * pi * 1e3)
ac lin 1 20meg 20meg
let omega = 2 * pi * 20e6
let y = 1 / v(fa) - 1 / @rhold[resistance]
let c2 = imag(y) / omega
let pass = 0
while pass < 4
  let c1 = ac1.ctotal - c2
  let zs = 1 / (y - j(c2 * omega))
  let xc1 = 1 / (omega * c1)
  let c2 = (imag(y) - xc1 / (real(zs) ^ 2 + xc1 ^ 2)) / omega
  let pass = pass + 1
end
let zs = 1 / (y - j(c2 * omega))
let filter_r_kohm = real(zs) / 1e3
let filter_c1_pf = (ac1.ctotal - c2) * 1e12
let filter_c2_pf = c2 * 1e12
print filter_r_kohm filter_c1_pf filter_c2_pf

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
alterparam ac_on=0
reset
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

* load of the oscillating tank on vtune
* The current into vtune carries a ripple of about 0.3 mA at twice the tank frequency,
* so we average the delivered charge over 2 ns windows rather than integrate the
* current between two instants. The tank's common mode still drifts, so the charge
* step is taken against the slope of the two windows before it.
* trap as in the oscillator bench, because gear damps the tank
alterparam osc_on=1
reset
option method=trap
tran 3.5p 46n 0 3.5p
let tank_charge = integ(-i(vtune_osc))
meas tran tank_early_070 avg tank_charge from=16n to=18n
meas tran tank_before_070 avg tank_charge from=18n to=20n
meas tran tank_after_070 avg tank_charge from=21n to=23n
meas tran tank_early_095 avg tank_charge from=27n to=29n
meas tran tank_before_095 avg tank_charge from=29n to=31n
meas tran tank_after_095 avg tank_charge from=32n to=34n
meas tran tank_early_120 avg tank_charge from=38n to=40n
meas tran tank_before_120 avg tank_charge from=40n to=42n
meas tran tank_after_120 avg tank_charge from=43n to=45n
meas tran osc_swing_v pp v(xtank.outp) from=16n to=20n
let tank_load_070_pf = (tank_after_070 - tank_before_070 - 1.5 * (tank_before_070 - tank_early_070)) / 0.02 * 1e12
let tank_load_095_pf = (tank_after_095 - tank_before_095 - 1.5 * (tank_before_095 - tank_early_095)) / 0.02 * 1e12
let tank_load_120_pf = (tank_after_120 - tank_before_120 - 1.5 * (tank_before_120 - tank_early_120)) / 0.02 * 1e12
let tank_high = (tank_load_070_pf + tank_load_095_pf + abs(tank_load_070_pf - tank_load_095_pf)) / 2
let tank_load_pf = (tank_high + tank_load_120_pf + abs(tank_high - tank_load_120_pf)) / 2
print osc_swing_v tank_load_070_pf tank_load_095_pf tank_load_120_pf tank_load_pf

* room left on vtune with C1/C2 at 30, after the pump, preset, monitor and tank
let filter_vtune_headroom_pf = ac2.filter_c1_pf / 30 - ac2.filter_c2_pf - tank_load_pf
print filter_vtune_headroom_pf
.endc
