* Detector and pump: zero-charge search, the deck body that pfd_pump.sh completes
.param period={1/150e6}
.param lag=0
.param vtune=0.95
.param rsource=200

* Supply
Vvdd vdd 0 {vdd}

* Reference and feedback clocks through kit buffers
Vref refsrc 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
Vfb fbsrc 0 pulse(0 {vdd} {1n+lag} 50p 50p {period/2-50p} {period})
Rref refsrc refin {rsource}
Rfb fbsrc fbin {rsource}
Xbref refin 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
Xbfb fbin 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* Detector, pump and bias
Xpfd ref fb up upb dn dnb vdd 0 pfd
Ren vdd en 1k
Xpump up upb dn dnb en out ib_pump vdd 0 charge_pump
Xbias vdd 0 ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias

* Input diodes of the other bias users
XMtail ib_tail ib_tail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=1.45 as=2.175 pd=12.32 ps=17.48
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbank ib_bank ib_bank 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pump output held at the tuning voltage
Vout out 0 {vtune}

* Both flip-flops start reset, since the operating point may latch either one
.ic v(xpfd.uq)=0 v(xpfd.dq)=0 v(xpfd.uqb)={vdd} v(xpfd.dqb)={vdd}

.control
let window_start = 1e-9 + 3 / 150e6 - 1e-9
let window_stop = window_start + 1 / 150e6
let worst = 0
let probe = 20e-12

* Zero-charge search at both ends of the tracking window
foreach point 0.7 1.2
  alterparam vtune = $point
  alterparam lag = 0
  reset
  tran 2p 27n
  meas tran charge_a integ i(vout) from=$&window_start to=$&window_stop
  set charge_a = $&charge_a
  alterparam lag = $&probe
  reset
  tran 2p 27n
  meas tran charge_b integ i(vout) from=$&window_start to=$&window_stop
  set charge_b = $&charge_b
  let slope = ($charge_b - $charge_a) / probe
  let zero = -$charge_a / slope
  set slope = $&slope
  set zero = $&zero
  alterparam lag = $zero
  reset
  tran 2p 27n
  meas tran charge_c integ i(vout) from=$&window_start to=$&window_stop
  let error = abs($zero - charge_c / $slope) * 1e12
  echo "search at $point V: charge at 0 ps $charge_a, slope $slope, zero at $&error ps"
  if error > worst
    let worst = error
  end
end

echo "static_error_ps = $&worst"
.endc
