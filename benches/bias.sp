* Bias currents, pump current times the filter resistor, and bias power

.param icpr_design=1.524

* Supplies, ramped so that the start-up circuits must act
Vbias vddb 0 pwl(0 0 5u {vdd})
Vvdd vdd 0 pwl(0 0 5u {vdd})

Xbias vddb 0 tail buf cml pump mon bank bias

* Users' input diodes
Vstail tail tailin 0
XMtail tailin tailin 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=1.45 as=2.175 pd=12.32 ps=17.48
Vsbuf buf bufin 0
XMbuf bufin bufin 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vscml cml cmlin 0
XMcml cmlin cmlin 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsmon mon monin 0
XMmon monin monin 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsbank bank bankin 0
XMbank bankin bankin 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Charge pump on ib_pump: up alone from 20 us, down alone from 30 us
Vup upsrc 0 pwl(0 0 20u 0 20.1u {vdd} 30u {vdd} 30.1u 0)
Vupb upbsrc 0 pwl(0 0 5u {vdd} 20u {vdd} 20.1u 0 30u 0 30.1u {vdd})
Vdn dnsrc 0 pwl(0 0 30u 0 30.1u {vdd})
Vdnb dnbsrc 0 pwl(0 0 5u {vdd} 30u {vdd} 30.1u 0)
Rup upsrc up 1k
Rupb upbsrc upb 1k
Rdn dnsrc dn 1k
Rdnb dnbsrc dnb 1k
Ren vdd en 1k
Vout out 0 0.9
Xpump up upb dn dnb en out pump vdd 0 charge_pump

* Replica of the filter resistor, four segments as in the loop filter
Vr rtop 0 1
XRr1 rtop r1 0 sky130_fd_pr__res_high_po w=1.41 l=12.56
XRr2 r1 r2 0 sky130_fd_pr__res_high_po w=1.41 l=12.56
XRr3 r2 r3 0 sky130_fd_pr__res_high_po w=1.41 l=12.56
XRr4 r3 0 0 sky130_fd_pr__res_high_po w=1.41 l=12.56

.tran 20n 40u

* Currents
.meas tran i_up avg i(vout) from=25u to=29u
.meas tran i_dn avg i(vout) from=35u to=39u
.meas tran i_r avg i(vr) from=35u to=39u
.meas tran ib_tail_ua avg par('1e6*i(vstail)') from=35u to=39u
.meas tran ib_buf_ua avg par('1e6*i(vsbuf)') from=35u to=39u
.meas tran ib_cml_ua avg par('1e6*i(vscml)') from=35u to=39u
.meas tran ib_mon_ua avg par('1e6*i(vsmon)') from=35u to=39u
.meas tran ib_bank_ua avg par('1e6*i(vsbank)') from=35u to=39u
.meas tran bias_power_mw avg par('-1e3*vdd*i(vbias)') from=35u to=39u

* Pump current times the filter resistor
.meas tran icp_ua param='1e6*(i_up - i_dn)/2'
.meas tran filter_r_kohm param='-1e-3/i_r'
.meas tran icpr_v param='(i_up - i_dn)/2 * (-1/i_r)'
.meas tran icpr_error_pct param='100*abs(icpr_v/icpr_design - 1)'

.end
