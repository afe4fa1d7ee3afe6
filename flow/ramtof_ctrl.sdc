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
set ck_early 0.326
set ck_late 0.696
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
# A counter is taken for the fine codes whose sampling instant lies 1.5 to 3.5 ns after its ring
# edge (A for 6 to 13 after PH0, B for 14 to 5 after PH8). The capture flops are clocked from SCKL,
# which reaches its port after the sampling instant by STOP-to-SCKL less STOP-to-sampling: 113 ps
# at tt_1v80_25, 218 ps at ss_1v62_m40 and 85 ps at ff_1v98_105. The counter clock reaches its port
# after the ring edge by the pick-off delay: 285, 446 and 201 ps. Counted from the counter's clock
# port, the capture therefore comes 1.5 - 0.446 + 0.218 = 1.272 ns after it at the earliest
# (ss_1v62_m40 gives the least) and -0.616 ns from the next edge, 3.5 - 0.201 + 0.085 - 4, at the
# latest (ff_1v98_105 gives the most). The error
# model's capture margin of 0.4 ns is kept at both ends, so the new count must settle 0.872 ns
# after its clock port and must not change before -0.216 ns, both against the SCKL tree. The
# timer counts the counter clock's source latency in these delays, so ck_late and ck_early are
# added back.
set capture_margin 0.4
set capture_max [expr {1.272 - $capture_margin + $ck_late}]
set capture_min [expr {-0.616 + $capture_margin + $ck_early}]
set_max_delay $capture_max -from [get_clocks CK0] -to [get_pins captured_a*/D]
set_min_delay $capture_min -from [get_clocks CK0] -to [get_pins captured_a*/D]
set_max_delay $capture_max -from [get_clocks CK8] -to [get_pins captured_b*/D]
set_min_delay $capture_min -from [get_clocks CK8] -to [get_pins captured_b*/D]

# ARM
# ARM must fall within 1 ns of the stop pulse. At ss_1v62_m40 SCKL comes 0.669 ns after STOP, so
# ARM is low 1.67 ns after STOP, before a second stop that may rise 2 ns after the first. ARM may
# fall as early as it can, because the firing receiver holds itself disarmed, so its minimum is 0.
# It rises on the REF edge that loads CODE, and one REF cycle bounds that path.
set_max_delay 1.0 -from [get_clocks SCKL] -fall_to [get_ports ARM]
set_min_delay 0.0 -from [get_clocks SCKL] -to [get_ports ARM]
set_max_delay 4.0 -from [get_clocks REF] -to [get_ports ARM]
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks CKR] -to [get_ports ARM]
