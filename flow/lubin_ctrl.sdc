# ------------------------------------------------------------------------------
# lubin_ctrl.sdc   controller constraints at 5.0 GHz divided by 8
# ------------------------------------------------------------------------------
# ASAP7 in the stock flow: times in ps, loads in fF.

current_design lubin_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set ctl_period 1600
set ref_period 200

create_clock -name ctl_clk -period $ctl_period [get_ports ctl_clk]
set_clock_uncertainty 10 [get_clocks ctl_clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Decision words
# ------------------------------------------------------------------------------
# decision_shift launches each word from a TSPC register on the same ctl_clk
# edge, ahead of this block's clock tree. Its clock-to-output at ss (max) and
# ff (min), and its output edge, come from a simulation of the block in the
# same run, so the hold check sees the tree's insertion delay.

source $::env(WORD_DELAY_SDC)

set words [get_ports {word_rise[*] word_fall[*]}]
set_input_delay  -clock ctl_clk -max $word_delay_max $words
set_input_delay  -clock ctl_clk -min $word_delay_min $words
set_input_transition -max $word_edge_max $words
set_input_transition -min $word_edge_min $words
set_input_transition $clock_edge [get_ports ctl_clk]

# ------------------------------------------------------------------------------
# Register port, DVFS inputs and reset
# ------------------------------------------------------------------------------
# The port is synchronous: its master launches from flops on the same ctl_clk,
# given 100 ps of clock-to-output and wire, as the word register needs at ss.
# The tile samples the outputs with a quarter period left for its own logic.

set port_inputs [get_ports {rst_n reg_write reg_addr[*] reg_wdata[*] freeze dvfs_point[*]}]
set_input_delay  -clock ctl_clk -max 100 $port_inputs
set_input_delay  -clock ctl_clk -min 0 $port_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $port_inputs

set port_outputs [get_ports {reg_rdata[*] tile_hold lock loss_of_lock out_of_range}]
set_output_delay -clock ctl_clk -max [expr {$ctl_period / 4}] $port_outputs
set_output_delay -clock ctl_clk -min 0 $port_outputs
set_load 1.0 $port_outputs

# ------------------------------------------------------------------------------
# Codes to the lines
# ------------------------------------------------------------------------------
# No register at the lines takes the codes, so their latency only sets how
# many decisions of the next word are stale. Every code pin must settle within
# two 5.0 GHz reference periods of ctl_clk at the port, less 10 ps of wire and
# edge to the legs, which bounds that count. The clock tree alone takes about
# one period at the slow Liberty corner. Each pin drives a wire across to the
# line and the gates of its legs.

set code_outputs [get_ports {pol coarse[*] rise[*] fall[*] rise_t[*] fall_t[*] fall_enable}]
set_output_delay -clock ctl_clk -max [expr {$ctl_period - 2 * $ref_period + 10}] $code_outputs
set_output_delay -clock ctl_clk -min 0 $code_outputs
set_load 2.0 $code_outputs

# ------------------------------------------------------------------------------
# Coarse and fine hand-off
# ------------------------------------------------------------------------------
# A hand-off moves the coarse and the fine codes on one edge, so every coarse
# pin must arrive within one reference period of every fine pin. Data checks
# compare the two arrivals at the same corner, so the one value holds at ss
# and at ff. Both directions are setup checks because a hold data check is
# taken against the next launch edge.

set coarse_outputs [get_ports {coarse[*]}]
set fine_outputs   [get_ports {rise_t[*] fall_t[*] pol}]
foreach coarse $coarse_outputs {
  foreach fine $fine_outputs {
    set_data_check -from $coarse -to $fine   -setup [expr {-$ref_period}]
    set_data_check -from $fine   -to $coarse -setup [expr {-$ref_period}]
  }
}
