Loop filter, preset and monitor at one corner: leakage, power and impedances

vsupply vdd 0 {vdd}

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
xbias_a vdd 0 ta_a ba_a ca_a ipa iba ka_a bias
xuser_ta ta_a 0 bias_user
xuser_ba ba_a 0 bias_user
xuser_ca ca_a 0 bias_user
xuser_ka ka_a 0 bias_user
xpump_a upa upba dna dnba ena fa ipa vdd 0 charge_pump
rupa upa 0 1k
rupba upba vdd 1k
rdna dna 0 1k
rdnba dnba vdd 1k
rena ena vdd 1k
rpa pa 0 1k
iac 0 fa dc 0 ac 1
* The idle pump leaves about 70 nA on the node at tt, which would walk a weaker hold
* to a rail. The hold adds only conductance, which the control block takes out again.
rhold fa hold 100k
vhold hold 0 0.95

* monitor input capacitance at three vtune levels
xmonitor_e1 ve1 he1 le1 ibe1 vdd 0 tune_monitor
xmonitor_e2 ve2 he2 le2 ibe2 vdd 0 tune_monitor
xmonitor_e3 ve3 he3 le3 ibe3 vdd 0 tune_monitor
* one bias block, three of its 20 uA outputs
xbias_e vdd 0 te_e ibe2 ibe3 pe_e ibe1 ke_e bias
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
xbias_d vdd 0 td_d bd_d cd_d pd_d ibd_source kd_d bias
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
.endc
