# Enable clock and D arrival of one borrowing point

# Place the opening edge at time 0 of the enable clock
create_clock -name enable -period $::period -waveform $::waveform [get_ports enable]
set_clock_transition $::slew [get_clocks enable]

# Launch D and time Q from the opening edge
set_input_delay -clock enable {*}$::edge_option $::arrival [get_ports d]
set_input_transition $::slew [get_ports d]
set_load $::load [get_ports q]
set_output_delay -clock enable {*}$::edge_option 0 [get_ports q]
