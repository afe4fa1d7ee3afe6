* ramtof ring stage
.subckt ramtof_ring_stage INP INN OUTP OUTN PB NB INJ RUN VDD VSS

* starve devices
XM1 VPA PB VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.6 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 24 um2 for starve matching, wide for headroom at ss, long enough to leak nothing in power-down
XM2 VPB PB VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.6 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same as XM1
XM3 VNA NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 um2 for starve matching
XM4 VNB NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XM3

* inverters
XM5 OUTP INN VPA VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop at the starved current
XM6 OUTP INN VNA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drop at the starved current
XM7 OUTN INP VPB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM5
XM8 OUTN INP VNB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM6

* cross-coupled latch on the same starved rails
XM9 OUTP OUTN VPA VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the inverter, holds the stages complementary
XM10 OUTP OUTN VNA VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the inverter
XM11 OUTN OUTP VPB VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM9
XM12 OUTN OUTP VNB VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XM10

* injector or its dummy
XM13 OUTP INJ OUTN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the lock range, and with the pulse width the PH0 skew

* reset
* Only OUTN is forced while RUN is low. The latch and the next stage settle the rest, so stage 1 holds the one inconsistent state and the ring starts from it.
XM14 OUTN RUN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the starved pull-down in stage 1
.ends
