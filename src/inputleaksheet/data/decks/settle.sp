* inputleaksheet settle.sp: {cell} {when} at {corner}
* The state's initialising sequence, then its final input vector held for {hold_ns} ns, on the kit's
* subckt as shipped. check replay runs the same deck for the state a written `when` names.
.lib cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
X1 {nodes} {cell}
.control
pre_set strict_errorhandling
set num_threads=1
set filetype=binary
save {saves}
tran {tstep} {tstop} 0 {tmax}
write out.raw
.endc
.end
