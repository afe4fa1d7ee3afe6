* placeholder
.subckt ramtof_cp A VDD VSS
R1 A VSS 1k
.ends
