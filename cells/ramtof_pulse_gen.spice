* ramtof injection pulse generator
.subckt ramtof_pulse_gen REF RUN PB NB INJ VDD VSS

* starved delay
XM1 VP PB VDD VDD sky130_fd_pr__pfet_01v8 W=4.6 L=0.3 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ about a quarter of a ring starve, recharges the delay node between pulses
XM2 VN NB VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.625 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ about one ring NMOS starve; with the delay node's 10 fF of wiring sets a pulse of about 240 ps at every corner
XM3 DLY REF VP VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light delay node
XM4 DLY REF VN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2, because at minimum size its threshold set 41 ps of PH0 skew sigma

* hold the delay node high while stopped
* The starve devices are off in power-down, so without this the node floats and the NAND after it draws current.
XM5 DLY RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, on only while stopped

* edge detector gated by RUN
* Its pull-ups see no voltage in power-down, where RUN holds PULSEB at VDD, so they need not be hvt.
XM6 PULSEB REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast pulse end
XM7 PULSEB DLY VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ends the pulse: lifts PULSEB and its 15 fF of wiring at ss as soon as the delay node falls
XM8 PULSEB RUN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM6
XM9 PULSEB REF S1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of three, lvt and wide, so the pulse starts at ss well before the delay node falls
XM10 S1 DLY S2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of three, see XM9
XM11 S2 RUN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of three, see XM9; off in power-down behind the stack

* injector gate driver
* A standard-threshold pull-up is used because an hvt one let the pulse reach only about 1.2 V at ss_1v62_m40. The series switch keeps its leakage out of power-down.
XM12 INJ PULSEB SUPPLY VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full pulse height at ss into INJ and its 15 fF of wiring
XM13 INJ PULSEB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds the injector off between pulses
XM14 SUPPLY RUNB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ hvt, off in power-down; wide, so little drop during the pulse

* run inverse for the switch
XM15 RUNB RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XM16 RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* wire, from the extraction of the drawn core (layout/phase_wiring.py)
CVP VP VSS 2.5f
CVN VN VSS 2.4f
CDLY DLY VSS 10.5f
CPULSEB PULSEB VSS 14.5f
CS1 S1 VSS 3.4f
CS2 S2 VSS 3.6f
CSUPPLY SUPPLY VSS 4.7f
CRUNB RUNB VSS 9.3f
.ends
