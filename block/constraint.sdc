# cfgreg8 constraints

# housekeeping strobe
create_clock -name strobe -period 100 [get_ports strobe]
set_clock_uncertainty 0.5 [get_clocks strobe]

# drivers and loads at the ports
set_driving_cell -lib_cell hvbuf_x2 -pin Y [all_inputs]
set_load 50 [all_outputs]

# inputs, held past the strobe filter
# d and lock_d reach the registers before the filtered strobe does, so the
# sender must hold them after the strobe rises. lock_d passes one guard gate
# fewer than its clock and needs the longest hold, 4.0 ns at ss with the
# clock uncertainty. A strike may stretch that by one guard delay (2.5 ns at
# ss), so the inputs are held 7 ns.
set_input_delay -clock strobe -max 40 [get_ports {d[*] lock_d}]
set_input_delay -clock strobe -min 7 [get_ports {d[*] lock_d}]

# outputs
set_output_delay -clock strobe -max 40 [get_ports {q[*] locked}]
set_output_delay -clock strobe -min 0 [get_ports {q[*] locked}]

# The identification code is tied, so it has no timing.
set_false_path -to [get_ports {id[*]}]
