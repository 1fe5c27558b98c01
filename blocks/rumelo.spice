* rumelo top level
.subckt rumelo ref band0 band1 band2 band3 en preset vt_hi vt_lo ready fb adc_p adc_n vdd vss

* oscillator and output
Xosc outp outn vtune band0 band1 band2 band3 ready ib_tail ib_bank vdd vss oscillator
Xout outp outn adc_p adc_n ib_cml vdd vss cml_out
* ready runs to the logic
Cw_ready ready vss 10f

* feedback divider, 32
Xbuf outp outn clk ib_buf vdd vss vco_buf
Xdiv1 clk div2 div2b vdd vss tspc_div2
Xdiv2 div2 div4 div4b vdd vss tspc_div2
Xdiv3 div4 div8 div8b vdd vss tspc_div2
Xdiv4 div8 fb vdd vss div4
* feedback runs to the detector and to the logic
Cw_fb fb vss 10f

* detector, pump and filter
Xref ref vss vss vdd vdd refin sky130_fd_sc_hd__buf_4
Xpfd refin fb up upb dn dnb vdd vss pfd
Xpump up upb dn dnb en vtune ib_pump vdd vss charge_pump
Xfilter vtune vdd vss loop_filter
* vtune runs to the tank, the pump, the preset and the monitor
Cw_vtune vtune vss 10f

* tuning voltage preset and window
Xpreset vtune preset vdd vss tune_preset
Xmonitor vtune vt_hi vt_lo ib_mon vdd vss tune_monitor

Xbias vdd vss ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias
.ends rumelo
