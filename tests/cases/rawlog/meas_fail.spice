* rc low-pass, one measurement out of range
.temp 27
V1 in 0 PULSE(0 1 1n 0.1n 0.1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.tran 0.1n 5n
.meas tran vmax max v(out)
.meas tran tdel trig v(in) val=0.5 rise=1 targ v(out) val=1.5 rise=1
.control
set num_threads=1
.endc
.end
