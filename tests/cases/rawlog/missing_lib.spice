* model library that does not exist
.lib $PDK_ROOT/nokit/libs.tech/combined/sky130.lib.spice tt
.temp 27
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
print v(a)
.endc
.end
