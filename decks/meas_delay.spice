* meas-deck control block
.control
set num_threads=1
${alters}
tran ${step} ${stop}${max_step}
echo ${marker} $$curplot

* delay from the timed input to the output
meas tran delay trig v(${input}) val=${input_volts} ${input_edge}=1 td=${start} targ v(${output}) val=${output_volts} ${output_edge}=1 td=${start}

* slew thresholds
meas tran slew_lower when v(${output})=${lower_volts} ${output_edge}=1 td=${start}
meas tran slew_upper when v(${output})=${upper_volts} ${output_edge}=1 td=${start}

* output levels before the edge and at the end
meas tran level_before find v(${output}) at=${before}
meas tran level_end find v(${output}) at=${end}
.endc
