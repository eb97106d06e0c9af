# fagus_ctrl constraints (ps, fF)

source /opt/signoff/sdc.tcl

# clocks
set ref_period 4000
# fb is the divider's output, which the band search runs at the bank's frequency over N. The ring
# reaches at most 6.83 GHz (ff_cold, top of the vi window) and the divider is checked up to 7.0 GHz,
# so fb stays below 7.0 GHz / 16 = 438 MHz. It is timed at 500 MHz, 14 % above that.
set fb_period 2000

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period [get_ports fb]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# The Gray count crosses from fb to the falling reference edge in fagus_fb_counter. Only one bit
# changes per fb edge, so the sample is right within one count if the bits' skew stays under one
# fb period: bound the bus by that, latency aside, and drop its hold check.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# The only path from ref_clk into fb is the reset into fb's own reset synchroniser: asserted at
# once, released through its two flops. Bound it like the Gray bus.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]

# drive and load
set data_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports {ref_clk fb}]]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports {ref_clk fb}]
set_load 2.0 [all_outputs]

# analog core and host ports, against the reference edge at the registers
set outside [at_mean_arrival ref_clk]

# early comes from the sampler, clocked by the reference; vi_lo and vi_hi are comparators that move
# at most once a reference cycle. All three enter two-flop synchronisers, so half a period is left.
set_input_delay {*}$outside -max 2000 [get_ports {early vi_lo vi_hi}]
set_input_delay {*}$outside -min 0 [get_ports {early vi_lo vi_hi}]

# The chip's reset is released on the reference clock by the chip's own synchroniser.
set_input_delay {*}$outside -max 2000 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]

# The host writes the register bus on the reference clock.
set_input_delay {*}$outside -max 2000 [get_ports {addr[*] wdata[*] we}]
set_input_delay {*}$outside -min 0 [get_ports {addr[*] wdata[*] we}]

# band, trim and p settle a search step (32 cycles) before the count that uses them, and the pump
# controls, hold and the resets a cycle before the loop acts on them. div_rst is retimed on a
# reference edge inside the divider, so every control must reach the core within half a period.
set analog_outputs [get_ports {band[*] trim[*] p[*] pump_en frc_up frc_dn hold osc_rst div_rst \
                               bias_fast locked}]
set_output_delay {*}$outside -max 2000 $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs

# The host reads rdata on the next reference edge.
set_output_delay {*}$outside -max 2000 [get_ports {rdata[*]}]
set_output_delay {*}$outside -min 0 [get_ports {rdata[*]}]

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
