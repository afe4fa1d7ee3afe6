* ramtof ring bias
.subckt ramtof_bias VCTRL EN PB NB VDD VSS

* enable inverse
XM1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, off while enabled
XM2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* control voltage to current
* PB sits low at ss_1v62_m40 near the top of the pump's range, so the converter is an lvt device with a small degeneration drop.
XM3 PB VCTRL S1 VSS sky130_fd_pr__nfet_01v8_lvt W=9.4 L=1 nf=1 ad=2.726 as=2.726 pd=19.38 ps=19.38 $ lvt, low overdrive for headroom under PB at ss; with XR1 and XR2 sets Kvco
XR1 S1 SM VSS sky130_fd_pr__res_high_po_0p35 l=0.8 $ with XR2 in series, the degeneration that sets Kvco and the current at the top of the pump's range
XR2 SM S2 VSS sky130_fd_pr__res_high_po_0p35 l=0.8 $ same as XR1
XM4 S2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small drop at the bias current

* PMOS starve reference
XM5 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a quarter of a ring starve; its gm sets the PB line's pole, which with the NB line's sets the bias-line pole
XM6 PB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls PB to VDD in power-down

* NMOS starve reference
XM7 NB PB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.3 of a ring starve into the NB diode
XM8 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.625 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.3 of a ring NMOS starve, gm for the NB pole
XM9 NB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls NB to VSS in power-down

* start-up pull on PB while NB is low
* PB alone slews for longer than the 48 ns wake hold into about 2 pF of starve gate, and NB gets no current until PB is near its final value. The pull-down is released once NB passes about 0.5 V, below its lowest operating value of about 0.84 V.
XM10 START NB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, puts the trip near an NMOS threshold
XM11 START NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against XM10
XM12 PB START S2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast PB slew into about 2 pF of starve gate, switched by XM4

* wire
CPB PB VSS 20f
CNB NB VSS 20f
.ends
