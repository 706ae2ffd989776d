* sky130 poly resistor and mim capacitor, ac source without a magnitude
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vin in 0 dc 0
XR1 in out sky130_fd_pr__res_generic_po W=1 L=200
XC1 out 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.control
set num_threads=1
ac dec 10 10k 1g
meas ac f3db when vdb(out)=-3.0103 fall=1
write ac_no_magnitude.raw v(out)
.endc
.end
