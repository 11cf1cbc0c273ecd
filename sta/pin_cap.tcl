# Pin capacitance as OpenSTA applies it, one input net at a time.
# Usage: sta -no_init -no_splash -exit sta/pin_cap.tcl  (with env LIB a merged library, DESIGN tests/cases/pin_cap.v)
read_liberty $::env(LIB)
read_verilog $::env(DESIGN)
link_design pin_cap

# report each input port's net
foreach port [all_inputs] {
  report_net -digits 6 [get_name $port]
}
