* inputleaksheet cycle.sp: {cell} pin {pin} over a switching cycle from side state {when}, at {corner}
* The rewritten copy (zero-volt sources on every gate, drain and bulk) from the side state's .op, its
* outputs and inner nets set to their settled voltages. {pin} stays low {hold_us} us (OFF), rises in
* {ramp_rise_ps} ps (LH), stays high {hold_us} us (ON), falls in {ramp_fall_ps} ps (HL) and stays low
* {hold_us} us (OFF). Saved: the pin's source current and PSP's igs, igd and igb of {ntrans} transistors
* whose gate is on {pin}. Step free to grow in the steady regions, at most {tmax_ns} ns.
.lib cornerMOSlv.lib {section}
{netlist}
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
{saves}
tran {tstep} {tstop} 0 {tmax}
write out.raw
.endc
.end
