* placeholder
.subckt ramtof_samplers A VDD VSS
R1 A VSS 1k
.ends
