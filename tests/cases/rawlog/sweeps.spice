* sweeps whose row counts are not round
.temp 27
Vin in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
R2 out 0 3k
.control
set num_threads=1
dc Vin 0 1.8 0.07
write sweeps.raw v(out)
set appendwrite
dc Vin 0 1.8 0.07 R2 1k 2.2k 0.25k
write sweeps.raw v(out)
dc Vin 1.8 0 -0.3
write sweeps.raw v(out)
ac oct 3 1k 1meg
write sweeps.raw v(out)
ac lin 11 1meg 2meg
write sweeps.raw v(out)
ac dec 7 1.5meg 3.3g
write sweeps.raw v(out)
.endc
.end
