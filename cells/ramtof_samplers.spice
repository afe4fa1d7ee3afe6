* ramtof sampler array
.subckt ramtof_samplers PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14 PH15 SCK SQ0 SQ1 SQ2 SQ3 SQ4 SQ5 SQ6 SQ7 SQ8 SQ9 SQ10 SQ11 SQ12 SQ13 SQ14 SQ15 VDD VSS

* sampler k compares PH k with its complement
X0 PH0 PH8 SCK SQ0 VDD VSS ramtof_sampler
X1 PH1 PH9 SCK SQ1 VDD VSS ramtof_sampler
X2 PH2 PH10 SCK SQ2 VDD VSS ramtof_sampler
X3 PH3 PH11 SCK SQ3 VDD VSS ramtof_sampler
X4 PH4 PH12 SCK SQ4 VDD VSS ramtof_sampler
X5 PH5 PH13 SCK SQ5 VDD VSS ramtof_sampler
X6 PH6 PH14 SCK SQ6 VDD VSS ramtof_sampler
X7 PH7 PH15 SCK SQ7 VDD VSS ramtof_sampler
X8 PH8 PH0 SCK SQ8 VDD VSS ramtof_sampler
X9 PH9 PH1 SCK SQ9 VDD VSS ramtof_sampler
X10 PH10 PH2 SCK SQ10 VDD VSS ramtof_sampler
X11 PH11 PH3 SCK SQ11 VDD VSS ramtof_sampler
X12 PH12 PH4 SCK SQ12 VDD VSS ramtof_sampler
X13 PH13 PH5 SCK SQ13 VDD VSS ramtof_sampler
X14 PH14 PH6 SCK SQ14 VDD VSS ramtof_sampler
X15 PH15 PH7 SCK SQ15 VDD VSS ramtof_sampler

* wire, clock spine and routes to the logic
CSCK SCK VSS 50f
CSQ0 SQ0 VSS 10f
CSQ1 SQ1 VSS 10f
CSQ2 SQ2 VSS 10f
CSQ3 SQ3 VSS 10f
CSQ4 SQ4 VSS 10f
CSQ5 SQ5 VSS 10f
CSQ6 SQ6 VSS 10f
CSQ7 SQ7 VSS 10f
CSQ8 SQ8 VSS 10f
CSQ9 SQ9 VSS 10f
CSQ10 SQ10 VSS 10f
CSQ11 SQ11 VSS 10f
CSQ12 SQ12 VSS 10f
CSQ13 SQ13 VSS 10f
CSQ14 SQ14 VSS 10f
CSQ15 SQ15 VSS 10f
.ends
