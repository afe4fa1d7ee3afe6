* placeholder
.subckt ramtof_stop_rx A VDD VSS
R1 A VSS 1k
.ends
