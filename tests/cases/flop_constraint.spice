* sdfxtp_1 constraint check at one table point, three runs in one batch deck
.lib "${models}" tt
.include "${netlist}"
.temp 25
.option reltol=1e-4

Vvpwr vpwr 0 1.8
Vvpb vpb 0 1.8
Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vd d 0 pwl(${relaxed_data})
Vclk clk 0 pwl(${relaxed_clock})
Vscd scd 0 0
Vsce sce 0 0
Xdut clk d scd sce vgnd vnb vpb vpwr q sky130_fd_sc_hd__sdfxtp_1
Cq q 0 ${load}

.control
set num_threads=1
save v(d) v(clk) v(q)
tran 1p ${stop}n 0 5p
meas tran relaxed_delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 ${q_edge}=1
meas tran relaxed_end find v(q) at=${end_at}n
let inside_limit = ${inside_clock_at}n + 1.1 * relaxed_delay
let outside_limit = ${outside_clock_at}n + 1.1 * relaxed_delay
set inside_time = $$&inside_limit
set outside_time = $$&outside_limit
alter @vd[pwl] = [ ${inside_data} ]
alter @vclk[pwl] = [ ${inside_clock} ]
destroy all
tran 1p ${stop}n 0 5p
meas tran inside_at find v(q) at=$$inside_time
meas tran inside_end find v(q) at=${end_at}n
alter @vd[pwl] = [ ${outside_data} ]
alter @vclk[pwl] = [ ${outside_clock} ]
destroy all
tran 1p ${stop}n 0 5p
meas tran outside_at find v(q) at=$$outside_time
meas tran outside_end find v(q) at=${end_at}n
.endc
.end
