# ============================================================================
# constraint.sdc    Clocks and port budgets of phase_ctrl
# ============================================================================

# sclk at 100 MHz
create_clock -name sclk -period 10.0 [get_ports sclk]

# inverted clock of the sdo flop
# The kit has rising-edge flops only, so synthesis clocks the sdo flop
# through an inverter. Before the tree is built the timer follows that
# inverter by itself. The generated clock is made only afterwards, because
# the flow replaces the inverter ahead of the tree and a clock left on the
# old pin crashes the tree builder. The inverter is found from the flop,
# whose name follows the register's.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set sdo_clock    [get_nets -of_objects [get_pins {sdo$*/CLK}]]
    set sdo_inverter [get_pins -of_objects $sdo_clock -filter "direction == output"]
    create_generated_clock -name sclk_inverted -source [get_ports sclk] -divide_by 1 -invert $sdo_inverter
    set_propagated_clock [all_clocks]
}

# clock uncertainty
set_clock_uncertainty -setup 0.2  [all_clocks]  ;# cycle-to-cycle jitter of the array's sclk
set_clock_uncertainty -hold  0.05 [all_clocks]  ;# margin on the same edge

# drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]  ;# array's line drivers
set_load 0.01 [all_outputs]                                   ;# next element or switch driver, 10 fF

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# serial input
# sdi comes from the sdo of the element before, launched on sclk's falling edge.
set_input_delay -clock sclk -clock_fall -max  3.5 [get_ports sdi]  ;# 2.0 ns sdo there, 1.5 ns wire and sclk skew
set_input_delay -clock sclk -clock_fall -min -1.0 [get_ports sdi]  ;# 0.5 ns sdo there, sclk here up to 1.5 ns late

# load and reset from the array controller
# Both leave the controller on sclk's rising edge and run beside sclk, so
# they skew with it.
set_input_delay -clock sclk -max 4.0 [get_ports {load rst_n}]  ;# 1.0 ns controller, 3.0 ns across the array
set_input_delay -clock sclk -min 0.3 [get_ports {load rst_n}]  ;# controller's shortest clock to output

# serial output
set_output_delay -clock sclk -max  3.0 [get_ports sdo]  ;# 1.5 ns wire and skew, 1.5 ns sdi path there
set_output_delay -clock sclk -min -1.5 [get_ports sdo]  ;# next element's sclk up to 1.5 ns late

# state and standby outputs
# No register takes them. Every element settles within half a period of
# the load edge, so the whole array switches together.
set_output_delay -clock sclk -max 5.0 [get_ports {state[*] phase_bit standby}]  ;# half a period
set_output_delay -clock sclk -min 0.0 [get_ports {state[*] phase_bit standby}]  ;# no capturing register
