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
XM1 X PH0 TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate as the dummies; W=1 turns the latch within a period at ss
XM2 Y PH8 TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM1
XM3 TAIL RUN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off while stopped, no current in power-down
XM4 X Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.25 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ narrow, so the slow phase edge fights it less; L=0.25 lifts X to 1.53 V in a half period at ss_1v62_m40 with the drawn wiring (core bench), L=0.35 only to 1.33 V
XM5 Y X VDD VDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.25 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ same as XM4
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

* wire, from the extraction of the drawn core (layout/phase_wiring.py): each phase's wiring to the
* complementary phase, the pick-off's among X, Y and TAIL, and the rest of it to VSS
CCP0 PH0 PH8 2.75f
CCP1 PH1 PH9 2.75f
CCP2 PH2 PH10 2.75f
CCP3 PH3 PH11 3.16f
CCP4 PH4 PH12 2.75f
CCP5 PH5 PH13 2.75f
CCP6 PH6 PH14 2.75f
CCP7 PH7 PH15 3.79f
CPH0 PH0 VSS 5.96f
CPH1 PH1 VSS 5.85f
CPH2 PH2 VSS 5.85f
CPH3 PH3 VSS 6.09f
CPH4 PH4 VSS 5.85f
CPH5 PH5 VSS 5.85f
CPH6 PH6 VSS 5.90f
CPH7 PH7 VSS 6.48f
CPH8 PH8 VSS 6.31f
CPH9 PH9 VSS 6.18f
CPH10 PH10 VSS 6.18f
CPH11 PH11 VSS 6.62f
CPH12 PH12 VSS 6.19f
CPH13 PH13 VSS 6.18f
CPH14 PH14 VSS 6.23f
CPH15 PH15 VSS 6.15f
CINJ INJ VSS 15.1f
CCK0 CK0 VSS 4.6f
CCK8 CK8 VSS 5.8f
CXY X Y 1.75f
CXT X TAIL 4.16f
CYT Y TAIL 4.76f
CX X VSS 12.1f
CY Y VSS 13.9f
CTAIL TAIL VSS 5.2f
CPB PB VSS 84.6f
CNB NB VSS 54.6f
CRUN RUN VSS 86.6f
CREF REF VSS 12.5f
.ends
