* Behavioural tri-state PFD with lock window, and charge pump, for closing the loop before the
* transistor blocks are swapped in
.subckt pfd_behavioural refr divr up upb dn dnb win vdd vss twin=100p treset=200p
Aref [refr divr] [refr_d divr_d] adc_in
Aup one refr_d NULL reset_d up_d upb_d dff_pfd
Adn one divr_d NULL reset_d dn_d dnb_d dff_pfd
Aboth [up_d dn_d] both and_pfd
Adelay both reset_d buf_reset
Aany [up_d dn_d] any or_pfd
Aanyd any any_d buf_window
Awin any_d both NULL NULL late win_d dff_pfd
Aout [up_d upb_d dn_d dnb_d win_d] [up upb dn dnb win] dac_out
Aone one one_src
.model adc_in adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model dac_out dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model dff_pfd d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model and_pfd d_and(rise_delay=10p fall_delay=10p)
.model or_pfd d_or(rise_delay=10p fall_delay=10p)
.model buf_reset d_buffer(rise_delay={treset} fall_delay=10p)
.model buf_window d_buffer(rise_delay={twin} fall_delay=10p)
.model one_src d_pullup
.ends pfd_behavioural

.subckt cp_behavioural up upb dn dnb vctrl vdd vss icp=200u
Bpump vss vctrl I={icp*(0.5+0.5*tanh(20*(v(up)-0.9))) - icp*(0.5+0.5*tanh(20*(v(dn)-0.9)))}
.ends cp_behavioural
