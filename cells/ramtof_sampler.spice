* placeholder
.subckt ramtof_sampler A VDD VSS
R1 A VSS 1k
.ends
