# ramtof_ctrl timing constraints

# Clocks at 250 MHz
# SCKL is the stop pulse, 1 ns high and at least 2 ns apart (STOP's 1 ns high and 1 ns low).
create_clock -name REF -period 4.0 [get_ports REF]
create_clock -name CK0 -period 4.0 -waveform {0 2} [get_ports CK0]
create_clock -name CK8 -period 4.0 -waveform {2 4} [get_ports CK8]
create_clock -name CKR -period 4.0 [get_ports CKR]
create_clock -name SCKL -period 2.0 -waveform {0 1} [get_ports SCKL]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate, slews and loads
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_input_transition 0.15 [all_inputs]
set_load 0.01 [all_outputs]

# REF to CK0 and CK8
# CK0 reaches its port t_inj plus the pick-off delay after REF: 326 ps at ff_1v98_105, 431 ps at
# tt_1v80_25 and 696 ps at ss_1v62_m40 (model bench, CI run on commit 4a1fdc0, schematic). CK8 is
# the same pick-off on PH8, half a cycle later, and gets the same range. The timer cannot tie the
# two ranges together, so the half-cycle path from CK0 to CK8 loses 0.37 ns to pessimism.
# With one corner loaded, as the sign-off timing runs, CK0 takes that corner's own time with 100 ps
# either way, which removes most of that pessimism. 100 ps covers the spread of PH0's pull by the
# injection pulse over mismatch, which reached 71 ps at ss_1v62_m40.
if {[info exists ::env(FLOW_CORNER)]} {
  set ck_at [dict get {slow 0.696 fast 0.326} $::env(FLOW_CORNER)]
  set ck_early [expr {$ck_at - 0.1}]
  set ck_late [expr {$ck_at + 0.1}]
} else {
  set ck_early 0.326
  set ck_late 0.696
}
set_clock_latency -source -early $ck_early [get_clocks {CK0 CK8}]
set_clock_latency -source -late $ck_late [get_clocks {CK0 CK8}]

# Outputs
# RUNM is taken by the release cell on the next REF rising edge, and CODE, VALID and READY by the
# macro's user on REF. 1 ns covers the release flop's setup and the wire to it. EN, RUN, TRACK and
# FAST are levels into the analog blocks, which must settle within the REF cycle.
set clocked_outputs [get_ports {RUNM CODE* VALID READY}]
set level_outputs [get_ports {EN RUN TRACK FAST}]
set_output_delay -clock REF -max 1.0 $clocked_outputs
set_output_delay -clock REF -max 0.0 $level_outputs
set_output_delay -clock REF -min 0.0 [concat $clocked_outputs $level_outputs]

# Stop data
# The samplers' SQ and the captured counts change with stop_toggle. CODE loads on the second REF
# edge after toggle_sync[0] takes the toggle, so the decode has two REF cycles; 1 ns of them is
# kept for the stop's own path to the synchroniser and the samplers' decision.
set_input_delay -clock SCKL 0.0 [get_ports SQ*]
set_max_delay -ignore_clock_latency 7.0 -from [get_clocks SCKL] -to [get_clocks REF]
set_false_path -hold -from [get_clocks SCKL] -to [get_clocks REF]

# Asynchronous inputs
# PD clears everything at once, and LOCK passes two synchroniser flops; one REF cycle bounds both.
set_input_delay -clock REF 0.0 [get_ports {PD LOCK}]
set_max_delay -ignore_clock_latency 4.0 -from [get_ports {PD LOCK}]
set_false_path -hold -from [get_ports {PD LOCK}]

# Replica crossings
# CKR is the replica ring, asynchronous until the loop locks. REF's falling edge samples the
# replica's toggle about 2 ns away from the locked edge, so that path is held under 2 ns. The
# counts of replica cycles are cleared by REF levels, and their REF-loss flag clears every register
# through down; one REF cycle bounds the rest.
set_max_delay -ignore_clock_latency 2.0 -from [get_clocks CKR] -to [get_pins replica_seen*/D]
foreach {from to} {CKR REF CKR CK0 CKR SCKL REF CKR} {
  set_max_delay -ignore_clock_latency 4.0 -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# Resets into the stop domain
# down clears stop_toggle asynchronously, and is released only while the receiver is disarmed.
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks REF] -to [get_clocks SCKL]
set_false_path -hold -from [get_clocks REF] -to [get_clocks SCKL]

# Counter capture
# The capture flops take the counts on SCKL falling, at the end of the stop pulse. A counter is
# taken for the fine codes sampled 0.5 to 2.5 ns after its ring edge (A for 2 to 9 after PH0, B for
# 10 to 1 after PH8). Counted from the counter's clock port, the capture therefore comes
# 0.5 - pick-off + (STOP to SCKL - STOP to sampling) + pulse width after its edge at the earliest,
# and 2 ns later at the latest. The error model's capture margin of 0.4 ns is kept at both ends, so
# a new count must settle 0.4 ns before the earliest capture and must not change until 0.4 ns
# after the latest one. From the model bench of the CI run on commit 4a1fdc0 (schematic), in ns:
#
#   corner        pick-off  SCKL less sampling  pulse  earliest  latest, from the next edge
#   ss_1v62_m40   0.446     0.218               1.597   1.869    -0.131
#   ff_1v98_105   0.201     0.085               0.681   1.065    -0.935
#
# The pulse width follows the counter's clock-to-output over the corners, so each corner has its
# own bounds. The sign-off timing loads one corner at a time and takes that corner's. The flow's
# repair loads both, and takes the slow corner's maximum and the fast corner's minimum, which are
# the ones that bind. The timer counts the counter clock's source latency in these delays, so the
# latency is added back.
set capture_margin 0.4
set capture_earliest [dict create slow 1.869 fast 1.065]
set capture_latest [dict create slow -0.131 fast -0.935]
if {[info exists ::env(FLOW_CORNER)]} {
  set max_corner $::env(FLOW_CORNER)
  set min_corner $::env(FLOW_CORNER)
} else {
  set max_corner slow
  set min_corner fast
}
set capture_max [expr {[dict get $capture_earliest $max_corner] - $capture_margin + $ck_late}]
set capture_min [expr {[dict get $capture_latest $min_corner] + $capture_margin + $ck_early}]
set_max_delay $capture_max -from [get_clocks CK0] -to [get_pins captured_a*/D]
set_min_delay $capture_min -from [get_clocks CK0] -to [get_pins captured_a*/D]
set_max_delay $capture_max -from [get_clocks CK8] -to [get_pins captured_b*/D]
set_min_delay $capture_min -from [get_clocks CK8] -to [get_pins captured_b*/D]

# ARM
# The stop receiver holds itself disarmed from its pulse until ARM has fallen, so a late fall
# cannot let a second stop through. ARM must only fall before the REF domain can raise it again,
# two REF edges after the toggle, and one REF cycle bounds the fall. Its minimum is 0, because an
# early fall is harmless. It rises on the REF edge that loads CODE, and one REF cycle bounds that
# path too.
set_max_delay 4.0 -from [get_clocks SCKL] -fall_to [get_ports ARM]
set_min_delay 0.0 -from [get_clocks SCKL] -to [get_ports ARM]
set_max_delay 4.0 -from [get_clocks REF] -to [get_ports ARM]
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks CKR] -to [get_ports ARM]
