* sky130 nfet bias point without a control block
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Xm d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
Vgs g 0 1.8
Vds d 0 1.8
.end
