current_design misca_seq

# CLOCK
set clk_period 500.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# PORT GROUPS
set lines {AZO AZX AZV CLR SA SB SO FA FAV FBX FBV FBO DP DZ DN VPC VPD HCOL HREF CKH CKL}
set line_ports {}
foreach line $lines {
  lappend line_ports ${line}_EN
}
set row_ports {TST RST TX SEL GAIN16 VALID CODE[*]}

# PORT DELAYS
# The level shifters of the column take a few ns on either side. The row outputs are timed to
# the rising edge, and the switch lines, which change at both edges, to both.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

set_input_delay {*}$outside -max 5.0 [all_inputs -no_clocks]
set_input_delay {*}$outside -min 0.5 [all_inputs -no_clocks]

set_output_delay {*}$outside -max 5.0 [get_ports $row_ports]
set_output_delay {*}$outside -min 0.0 [get_ports $row_ports]

# A line must not change within 1.0 ns of either edge. The phase generator takes a newly
# enabled line only once DTB has fallen after the edge (0.35 ns at ss_cold), and the column
# benches drive the lines 1.0 ns after the edge through d_cosim.
set_output_delay {*}$outside -max 5.0 [get_ports $line_ports]
set_output_delay {*}$outside -min -1.0 [get_ports $line_ports]
set_output_delay {*}$outside -clock_fall -max 5.0 -add_delay [get_ports $line_ports]
set_output_delay {*}$outside -clock_fall -min -1.0 -add_delay [get_ports $line_ports]
