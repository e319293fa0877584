# Search controller constraints, 20 MHz

create_clock -name CLK -period 50 [get_ports CLK]

# The SDC is read again once the tree is built, and from then on the clock is propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# boundary cells
# Every net between the controller and the analog blocks passes a kit buffer, and the
# clock arrives through sg13g2_buf_4.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays count from CLK at the port and not from our registers' mean arrival, because
# the comparators and the ladder take CLK from the same buffer, ahead of our tree.

# comparators
# The StrongARMs decide just after CLK rises (1.8 ns at ss_cold), and the output latch and
# its buffer follow, so T is settled 5 ns after the rise. It can start to move at the rise.
set_input_delay -clock CLK -max 5.0 [get_ports {T[*]}]
set_input_delay -clock CLK -min 0.0 [get_ports {T[*]}]

# tester controls
# GO, CAL and RST_N change 2 to 15 ns after CLK falls. That keeps them clear of the rising
# edge that samples GO and CAL, and RST_N, which releases registers of both edges, of both.
set_input_delay -clock CLK -clock_fall -max 15.0 [get_ports {GO CAL RST_N}]
set_input_delay -clock CLK -clock_fall -min 2.0 [get_ports {GO CAL RST_N}]

# ladder window
# The ladder settles between the fall of CLK and the next decision, and needs all of those
# 25 ns. SEL must therefore leave within 2 ns of the fall, which is 23 ns before the next rise.
# The first search step's window leaves from the rise before, with a period to spare.
set_output_delay -clock CLK -max 23.0 [get_ports {SEL[*]}]
set_output_delay -clock CLK -min 0.0 [get_ports {SEL[*]}]

# pulse selector
# PHASE is set at the rise before the pulse's low phase, and START comes 2 ns after the fall
# at the earliest. PHASE must leave within 2 ns of the rise, so the selector has 25 ns.
set_output_delay -clock CLK -max 48.0 [get_ports {PHASE[*]}]
set_output_delay -clock CLK -min 0.0 [get_ports {PHASE[*]}]

# results and flags
# The tester reads them at a rising edge and gets 10 ns for its own wiring and setup.
set results [get_ports {CODE_REF[*] CODE_DATA[*] CODE_CLOCK[*] SKEW[*] RANGE_ERR CAL_ERR DONE}]
set_output_delay -clock CLK -max 10.0 $results
set_output_delay -clock CLK -min 0.0 $results
