* inputleaksheet bank_op.sp: {cell} at {corner}, {nstates} states as separate instances
* Each instance has its own sources and .nodeset from its settle run; one .op.
* The instances are of {what}.
.lib cornerMOSlv.lib {section}
{netlist}
.temp {temp}
.options gmin=1e-15 abstol=1e-15 reltol=1e-4
{instances}
.control
pre_set strict_errorhandling
set num_threads=1
set filetype=binary
{saves}
op
write out.raw
.endc
.end
