* Behavioural divide-by-N and bang-bang detector

.subckt divider_behavioural tank_p tank_n div_p div_n vdd vss params: n=32
bdifference difference vss v='v(tank_p)-v(tank_n)'
adco [difference] [dco_digital] divider_threshold
adivide dco_digital divided divider_count
ainvert divided divided_bar divider_inverter
aout [divided divided_bar] [div_p div_n] divider_output
.model divider_threshold adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model divider_count d_fdiv div_factor={n} high_cycles={n/2} i_count=0 rise_delay=20p fall_delay=20p
.model divider_inverter d_inverter rise_delay=1p fall_delay=1p
.model divider_output dac_bridge out_low=0 out_high=1.2 t_rise=30p t_fall=30p
.ends divider_behavioural

.subckt bbpd_behavioural clk d_p d_n early vdd vss
adetect [clk d_p] [clk_digital d_digital] detector_input
adecide d_digital clk_digital NULL NULL decision decision_bar detector_flop
aclock_bar clk_digital clk_bar detector_inverter
aretime decision clk_bar NULL NULL early_digital early_bar detector_flop
aout [early_digital] [early] detector_output
.model detector_input adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model detector_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p
.model detector_inverter d_inverter rise_delay=1p fall_delay=1p
.model detector_output dac_bridge out_low=0 out_high=1.2 t_rise=30p t_fall=30p
.ends bbpd_behavioural
