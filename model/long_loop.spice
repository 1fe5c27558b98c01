* Long-run loop parts: detector on a digital reference, tune monitor

* Tri-state detector of digital flops on the digital reference and feedback; up and dn leave as
* levels of 0 and 1 V for the pump.
.subckt long_detector ref fb up dn params: reset=300p
Ahigh high long_detector_high
Aup high ref null clear up_d null long_detector_flop
Adn high fb null clear dn_d null long_detector_flop
Aclear [up_d dn_d] clear long_detector_reset
Aout [up_d dn_d] [up dn] long_detector_out
.model long_detector_high d_pullup(load=1e-15)
.model long_detector_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model long_detector_reset d_and(rise_delay={reset} fall_delay=1e-12)
.model long_detector_out dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.ends long_detector

* Tune monitor: vt_hi asserts above hi_rise and releases below hi_fall, vt_lo asserts below lo_fall
* and releases above lo_rise. Each flag is a set-reset latch on two comparators, whose bridges have
* no window between their levels, so that they never pass an unknown to the logic.
.subckt long_monitor vtune vt_hi vt_lo params: hi_rise=1.2 hi_fall=1.18 lo_fall=0.74 lo_rise=0.76
Ahi_set [vtune] [hi_set] long_monitor_compare_hi_rise
Ahi_keep [vtune] [hi_keep] long_monitor_compare_hi_fall
Alo_keep [vtune] [lo_keep] long_monitor_compare_lo_fall
Alo_clear [vtune] [lo_clear] long_monitor_compare_lo_rise
Ahi_clear hi_keep hi_clear long_monitor_not
Alo_set lo_keep lo_set long_monitor_not
Aenable enable long_monitor_high
Ahi hi_set hi_clear enable null null vt_hi null long_monitor_latch
Alo lo_set lo_clear enable null null vt_lo null long_monitor_latch
.model long_monitor_compare_hi_rise adc_bridge(in_low={hi_rise} in_high={hi_rise} rise_delay=1e-12 fall_delay=1e-12)
.model long_monitor_compare_hi_fall adc_bridge(in_low={hi_fall} in_high={hi_fall} rise_delay=1e-12 fall_delay=1e-12)
.model long_monitor_compare_lo_fall adc_bridge(in_low={lo_fall} in_high={lo_fall} rise_delay=1e-12 fall_delay=1e-12)
.model long_monitor_compare_lo_rise adc_bridge(in_low={lo_rise} in_high={lo_rise} rise_delay=1e-12 fall_delay=1e-12)
.model long_monitor_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model long_monitor_high d_pullup(load=1e-15)
.model long_monitor_latch d_srlatch(sr_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0)
.ends long_monitor
