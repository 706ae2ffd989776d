* sky130 nfet with a unit on its width
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vd d 0 1.8
Vg g 0 1.8
Xm d g 0 0 sky130_fd_pr__nfet_01v8 W=1u L=0.15
.control
set num_threads=1
op
print i(Vd)
.endc
.end
