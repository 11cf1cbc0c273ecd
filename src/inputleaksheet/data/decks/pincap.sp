* inputleaksheet pincap.sp: {cell} pin {pin}, side state {when}, at {corner}
* The side state's input vector and .op, its outputs and inner nets set to their settled voltages;
* {lead_ns} ns later a rising and a falling ramp on {pin}, each followed by {window_ns} ns of settling.
* One transient a slew: {slews}.
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
X1 {nodes} {cell}
{nodesets}
.control
pre_set strict_errorhandling
set num_threads=1
set filetype=binary
set appendwrite
save {saves}
{runs}
.endc
.end
