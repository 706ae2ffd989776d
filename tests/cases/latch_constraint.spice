* dlxtp_1 constraint check at one table point, three runs in one batch deck
.lib "${models}" tt
.include "${netlist}"
.temp 25
.option reltol=1e-4

Vvpwr vpwr 0 1.8
Vvpb vpb 0 1.8
Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vd d 0 pwl(${data_pwl})
Vg gate 0 pwl(${relaxed_pwl})
Xdut d gate vgnd vnb vpb vpwr q sky130_fd_sc_hd__dlxtp_1
Cq q 0 0.5f

.control
set num_threads=1
save v(d) v(gate) v(q)
tran 1p ${stop}n 0 5p
${relaxed_lines}
meas tran relaxed_low min v(q) from=${window_from}n to=${stop}n
meas tran relaxed_high max v(q) from=${window_from}n to=${stop}n
alter @vg[pwl] = [ ${inside_pwl} ]
destroy all
tran 1p ${stop}n 0 5p
${inside_lines}
meas tran inside_low min v(q) from=${window_from}n to=${stop}n
meas tran inside_high max v(q) from=${window_from}n to=${stop}n
meas tran inside_end find v(q) at=${end_at}n
alter @vg[pwl] = [ ${outside_pwl} ]
destroy all
tran 1p ${stop}n 0 5p
${outside_lines}
meas tran outside_low min v(q) from=${window_from}n to=${stop}n
meas tran outside_high max v(q) from=${window_from}n to=${stop}n
meas tran outside_end find v(q) at=${end_at}n
.endc
.end
