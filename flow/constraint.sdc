current_design sequencer

# CLOCK
# Every accepted comparator edge clocks the sequencer, and the blanking holds each
# CMP half period to at least 0.8 us at every corner. The shortest real packet, the
# offset phase at fast_hot, lasts about 1.8 us, so half periods of 500 ns leave
# margin on both.
set clk_period 1000
create_clock -name cmp -period $clk_period -waveform {0 500} [get_ports cmp]

# Both corners are timed with a 5 % derate on every cell and net delay, early and
# late, in the flow's repair as in its final report.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# MODE and RSTN come through the macro's sg13g2_buf_1 input buffers, CMP and RESTART
# from the down shifters, whose output inverter is taken as a buf_1 too. Each
# control output drives a 30 fF route to the analog edge and an up shifter's input
# of about 10 fF. OUT drives the pin and the host's input, 5 pF as in the
# whole-circuit decks.
set controls [get_ports {s_refp s_refn s_ntcp s_ntcn s_oa s_ob cal1 del1 cal2 del2 cal3 pre}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.040 $controls
set_load 5.0 [get_ports out]

# OUTPUTS
# Every output moves at both CMP edges, so it is checked against the next edge of
# either kind. The controls must settle within 2 ns of the edge that moves them, a
# third of the current source's 5 to 6 ns hand-over delays, because the
# whole-circuit decks switch them all together. OUT gets 20 ns, a third of the
# host timer's 62.5 ns tick, since a fixed delay cancels in M.
set settle [dict create 2.0 $controls 20.0 [get_ports out]]
dict for {budget ports} $settle {
  set_output_delay -clock cmp -max [expr {$clk_period / 2 - $budget}] $ports
  set_output_delay -clock cmp -max [expr {$clk_period / 2 - $budget}] -clock_fall -add_delay $ports
  set_output_delay -clock cmp -min 0 $ports
  set_output_delay -clock cmp -min 0 -clock_fall -add_delay $ports
}

# MODE
# MODE is set while RSTN is low and held for the whole run. The delays only keep
# its paths timed, as if it could move up to half a cycle after a CMP edge.
set_input_delay -clock cmp -max 500 [get_ports {mode[*]}]
set_input_delay -clock cmp -min 0 [get_ports {mode[*]}]

# RESET RELEASE
# RSTN and RESTART clear every register asynchronously, and their release is timed
# as recovery and removal against CMP. While either is asserted no integration
# current flows, and the only rising CMP edge comes when the watchdog's restart
# re-arms the comparator. That edge reaches the sequencer 2.8 to 12.5 ns after
# RESTART rises, and RESTART falls 30.9 to 35.7 ns after it (comparator and down
# shifters on the schematic, tt, slow_cold, fast_hot), so 20 ns is kept for -min.
# After a release the first rising edge needs the current to carry VINT through the
# comparator, whose delay on the 50 mV/us ramp is at least 136 ns (comparator
# bench), and after a forced edge the blanking of 0.8 us comes first, so 100 ns is
# kept for -max. RSTN must stay low for at least 5 us, past the kick of the
# selector's jump to the offset phase.
# OUT's falling-edge register needs the same margins against the falling edges.
# The release keeps them from the last and the next edge whatever its direction, so
# it is timed against each direction on its own and never from one to the other.
foreach edge {{} -clock_fall} {
  set_input_delay -clock cmp {*}$edge -max [expr {$clk_period - 100}] -add_delay [get_ports {rstn restart}]
  set_input_delay -clock cmp {*}$edge -min 20 -add_delay [get_ports {rstn restart}]
}
set_false_path -rise_from [get_clocks cmp] -through [get_ports {rstn restart}] -fall_to [get_clocks cmp]
set_false_path -fall_from [get_clocks cmp] -through [get_ports {rstn restart}] -rise_to [get_clocks cmp]

# RELEASE TO OUTPUTS
# A release moves PRE and the current-source slots with no CMP edge. These
# port-to-port paths are timed from a virtual clock of their own, with the same
# settling budgets, and not against CMP.
create_clock -name release -period $clk_period
set_input_delay -clock release 0 -add_delay [get_ports {rstn restart}]
dict for {budget ports} $settle {
  set_output_delay -clock release -max [expr {$clk_period - $budget}] -add_delay $ports
  set_output_delay -clock release -min 0 -add_delay $ports
}

# The release and CMP are unrelated, so no path is timed from one to the other.
set_false_path -from [get_clocks cmp] -through [get_ports {rstn restart}] -to [all_outputs]
set_false_path -from [get_clocks release] -to [get_clocks cmp]
set_false_path -from [get_clocks cmp] -to [get_clocks release]
