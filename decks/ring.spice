* amber-gate ring: ${stages} dlxtp_1 stages and one inv_1 at ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
${options}

* supplies, and GATE held high on every latch
Vvpwr vpwr 0 ${vdd}
Vvpb vpb 0 ${vdd}
Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vgate gate 0 ${vdd}

* stages, each loaded by the next stage's input only
${ring}

* one edge at the first latch's input
.ic ${initial}
${control}
.end
