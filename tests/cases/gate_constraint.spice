* dlclkp_1 constraint check at one table point, three runs in one batch deck
.lib "${models}" tt
.include "${netlist}"
.temp 25
.option reltol=1e-4

Vvpwr vpwr 0 1.8
Vvpb vpb 0 1.8
Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vclk clk 0 pwl(${clock_pwl})
Vgate gate 0 pwl(${relaxed_pwl})
Xdut clk gate vgnd vnb vpb vpwr gclk sky130_fd_sc_hd__dlclkp_1
Cgclk gclk 0 0.5f

.control
set num_threads=1
save v(clk) v(gate) v(gclk)
tran 1p ${stop}n 0 5p
${relaxed_lines}
meas tran relaxed_high max v(gclk) from=${window_from}n to=${stop}n
alter @vgate[pwl] = [ ${inside_pwl} ]
destroy all
tran 1p ${stop}n 0 5p
${inside_lines}
meas tran inside_top min v(gclk) from=${top_from}n to=${top_to}n
meas tran inside_high max v(gclk) from=${window_from}n to=${stop}n
meas tran inside_end find v(gclk) at=${end_at}n
alter @vgate[pwl] = [ ${outside_pwl} ]
destroy all
tran 1p ${stop}n 0 5p
${outside_lines}
meas tran outside_top min v(gclk) from=${top_from}n to=${top_to}n
meas tran outside_high max v(gclk) from=${window_from}n to=${stop}n
meas tran outside_end find v(gclk) at=${end_at}n
.endc
.end
