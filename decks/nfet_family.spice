* amber-gate study: nfet_01v8 id-vds family, nested sweep and alter loop
.lib "${models}" tt
.temp 27
${options}

* device and sources
Xm d g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1
Vgs g 0 0
Vds d 0 1.8

.control
set num_threads=1
${nested}
write nested.raw i(Vds) v(g)
set appendwrite
foreach vg ${gate_volts}
  alter Vgs $$vg
  ${inner}
  write loop.raw i(Vds) v(g)
end
.endc
.end
