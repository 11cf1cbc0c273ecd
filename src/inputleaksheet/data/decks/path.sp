* inputleaksheet path.sp: {path} at {corner}
* The mapped netlist {design}: each instance the kit's subckt as shipped. {reset} low from t = 0, high
* from {reset_ns} ns; {clk} a straight ramp from {edge_ns} ns: input slew {slew_ns} ns between the
* library's slew thresholds, {ramp_ns} ns from rail to rail. Held levels: {held}.
* Loads on the output ports: {loads}.
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}
.options gmin=1e-15 abstol=1e-15 {step}
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
{instances}
{caps}
.control
pre_set strict_errorhandling
set num_threads=1
set filetype=binary
save {saves}
tran {tstep} {tstop} 0 {tmax}
write out.raw
.endc
.end
