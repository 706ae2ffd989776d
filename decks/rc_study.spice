* amber-gate study: poly resistor and MIM capacitor RC, tran, ac and parts
.lib "${models}" tt
.temp 27

* low-pass under test
Vin in 0 dc 0 ac 1 pulse(0 ${swing} ${delay} ${rise} ${rise} 50n 100n)
XR1 in out sky130_fd_pr__res_generic_po W=1 L=200
XC1 out 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* parts measured on their own
Vr rtop 0 1
XR2 rtop 0 sky130_fd_pr__res_generic_po W=1 L=200
Vc ctop 0 dc 0 ac 1
XC2 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

.control
set num_threads=1
${tran}
write rc_tran.raw v(in) v(out)
${ac}
write rc_ac.raw v(out)
op
write rc_res.raw i(Vr)
${cap_ac}
write rc_cap.raw i(Vc)
.endc
.end
