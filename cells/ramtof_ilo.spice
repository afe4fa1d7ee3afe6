* ramtof injection-locked ring core
.subckt ramtof_ilo REF RUN PB NB PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14 PH15 CK0 CK8 VDD VSS

* injection pulse
XPULSE REF RUN PB NB INJ VDD VSS ramtof_pulse_gen

* ring, stage 1 injected, closed with a crossing
XSTAGE1 PH15 PH7 PH0 PH8 PB NB INJ RUN VDD VSS ramtof_ring_stage
XSTAGE2 PH0 PH8 PH1 PH9 PB NB VSS RUN VDD VSS ramtof_ring_stage
XSTAGE3 PH1 PH9 PH2 PH10 PB NB VSS RUN VDD VSS ramtof_ring_stage
XSTAGE4 PH2 PH10 PH3 PH11 PB NB VSS RUN VDD VSS ramtof_ring_stage
XSTAGE5 PH3 PH11 PH4 PH12 PB NB VSS RUN VDD VSS ramtof_ring_stage
XSTAGE6 PH4 PH12 PH5 PH13 PB NB VSS RUN VDD VSS ramtof_ring_stage
XSTAGE7 PH5 PH13 PH6 PH14 PB NB VSS RUN VDD VSS ramtof_ring_stage
XSTAGE8 PH6 PH14 PH7 PH15 PB NB VSS RUN VDD VSS ramtof_ring_stage

* counter clock pick-off on PH0 and PH8
XM1 X PH0 TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate as the dummies
XM2 Y PH8 TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate as the dummies
XM3 TAIL RUN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off while stopped, no current in power-down
XM4 X Y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, off in power-down; weak against XM1
XM5 Y X VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM4
XM6 X RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds X high while stopped
XM7 Y RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds Y high while stopped
XM8 CK0 X VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, off in power-down; drives a buffer and 10 fF
XM9 CK0 X VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a buffer and 10 fF
XM10 CK8 Y VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM8
XM11 CK8 Y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM9

* pick-off dummies, input devices only
XM12 VSS PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM1
XM13 VSS PH9 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM1
XM14 VSS PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM1
XM15 VSS PH10 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM1
XM16 VSS PH3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM1
XM17 VSS PH11 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM1
XM18 VSS PH4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM1
XM19 VSS PH12 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM1
XM20 VSS PH5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM1
XM21 VSS PH13 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM1
XM22 VSS PH6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM1
XM23 VSS PH14 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM1
XM24 VSS PH7 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM1
XM25 VSS PH15 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM1

.ends
