* nfet_01v8 id-vds family, nested dc sweep and alter loop in one session
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option reltol=1e-7
Xm d g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1
Vgs g 0 0
Vds d 0 1.8
.control
set num_threads=1
dc Vds 0 1.8 0.01 Vgs 0.6 1.8 0.3
write family.raw i(Vds) v(g)
set appendwrite
foreach vg 0.6 0.9 1.2 1.5 1.8
  alter Vgs $vg
  dc Vds 0 1.8 0.01
  write family_loop.raw i(Vds) v(g)
end
.endc
.end
