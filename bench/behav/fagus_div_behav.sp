* FAGUS behavioural divider
* Bench model only: counts rising edges of inp; N = 16 + p while rst is low.
.subckt fagus_div_behav inp inn p3 p2 p1 p0 rst ncml fb vdd vss
+ delay=60p

* digital clock gated by reset
Aclk [inp rst] [dclk drst] adc
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1f fall_delay=1f)
Agate [dclk drstb] dgated andgate
.model andgate d_and(rise_delay=1f fall_delay=1f)
Ainv drst drstb invgate
.model invgate d_inverter(rise_delay=1f fall_delay=1f)
Adiv dgated dfb divider
.model divider d_fdiv(div_factor=20 high_cycles=10 i_count=1 rise_delay={delay} fall_delay={delay})
Aout [dfb] [fbs] dac
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=20p t_fall=20p)
Rout fbs fb 300
.ends fagus_div_behav
