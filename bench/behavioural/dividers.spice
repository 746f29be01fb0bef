* Behavioural divide-by-N, fitted to the transistor dividers at the corner

* delay is from the adc's decision to the div_p event and must exceed the div_p buffer's
* max(-skew, 0) + 1 ps; skew is signed, from div_p rising to div_n falling (negative when div_n
* leads); edge is the bridges' full ramp
.subckt divider_behavioural tank_p tank_n div_p div_n vdd vss params: n=32 high_cycles=16 delay=20p skew=1p
+ high=1.2 low=0 edge=30p
bdifference difference vss v='v(tank_p)-v(tank_n)'
adco [difference] [dco_digital] divider_threshold
adivide dco_digital divided divider_count
abuffer divided divided_p divider_buffer
ainvert divided divided_n divider_inverter
aout [divided_p divided_n] [div_p div_n] divider_output
.model divider_threshold adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model divider_count d_fdiv div_factor={n} high_cycles={high_cycles} i_count=0
+ rise_delay={delay-max(-skew,0)-1p} fall_delay={delay-max(-skew,0)-1p}
.model divider_buffer d_buffer rise_delay={max(-skew,0)+1p} fall_delay={max(-skew,0)+1p}
.model divider_inverter d_inverter rise_delay={max(skew,0)+1p} fall_delay={max(skew,0)+1p}
.model divider_output dac_bridge out_low={low} out_high={high} t_rise={edge} t_fall={edge}
.ends divider_behavioural
