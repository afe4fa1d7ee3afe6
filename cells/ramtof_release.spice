* ramtof main ring release
.subckt ramtof_release REF ARM RUNM VDD VSS

* reference inverse, so the flop takes the REF rising edge
XM1 REFB REF VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, small load on REF
XM2 REFB REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* release on the first REF rising edge after ARM, cleared at once when ARM falls
* The logic's ARM reaches this cell up to about 1.5 ns after REF at ss_1v62_m40, late enough to
* start the ring in the wrong lock polarity, so only the flop's own delay lies between REF and RUNM.
XFLOP REFB VDD ARM VSS VSS VDD VDD Q sky130_fd_sc_hd__dfrtn_1

* driver for the ring's reset gates
XM3 QB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, hvt, off in power-down
XM4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM5 RUNM QB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast RUNM edge into about 30 fF of ring gates; hvt, off in power-down
XM6 RUNM QB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast RUNM fall

* wire
CQ Q VSS 1f
CRUNM RUNM VSS 5f
.ends
