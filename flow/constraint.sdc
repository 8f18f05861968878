# ------------------------------------------------------------------------------
# constraint.sdc           Wickfin logic clocks and ports
# ------------------------------------------------------------------------------
# Times in ps and loads in fF, the units of the kit's Liberty

# Budgets
set word_period   640
set div4_period   [expr {4 * $word_period}]
set demux_max     200
set demux_min     40
set bus_max       [expr {0.3 * $div4_period}]
set bus_min       20
set output_max    [expr {0.3 * $div4_period}]
set output_min    0
set port_driver   BUFx4_ASAP7_75t_R
set port_load     4

# Clocks
create_clock -name clk_word -period $word_period [get_ports clk_word]

# clk_div4 is rooted at the buffer cell after the divider register, because the
# clock tree builder stops on a generated clock placed on a register output.
create_generated_clock -name clk_div4 -source [get_ports clk_word] -divide_by 4 \
    [get_pins gearbox.divider_buffer.driver/Y]

# clk_logic leaves its port from the root of clk_div4's tree, and the outside
# master clocks the register bus and takes the codes on it. The tree builder
# refuses a second clock on the root net (CTS-0114), so clk_logic is declared
# only once the tree is built, and before it both clocks are ideal and equal.
# With several corners in one session OpenSTA takes a generated clock's source
# latency across all of them and credits no common path from clk_logic to
# clk_div4, so the flow's repair counts the budgets from clk_div4 as it reaches
# the port, which is the same edge. Sign-off times one corner a session.
if {!([info exists ::clock_tree_built] && $::clock_tree_built)} {
    set logic_edge [list -clock clk_div4]
} elseif {[llength [get_scenes]] > 1} {
    set logic_edge [list -clock clk_div4 -reference_pin [get_ports clk_logic]]
} else {
    create_generated_clock -name clk_logic -source [get_pins gearbox.divider_buffer.driver/Y] \
        -master_clock clk_div4 -divide_by 1 [get_ports clk_logic]
    set logic_edge [list -clock clk_logic -reference_pin [get_ports clk_logic]]
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Crossings into clk_div4
# The word hold registers load two clk_word edges before clk_div4 rises and
# then stay for four, and the reset synchroniser releases two edges before the
# divider's first rise. Every path from clk_word into clk_div4 therefore has two
# word periods for setup, and the hold check moves to two periods after the edge.
set crossing_starts [get_cells {gearbox.data_hold* gearbox.err_hold* gearbox.hold_valid*
                                reset_sync.rst_n_out*}]
set_multicycle_path -setup -start 2 -from $crossing_starts -to [get_clocks clk_div4]
set_multicycle_path -hold  -start 3 -from $crossing_starts -to [get_clocks clk_div4]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
set_driving_cell -lib_cell $port_driver -pin Y [all_inputs]
set_load $port_load [all_outputs]

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set word_edge [at_mean_arrival clk_word]

# The slice's demux launches data0/1 and err0/1 on clk_word, so its clock to
# output delay and the wires take about a third of the word period.
set slice_inputs [get_ports {data0[*] data1[*] err0[*] err1[*]}]
set_input_delay {*}$word_edge -max $demux_max $slice_inputs
set_input_delay {*}$word_edge -min $demux_min $slice_inputs

# Register bus and codes, on clk_logic outside
set bus_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay {*}$logic_edge -max $bus_max $bus_inputs
set_input_delay {*}$logic_edge -min $bus_min $bus_inputs

set div4_outputs [get_ports {vga_code[*] ctle_code[*] tap[*] tap_sign trim_d0[*] trim_d1[*]
                              trim_e0[*] trim_e1[*] word[*] word_valid reg_rdata[*]
                              ready timeout state[*]}]
set_output_delay {*}$logic_edge -max $output_max $div4_outputs
set_output_delay {*}$logic_edge -min $output_min $div4_outputs

# clk_logic carries no data and has no budget of its own, but OpenSTA's setup
# check counts every output without a clocked output delay as unconstrained,
# even one that a clock is declared on. Sign-off, one corner a session, gives
# the port a zero delay on its master clock. With clk_logic declared this
# times nothing, and without it the clock itself is timed as data. The flow's
# repair sessions leave the port out, because they would try to mend that.
if {[llength [get_scenes]] == 1} {
    set_output_delay 0 -clock clk_div4 [get_ports clk_logic]
}

# rst_n only reaches the reset synchroniser, whose release is on clk_word, so
# its assertion keeps a bound of one word period and no removal check. The
# outside master drives it from clk_logic, and the bound is the only budget.
set_input_delay 0 {*}[lrange $logic_edge 0 1] [get_ports rst_n]
set_max_delay $word_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
