* ramtof lock detector
.subckt ramtof_lockdet REF UP DN PB NB RUN LOCK VDD VSS

* inverted pump pulses
XM1 UPB UP VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast, the XOR glitches for as long as this inverter takes
XM2 UPB UP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall, see XM1
XM3 DNB DN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as XM1
XM4 DNB DN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM2

* error integrator, discharged by a ring starve current while exactly one pump pulse is high
XM5 CHARGE UP X1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the full starve current at ss, wider loses more charge at zero error
XM6 X1 DNB SINK VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM5
XM7 CHARGE DN X2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM5
XM8 X2 UPB SINK VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM5
XM9 SINK NB VSS VSS sky130_fd_pr__nfet_01v8 W=2.6 L=0.625 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 0.65 of a ring NMOS starve, scaled by the starve current so the integrator current stays as set for the 0.2 ns window (not measured apart)
XC1 CHARGE VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ sets the threshold near 0.2 ns with the comparator gate
XM10 CHARGE CLEARN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges to VDD well inside the clear pulse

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

* current comparator
* An NMOS input against a copy of the PMOS starve current trips near the NB level at every corner, with the ring's own overdrive.
* An inverter trip point near mid-supply put an hvt PMOS almost at threshold at ss_1v62_m40, which moved the detection threshold past 0.3 ns.
XM21 ERROR PB VDD VDD sky130_fd_pr__pfet_01v8 W=2.6 L=0.3 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 0.13 of a ring starve, lifts ERROR in time at ss
XM22 ERROR CHARGE TAIL VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.5 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ trip near NB, small gate on the integrator
XM23 TAIL RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ cuts the comparator current while RUN is low, small drop
XM24 ERROR RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds ERROR high while stopped
XM25 QUIET ERROR VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum for hvt balance
XM26 QUIET ERROR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* result sampled on REF falling, held clear while RUN is low
XFLOP REF QUIET RUN VSS VSS VDD VDD LOCK sky130_fd_sc_hd__dfrtn_1

* wire
CLOCK LOCK VSS 5f
.ends
