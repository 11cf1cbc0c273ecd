* inputleaksheet replay.sp: {cell} {when} at {corner}, replayed from a written Liberty file
* The kit's subckt as shipped (never the rewritten copy); the state's initialising sequence, then
* its final input vector held for {hold_ns} ns. Saves the currents of VDD, VSS and every input.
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
