# Latch borrowing at one D arrival

read_liberty $liberty
read_verilog $netlist
link_design borrow_top
read_sdc $sdc

# Report the D check with its borrow, then the latest Q edge of the same direction
puts "borrow: D check"
report_checks -path_delay max -${direction}_to [get_pins latch/D] \
  -format full_clock_expanded -digits 5
puts "borrow: Q path"
report_checks -path_delay max -${direction}_to [get_ports q] \
  -format full_clock_expanded -digits 5
puts "borrow: end"
