* diode with an unknown model parameter and a missing osdi library
.temp 27
.model dx d is=1e-14 foo=2
V1 a 0 1
R1 a b 1k
D1 b 0 dx
.control
set num_threads=1
osdi nokit.osdi
op
print v(b)
.endc
.end
