* inputleaksheet arc.sp: {cell} {arc}, side state {when}, at {corner}
* The side state's input vector and .op, its outputs and inner nets set to their settled voltages;
* {lead_ns} ns later a straight ramp on {related}: input slew {slew_ns} ns between the library's slew
* thresholds, {ramp_ns} ns from rail to rail. {out} carries CL, one transient for each load of the
* list ({loads}); the other outputs are unloaded. Step control: {step}.
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}
.options gmin=1e-15 abstol=1e-15 {step}
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
X1 {nodes} {cell}
CL {out_node} 0 {first_load}
{nodesets}
.control
pre_set strict_errorhandling
set num_threads=1
set filetype=binary
set appendwrite
save {saves}
foreach c {load_list}
  alter CL $c
  tran {tstep} {tstop} 0 {tmax}
  write out.raw {saves}
end
.endc
.end
