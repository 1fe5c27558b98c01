Oscillating tank's load on vtune and the room left for it at one corner

vsupply vdd 0 {vdd}

* The bias block and pump of the filter's section run from vdd_ac, which is switched
* off by alterparam before the transient, because the idle pump would otherwise set
* its time step.
.param ac_on=1
vsupply_ac vdd_ac 0 {vdd * ac_on}

* trap as in the oscillator bench, because gear damps the tank
.option method=trap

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

* oscillating tank on vtune, band 5, with the loads it has in the IP
.include blocks/oscillator.spice
.subckt tank_fixture vtune vdd vss
xosc outp outn vtune band0 band1 band2 band3 ready ib_tail ib_bank vdd vss oscillator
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

* The tank is off for the AC runs and on for the transient. With the tank powered, no operating point
* of the filter's section converged at ff_cold (gmin and source stepping both failed), and the
* transient fallback ran for over 15 minutes. The two sections share nothing but the supply.
vsupply_tank vdd_tank 0 {vdd * (1 - ac_on)}
xtank vtune_osc vdd_tank 0 tank_fixture
* 20 mV steps at 0.7, 0.95 and 1.2 V, the first after 20 ns for the swing to settle
vtune_osc vtune_osc 0 pwl(0 0.69 20n 0.69 20.05n 0.71 24n 0.71 25n 0.94 31n 0.94
+ 31.05n 0.96 35n 0.96 36n 1.19 42n 1.19 42.05n 1.21 46n 1.21)

.control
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

* load of the oscillating tank on vtune
alterparam ac_on=0
reset
* The current into vtune carries a ripple of about 0.3 mA at twice the tank frequency,
* so we average the delivered charge over 2 ns windows rather than integrate the
* current between two instants. The tank's common mode still drifts, so the charge
* step is taken against the slope of the two windows before it.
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
* A tank that does not oscillate (or stays unpowered) loads vtune less, so the room is printed only
* with the swing of a running tank.
let filter_vtune_headroom_pf = ac2.filter_c1_pf / 30 - ac2.filter_c2_pf - tank_load_pf
if osc_swing_v > 0.3
  print filter_vtune_headroom_pf
else
  echo "the tank is not oscillating in the transient, so no headroom is printed"
end
.endc
