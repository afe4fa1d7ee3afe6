* placeholder
.subckt ramtof_ring_stage A VDD VSS
R1 A VSS 1k
.ends
