* Behavioural detector and divider

.subckt pfd_model ref fb up upb dn dnb vdd vss
Ain [ref fb] [ref_d fb_d] detector_in
Ahigh high detector_high
Aup high ref_d null clear up_d upb_d detector_flop
Adn high fb_d null clear dn_d dnb_d detector_flop
Aclear [up_d dn_d] clear detector_reset
Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] detector_out
.model detector_in adc_bridge(in_low={vdd/2 - 1m} in_high={vdd/2 + 1m} rise_delay=1e-13 fall_delay=1e-13)
.model detector_high d_pullup(load=1e-15)
.model detector_flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1e-13 fall_delay=1e-13)
* the reset delay sets the shortest up and down pulse
.model detector_reset d_and(rise_delay=200p fall_delay=1e-13)
.model detector_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends pfd_model

.subckt divider_model clk fb vdd vss
Ain [clk] [clk_d] divider_in
Adivide clk_d fb_d divider_count
Aout [fb_d] [fb] divider_out
.model divider_in adc_bridge(in_low={vdd/2 - 1m} in_high={vdd/2 + 1m} rise_delay=1e-13 fall_delay=1e-13)
* the whole chain's delay, from the oscillator crossing to the feedback edge
.model divider_count d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=500p fall_delay=500p)
.model divider_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends divider_model
