* rc low-pass, tran and ac
.temp 27
V1 in 0 DC 0 AC 1 PULSE(0 1 1n 0.1n 0.1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 0.1n 20n
write rc_tran.raw v(in) v(out)
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out)
ac dec 5 1meg 10g
write rc_ac_ascii.raw v(in) v(out)
set filetype=binary
write rc_ac.raw v(in) v(out)
setplot tran1
write rc_two.raw v(in) v(out)
setplot ac1
set appendwrite
write rc_two.raw v(in) v(out)
.endc
.end
