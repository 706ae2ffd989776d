* amber-gate testbench: ${cell} at ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
${options}

* supplies
Vvpwr vpwr 0 ${vdd}
Vvpb vpb 0 ${vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* inputs
${sources}

* cell and load
Xdut ${ports} ${cell}
${loads}
${control}
.end
