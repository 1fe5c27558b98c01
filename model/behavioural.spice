* Behavioural detector

* Tri-state detector of digital flops, with up and dn as analog levels of 0 and 1 V
* for the pump model. The adc_bridge acts at the first time point past a crossing,
* so the caller puts a breakpoint of the reference source just past the threshold
* and bounds the step across the feedback edge.
.subckt detector_model ref fb up dn params: threshold=0.9 reset=300p
Ain [ref fb] [ref_d fb_d] detector_in
Ahigh high detector_high
Aup high ref_d null clear up_d null detector_flop
Adn high fb_d null clear dn_d null detector_flop
Aclear [up_d dn_d] clear detector_reset
Aout [up_d dn_d] [up dn] detector_out
.model detector_in adc_bridge(in_low={threshold - 1u} in_high={threshold} rise_delay=1e-13 fall_delay=1e-13)
.model detector_high d_pullup(load=1e-15)
.model detector_flop d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13)
.model detector_reset d_and(rise_delay={reset} fall_delay=1e-13)
.model detector_out dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.ends detector_model

