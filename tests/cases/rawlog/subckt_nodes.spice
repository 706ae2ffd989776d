* divider instance with one node missing
.temp 27
.subckt div top mid bot
R1 top mid 1k
R2 mid bot 1k
.ends
V1 a 0 1
X1 a b div
.control
set num_threads=1
op
print v(b)
.endc
.end
