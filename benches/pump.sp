* Charge pump up/down mismatch and stack headroom over the tuning window

.param upon=1
.param rsource=1k
.param enon=1
.param lost=0
.param rout=1m
.param early=0

* Supply and bias
Vvdd vdd 0 {vdd}
Xbias vdd 0 ib_tail ib_buf ib_cml ibias ib_mon ib_bank bias
XMtail ib_tail ib_tail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbank ib_bank ib_bank 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Switch drive through a gate-driver impedance
Vup upsrc uppulse {upon*vdd}
Vupb upbsrc upbpulse {(1-upon)*vdd}
* In the lost-reference case dn rises at 10 ns, so the DC value is the final one otherwise
Vdn dnsrc dnpulse pwl(0 {(1-upon)*(1-lost)*(1-early)*vdd} 10n {(1-upon)*(1-lost)*(1-early)*vdd} 10.1n {(1-upon)*(1-early)*vdd})
Vdnb dnbsrc dnbpulse pwl(0 {vdd-(1-upon)*(1-lost)*(1-early)*vdd} 10n {vdd-(1-upon)*(1-lost)*(1-early)*vdd} 10.1n {vdd-(1-upon)*(1-early)*vdd})
* The enable case has the detector's pulses for a feedback 3 ns early (dn 3.4 ns and up 0.4 ns
* every reference period) from 10 ns, and en rising at 20 ns. They are zero in every other case.
Vuppulse uppulse 0 pulse(0 {early*vdd} 13n 50p 50p 0.4n 6.667n)
Vupbpulse upbpulse 0 pulse(0 {-early*vdd} 13n 50p 50p 0.4n 6.667n)
Vdnpulse dnpulse 0 pulse(0 {early*vdd} 10n 50p 50p 3.4n 6.667n)
Vdnbpulse dnbpulse 0 pulse(0 {-early*vdd} 10n 50p 50p 3.4n 6.667n)
Ven ensrc 0 pwl(0 {(1-early)*enon*vdd} 20n {(1-early)*enon*vdd} 20.1n {enon*vdd})
Rup upsrc up {rsource}
Rupb upbsrc upb {rsource}
Rdn dnsrc dn {rsource}
Rdnb dnbsrc dnb {rsource}
Ren ensrc en {rsource}

* Output held at the tuning voltage, and let go (1 TOhm) for the lost-reference and enable cases
Vout outsrc 0 1.0
Rout outsrc out {rout}
Xfilter out vdd 0 loop_filter
.ic v(out)=1.0 v(xfilter.zero)=1.0

Xdut up upb dn dnb en out ibias vdd 0 charge_pump

* Source stepping alone. Gmin stepping failed at nearly every sweep point, which made a run take
* up to 7 minutes, and in one ff_cold seed it settled on a state with the pump's input at 0.64 V
* and no current, which a supply ramp never reaches.
.option gminsteps=0

.control
* signoff's start file selects HSPICE compatibility, in which every point of a dc sweep is a new
* operating point from the junction guess, and each point then fails Newton and needs source stepping.
* Each sweep therefore runs in ngspice's own mode, where a point starts from the one before, at reltol
* 1e-5 so that it settles where the operating points do, and then back at ngspice's default 1e-3, at
* which the rest of the deck runs. The mode is back before each reset, and
* ngspice reads it again only when it reads a file, hence the empty source.
save all
+ @m.xdut.xmps.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmps.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmpco.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpco.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmpswo.msky130_fd_pr__pfet_01v8[vds]

* Up current
if $?ngbehavior
  set compat = $ngbehavior
end
unset ngbehavior
source /dev/null
option reltol=1e-5
dc vout 0.5 1.3 0.02
option reltol=1e-3
if $?compat
  set ngbehavior = $compat
end
source /dev/null
let iup = i(vout)
let mup_source = abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let mup_cascode = abs(@m.xdut.xmpco.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpco.msky130_fd_pr__pfet_01v8[vdsat])
let dup_switch = abs(@m.xdut.xmpswo.msky130_fd_pr__pfet_01v8[vds])

* Down current
alterparam upon=0
reset
save all
+ @m.xdut.xmns.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmns.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmnco.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmnco.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmnswo.msky130_fd_pr__nfet_01v8[vds]
if $?ngbehavior
  set compat = $ngbehavior
end
unset ngbehavior
source /dev/null
option reltol=1e-5
dc vout 0.5 1.3 0.02
option reltol=1e-3
if $?compat
  set ngbehavior = $compat
end
source /dev/null
let idn = -i(vout)
let mdn_source = abs(@m.xdut.xmns.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmns.msky130_fd_pr__nfet_01v8[vdsat])
let mdn_cascode = abs(@m.xdut.xmnco.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnco.msky130_fd_pr__nfet_01v8[vdsat])
let ddn_switch = abs(@m.xdut.xmnswo.msky130_fd_pr__nfet_01v8[vds])

* Disabled, with up asserted
alterparam upon=1
alterparam enon=0
reset
if $?ngbehavior
  set compat = $ngbehavior
end
unset ngbehavior
source /dev/null
option reltol=1e-5
dc vout 0.5 1.3 0.02
option reltol=1e-3
if $?compat
  set ngbehavior = $compat
end
source /dev/null
let ioff = abs(i(vout))

* Floor with dn held on, where the clamp's current meets the down current
* A 20 mV sweep finds the crossing, and a 2 mV sweep then covers that interval and a point either
* side. Its points lie on the 2 mV grid from 0.35 V, so the floor reads as a full 2 mV sweep would.
* Without a crossing the fine sweep covers the whole span and the measurement fails.
alterparam upon=0
alterparam enon=1
reset
if $?ngbehavior
  set compat = $ngbehavior
end
unset ngbehavior
source /dev/null
option reltol=1e-5
dc vout 0.35 0.55 0.02
let coarse = i(vout)
let low = 0.35
let high = 0.55
let k = 0
while k < length(coarse) - 1
  if coarse[k] * coarse[k + 1] <= 0
    let low = 0.35 + 0.02 * k - 0.002
    let high = 0.35 + 0.02 * (k + 1) + 0.002
    break
  end
  let k = k + 1
end
if low < 0.35
  let low = 0.35
end
if high > 0.55
  let high = 0.55
end
dc vout $&low $&high 0.002
meas dc floor_v when i(vout)=0
option reltol=1e-3
if $?compat
  set ngbehavior = $compat
end
source /dev/null
setplot dc3

* Figures
let iupv = dc1.iup
let idnv = dc2.idn
let mismatch = 200 * abs(iupv - idnv) / (iupv + idnv)
let worst = vecmax(mismatch)
let upmin = 1e6 * vecmin(iupv)
let dnmin = 1e6 * vecmin(idnv)
let m1 = 1000 * vecmin(dc1.mup_source)
let m2 = 1000 * vecmin(dc1.mup_cascode)
let m3 = 1000 * vecmin(dc2.mdn_source)
let m4 = 1000 * vecmin(dc2.mdn_cascode)
* switch drops where each stack is tightest, up at 1.3 V and down at 0.5 V
let d1 = 1000 * dc1.dup_switch[length(dc1.dup_switch) - 1]
let d2 = 1000 * dc2.ddn_switch[0]
let leak = 1e9 * vecmax(dc3.ioff)
echo "mismatch_pct = $&worst"
echo "up_current_min_ua = $&upmin"
echo "down_current_min_ua = $&dnmin"
echo "margin_up_source_mv = $&m1"
echo "margin_up_cascode_mv = $&m2"
echo "margin_down_source_mv = $&m3"
echo "margin_down_cascode_mv = $&m4"
echo "drop_up_switch_mv = $&d1"
echo "drop_down_switch_mv = $&d2"
echo "off_current_na = $&leak"
print mismatch dc1.mup_source dc1.mup_cascode dc1.dup_switch
print dc2.mdn_source dc2.mdn_cascode dc2.ddn_switch

* Lost reference, dn held from 1.0 V through the loop filter
alterparam upon=0
alterparam lost=1
alterparam rout=1e12
reset
delete all
save out
* Steps of up to 1 ns after dn has risen moved the lowest output by 37 uV at most against 0.1 ns
* (every corner and seed), for half the time.
tran 0.1n 1.01u 0 1n
meas tran lost_reference_min_v min v(out) from=10n to=1.01u

* Enabled with the feedback early, from 1.0 V through the loop filter
alterparam lost=0
alterparam early=1
reset
delete all
save out
* The pulses' edges are breakpoints. Steps of up to 0.2 ns moved the lowest output by 0.45 mV at most
* against 0.1 ns over every corner and seed, and 0.15 ns by up to 0.76 mV, so the figure carries about
* half a millivolt of step noise at any of these steps.
tran 0.1n 1.02u 0 0.2n
meas tran enable_early_min_v min v(out) from=20n to=1.02u
.endc

.end
