* rc low-pass, batch ascii raw file
.temp 27
V1 in 0 DC 0 AC 1 PULSE(0 1 1n 0.1n 0.1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.tran 0.1n 10n
.ac dec 5 1meg 10g
.save v(in) v(out)
.control
set num_threads=1
set filetype=ascii
.endc
.end
