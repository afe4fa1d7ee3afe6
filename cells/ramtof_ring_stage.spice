* ramtof ring stage
.subckt ramtof_ring_stage INP INN OUTP OUTN PB NB INJ RUN VDD VSS

* starve devices
XM1 VPA PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 6 um2, little gate on PB, so the line keeps its pole on a lean bias; wide for headroom at ss
XM2 VPB PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as XM1
XM3 VNA NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.625 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 um2, little gate on NB
XM4 VNB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.625 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XM3

* inverters
XM5 OUTP INN VPA VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop at the starved current
XM6 OUTP INN VNA VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: drive at ss, where the ring must reach 4 ns, and less threshold mismatch
XM7 OUTN INP VPB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM5
XM8 OUTN INP VNB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM6

* cross-coupled latch on the same starved rails
XM9 OUTP OUTN VPA VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the stages complementary with the least fight against the inverters
XM10 OUTP OUTN VNA VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, lvt as XM6
XM11 OUTN OUTP VPB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XM9
XM12 OUTN OUTP VNB VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XM10

* injector or its dummy
XM13 OUTP INJ OUTN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the lock range, and with the pulse width the PH0 skew

* reset
* Only OUTN is forced while RUN is low. The latch and the next stage settle the rest, so stage 1 holds the one inconsistent state and the ring starts from it.
XM14 OUTN RUN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider, to override the starved pull-down in stage 1 at ss (not run again apart, see signoff/pending)

* wire, from the extraction of the drawn core (layout/phase_wiring.py)
CVPA VPA VSS 7.7f
CVPB VPB VSS 7.7f
CVNA VNA VSS 2.4f
CVNB VNB VSS 3.3f
.ends
