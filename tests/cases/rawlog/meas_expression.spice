* sky130 nfet id-vgs, measurement of an expression
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vds d 0 1.8
Vgs g 0 0
Xm d g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1
.control
set num_threads=1
dc Vgs 0 1.8 0.05
meas dc id_1v8 find -i(Vds) at=1.8
write meas_expression.raw i(Vds)
.endc
.end
