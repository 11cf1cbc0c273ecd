# OpenSTA looks up the arc A -> Y of u1 (cell buf) at given points and prints its table lookups:
# for each point a line "point SLEW LOAD", then report_dcalc (axis values, the four table corners,
# Delay and Slew, rise and fall).
# Usage: sta -no_init -no_splash -exit sta/nldm_dcalc.tcl
#   env LIB: the Liberty file; NETLIST: tests/cases/nldm_buf.v;
#   POINTS: "SLEW LOAD SLEW LOAD ...", in the library's time and capacitance units.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design top
foreach {slew load} $::env(POINTS) {
  set_input_transition $slew [get_ports a]
  set_load $load [get_ports y]
  puts "point $slew $load"
  report_dcalc -from u1/A -to u1/Y -digits 6
}
