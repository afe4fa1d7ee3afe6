* placeholder
.subckt ramtof_lockdet A VDD VSS
R1 A VSS 1k
.ends
