* sky130 nfet with two fingers, bias point
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vd d 0 1.8
Vg g 0 1.8
Xm d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=2
.control
set num_threads=1
op
write nfet_eta0.raw i(Vd)
.endc
.end
