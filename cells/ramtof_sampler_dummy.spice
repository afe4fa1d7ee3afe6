* ramtof sampler phase load
.subckt ramtof_sampler_dummy INP INN VDD VSS

* input pair as the phases see it between stops
* The pair drains are tied to VDD, where the precharge devices hold them while CK is low.
XM0 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off tail, same junction on the common source
XM1 VDD INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the sampler pair
XM2 VDD INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the sampler pair
.ends
