# Counter timing

read_liberty $liberty
read_verilog $netlist
link_design counter
read_sdc $sdc

puts "counter: check_setup"
check_setup -verbose

puts "counter: endpoints"
report_checks -path_delay min_max -format end -group_path_count 1000 -digits 5

puts "counter: critical path"
report_checks -path_delay max -fields {slew cap input_pins} -format full_clock_expanded \
  -digits 5

# Report the worst setup path that ends at a flop's D
puts "counter: path to D"
report_checks -path_delay max -to [get_pins -of_objects [get_cells bit*] -filter "name == D"] \
  -fields {slew cap input_pins} -format full_clock_expanded -digits 5

puts "counter: hold path"
report_checks -path_delay min -fields {slew cap input_pins} -format full_clock_expanded \
  -digits 5

puts "counter: worst slack"
report_worst_slack -max -digits 5
report_worst_slack -min -digits 5
puts "counter: end"
