* sky130 pw2nd junction diode, forward sweep
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Va a 0 0
Xd a 0 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
.control
set num_threads=1
dc Va 0 0.8 0.05
write diode_ikr.raw i(Va)
.endc
.end
