* ramtof lock detector
.subckt ramtof_lockdet REF UP DN PB NB RUN LOCK VDD VSS

* inverted pump pulses
XM1 UPB UP VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast, the XOR glitches for as long as this inverter takes
XM2 UPB UP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall, see XM1
XM3 DNB DN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as XM1
XM4 DNB DN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM2

* error integrator, discharged by the ring's starve current while exactly one pump pulse is high
XM5 CHARGE UP X1 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ switch, small junction shares little charge
XM6 X1 DNB SINK VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ same as XM5
XM7 CHARGE DN X2 VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ same as XM5
XM8 X2 UPB SINK VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ same as XM5
XM9 SINK NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a ring NMOS starve
XC1 CHARGE VSS sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 $ sets the threshold at 0.8 of a stage delay

* precharge through the ring's PMOS starve bias once per REF cycle
XM10 PRE PB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half a ring PMOS starve, long enough to leak nothing
XM11 CHARGE CLEARN PRE VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small drop
XM12 CHARGE RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the flop input at a rail while stopped

* clear pulse just after REF falls
XM13 REFB REF VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum for hvt balance
XM14 REFB REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM15 REFLATE REFB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM16 REFLATE REFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the clear pulse width
XC2 REFLATE VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 8 fF
XM17 CLEARN REFB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up
XM18 CLEARN REFLATE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up
XM19 CLEARN REFB CN1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, holds the clear off until the flop has sampled
XM20 CN1 REFLATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair

* trip point and squaring before the flop
* CHARGE can stop just past the trip point, so a wide pull-up gives the flop a clean level in time at ss.
XM21 ERROR CHARGE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, trip point near VDD/2 and a fast rise at ss
XM22 ERROR CHARGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, trip point near 0.45 VDD
XM23 QUIET ERROR VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum for hvt balance
XM24 QUIET ERROR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* result sampled on REF falling, held clear while RUN is low
XFLOP REF QUIET RUN VSS VSS VDD VDD LOCK sky130_fd_sc_hd__dfrtn_1

* wire
CLOCK LOCK VSS 5f
.ends
