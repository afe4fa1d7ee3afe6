* placeholder
.subckt ramtof_filter A VDD VSS
R1 A VSS 1k
.ends
