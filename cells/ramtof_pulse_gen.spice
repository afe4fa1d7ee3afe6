* placeholder
.subckt ramtof_pulse_gen A VDD VSS
R1 A VSS 1k
.ends
