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
set phase1_ports {}
set phase2_ports {}
foreach line $lines {
  lappend phase1_ports ${line}1
  lappend phase2_ports ${line}2
}
set row_ports {TST RST TX SEL GAIN16 VALID CODE[*]}

# PORT DELAYS
# The level shifters of the column take a few ns on either side. The phase-2 lines, and
# DP2, DZ2 and DN2 with them, are used while CLK is low, so they are timed to the falling
# edge. The phase-1 lines and the row outputs are timed to the rising edge.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

set_input_delay {*}$outside -max 5.0 [all_inputs -no_clocks]
set_input_delay {*}$outside -min 0.5 [all_inputs -no_clocks]

set_output_delay {*}$outside -max 5.0 [get_ports [concat $phase1_ports $row_ports]]
set_output_delay {*}$outside -min 0.0 [get_ports [concat $phase1_ports $row_ports]]
set_output_delay {*}$outside -clock_fall -max 5.0 [get_ports $phase2_ports]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports $phase2_ports]
