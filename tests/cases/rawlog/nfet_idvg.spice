* sky130 nfet id-vgs, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vd d 0 1.8
Vg g 0 0
Xm d g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1
.control
set num_threads=1
dc Vg 0 1.8 0.05
write nfet_idvg.raw i(Vd)
.endc
.end
