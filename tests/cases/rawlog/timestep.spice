* current source with no solution after 1 ns
.temp 27
B1 0 a I = time < 1n ? 0 : (v(a) < 0.5 ? 1m : -1m)
R1 a 0 1k
.control
set num_threads=1
tran 10p 3n
write timestep.raw v(a)
.endc
.end
