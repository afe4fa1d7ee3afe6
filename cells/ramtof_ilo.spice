* placeholder
.subckt ramtof_ilo A VDD VSS
R1 A VSS 1k
.ends
