# OpenSTA times the path from the rising edge of the clock port to the rising edge of the output port
# END of a mapped netlist, and prints it with report_checks (full_clock_expanded: the clock port's slew
# and load, then each pin's load, slew, delay and arrival).
# Usage: sta -no_init -no_splash -exit sta/timed_path.tcl
#   env LIB: the merged Liberty file; NETLIST: the mapped netlist (yosys write_verilog); TOP: its module;
#   CLK: the clock port; CLK_SLEW: its input transition; OPEN: the latch enable ports held at 1;
#   LOADS: "PORT LOAD PORT LOAD ..."; END: the output port at the path's end.
#   Times in ps, capacitances in fF (set_cmd_units below), whatever the library's units.
# The clock is propagated: the slew at each CLK pin is the port's input transition, as in a deck whose
# clock source drives the pins directly. set_case_analysis 1 on a latch enable holds the latch open:
# OpenSTA then times its D to Q arc as a combinational arc (search/Latches.cc, latchDtoQEnable: a
# constant 1 on the enable gives LatchEnableState::open).
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set_cmd_units -time ps -capacitance fF
create_clock -name clk -period 100000 [get_ports $::env(CLK)]
set_propagated_clock [all_clocks]
set_input_transition $::env(CLK_SLEW) [get_ports $::env(CLK)]
foreach p $::env(OPEN) {
  set_case_analysis 1 [get_ports $p]
}
foreach {p c} $::env(LOADS) {
  set_load $c [get_ports $p]
}
set_output_delay 0 -clock clk [get_ports $::env(END)]
report_checks -path_delay max -rise_to [get_ports $::env(END)] -fields {slew cap input_pins} -digits 6 \
  -format full_clock_expanded
