# ============================================================================
# constraint.sdc   rx_logic timing, ps and fF
# ============================================================================

source /opt/signoff/sdc.tcl

set period 800

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk_word -period $period [get_ports clk_word]

# Interpolator code steps move the clk_word period, which the specification's
# period rows hold within 790 to 810 ps, so 10 ps covers any lane that passes
# them (datasheet, section 6.4).
set_clock_uncertainty -setup 10 [get_clocks clk_word]
set_clock_uncertainty -hold  10 [get_clocks clk_word]

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set data_inputs [get_ports {data[*]}]
set host_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]

set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports clk_word]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $host_inputs

# one lane gate and about 20 um of wire
set_load 5 [all_outputs]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

set outside [at_mean_arrival clk_word]

# The lane launches data 10 to 300 ps after the falling edge of clk_word at
# its own output, which is this block's clk_word port. These delays therefore
# count from the port and not from the tree's mean arrival.
set_input_delay  -clock clk_word -clock_fall -min 10  $data_inputs
set_input_delay  -clock clk_word -clock_fall -max 300 $data_inputs

# Host registers on the rising edge take a quarter of the period for their
# clock to output (about 130 ps at the slow corner) and wire, and hold 5 %.
set_input_delay  {*}$outside -min 40  $host_inputs
set_input_delay  {*}$outside -max 200 $host_inputs

# Lane retiming and host capture take a quarter of the period for wire and setup.
set_output_delay {*}$outside -min 0   [all_outputs]
set_output_delay {*}$outside -max 200 [all_outputs]
