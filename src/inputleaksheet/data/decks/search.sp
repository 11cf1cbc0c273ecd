* inputleaksheet search.sp: {cell} {what}, side state {when}, at {corner}
* The side state's input vector and .op, its outputs and inner nets set to their settled voltages.
* {moving} move by PWL sources that each evaluation of a search sets (alter) before its transient;
* every other input stays at its level. {out} carries CL ({load_ff} fF); the other outputs are unloaded.
* Driven through ngspice's pipe mode: the .control part sets up, and no analysis runs at load.
* Step control: {step}.
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}
.options gmin=1e-15 abstol=1e-15 {step}
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
X1 {nodes} {cell}
CL {out_node} 0 {load}
{nodesets}
.control
pre_set strict_errorhandling
set num_threads=1
set filetype=binary
.endc
.end
