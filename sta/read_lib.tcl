# OpenSTA reads a written Liberty file and lists its cells.
# Usage: sta -no_init -no_splash -exit sta/read_lib.tcl  (with env LIB set to the file)
set lib $::env(LIB)
read_liberty $lib
foreach c [get_lib_cells */*] {
  puts "cell [get_name $c]"
}
