# Ring period prediction

foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design ring

# Hold every latch open far longer than the ring's half period, so that each latch passes
# the edge by borrowing and its D to Q arc times it
create_clock -name gate -period $clock_period \
  -waveform [list 0 [expr {$clock_period / 2.0}]] [get_ports gate]
set_input_delay $arrival -clock gate [get_ports in]
set_input_transition -rise $rise_slew [get_ports in]
set_input_transition -fall $fall_slew [get_ports in]

# Report each latch stage's segment for both edges
foreach edge {rise fall} {
  for {set stage 1} {$stage <= $stages} {incr stage} {
    puts "ring: $edge $stage"
    report_checks -path_delay max -${edge}_through [get_pins stage$stage/Q] \
      -fields {slew cap input_pins} -digits 6
  }
}
puts "ring: end"
