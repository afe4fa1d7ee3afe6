* ramtof ring bias
.subckt ramtof_bias VCTRL EN PB NB VDD VSS

* enable inverse
XM1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, off while enabled
XM2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* control voltage to current
* PB sits near 0.3 V at ss_1v62_m40, so the converter is a wide lvt device with a small degeneration drop.
XM3 PB VCTRL S1 VSS sky130_fd_pr__nfet_01v8_lvt W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ low overdrive, stays saturated at ss; twice the current for the line poles
XR1 S1 S2 VSS sky130_fd_pr__res_high_po_0p35 l=3 $ about 2.8 kohm, with XR2 sets Kvco
XR2 S1 S2 VSS sky130_fd_pr__res_high_po_0p35 l=3 $ same as XR1, halves the degeneration for the doubled current
XM4 S2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, 20 mV drop

* PMOS starve reference
XM5 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.6 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 1.2 of a ring starve, gm for the PB pole
XM6 PB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls PB to VDD in power-down

* NMOS starve reference
XM7 NB PB VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=0.6 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ two ring starves, gm for the NB pole
XM8 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1.25 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two ring starves, balances rise and fall
XM9 NB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls NB to VSS in power-down

* start-up pull on PB while NB is low
* PB alone slews for longer than the 48 ns wake hold into about 7 pF of starve gate, and NB gets no current until PB is near its final value. The pull-down is released once NB passes about 0.5 V, below its lowest operating value of about 0.84 V.
XM10 START NB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, puts the trip near an NMOS threshold
XM11 START NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against XM10
XM12 PB START S2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast PB slew, switched by XM4

* wire
CPB PB VSS 20f
CNB NB VSS 20f
.ends
