* placeholder
.subckt ramtof_bias A VDD VSS
R1 A VSS 1k
.ends
