# ----------------------------------------------------------------------------
# flow/sortail_ctrl.sdc
# Clocks and pin timing of the test register
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- clocks

# Time zero is a CSB rising edge. The frame follows SPI mode 0 at the rated
# 4 ns SCK: CSB falls at 2 ns, SCK rises at 4, 8 ... 64 ns and falls half a
# period later, and CSB rises again at 68 ns, half a period after the last
# SCK fall. CSB stays high for half a period, the shortest gap that keeps
# every edge on the SCK grid. A longer gap only widens the margins below.
set sck_period   4.0
set frame_period 68.0

create_clock -name SCK -period $sck_period   -waveform {0 2} [get_ports SCK]
create_clock -name CSB -period $frame_period -waveform {0 2} [get_ports CSB]

# The tree is built by now, so the port budgets are timed through it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- frame edges

# SCK is idle while CSB is high, so the nearest real SCK edges around a CSB
# rise are the last rise of a frame (4 ns before) and the first rise of the
# next (4 ns after). The timer instead sees a periodic SCK with an edge on
# the CSB rise itself. Hold checks between the domains are moved back one
# SCK period to the real edges.
set_multicycle_path -hold 1 -start -rise_from [get_clocks SCK] -to [get_clocks CSB]
set_multicycle_path -hold 1 -end   -from      [get_clocks CSB] -to [get_clocks SCK]

# The first SCK fall after a CSB rise comes 6 ns later (CSB high, then the
# first half period of the next frame), not 2 ns.
set_multicycle_path -setup 2 -end -rise_from [get_clocks CSB] -fall_to [get_clocks SCK]

# ---------------------------------------------------------------- tester pins

# The tester drives SDI on its SCK falling edge (bit 15 with the CSB fall),
# within 0.5 ns either side.
set tester_skew 0.5

set_input_delay -clock SCK -clock_fall -max $tester_skew           [get_ports SDI]
set_input_delay -clock SCK -clock_fall -min [expr {-$tester_skew}] [get_ports SDI]

# RST_N is released between frames, while CSB is high and SCK idle, 0.5 to
# 1.5 ns after the CSB rise. Recovery then counts to the first SCK edges
# of the next frame and removal from the last edges of the frame before.
set_input_delay -clock CSB -max 1.5 [get_ports RST_N]
set_input_delay -clock CSB -min 0.5 [get_ports RST_N]

# The tester strobes SDO at the next SCK falling edge, a full period after
# the bit changes, with 0.5 ns of setup and hold. A strobe on the SCK rise
# would leave half a period, less than the SCK tree, the flop and the pin's
# buffer take at the slow corner.
set_output_delay -clock SCK -clock_fall -max $tester_skew           [get_ports SDO]
set_output_delay -clock SCK -clock_fall -min [expr {-$tester_skew}] [get_ports SDO]

set_input_transition 0.2 [all_inputs]

# SDO drives the pad's input and its wire. TRIM and TEST drive one
# sky130_fd_sc_hd__buf_2 each, and no clock samples them.
set_load 0.02  [get_ports SDO]
set_load 0.005 [get_ports {TRIM[*] TEST}]

# ---------------------------------------------------------------- derate

set_timing_derate -early 0.95
set_timing_derate -late  1.05
