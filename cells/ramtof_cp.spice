* ramtof charge pump
.subckt ramtof_cp UP DN RUN FAST OUT BOOST VDD VSS

* control inverters
XNRUNB run_b RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
XPRUNB run_b RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, static
XNUPB up_b UP VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives up switch
XPUPB up_b UP VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ drives up switch

* threshold-referenced 1 uA, Vgs over R
* Low-threshold devices at 1 uA keep the follower saturated at ss_1v62_m40, where the
* mirror diode alone takes about 1.05 V.
XP1 core_b core_c VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ half current into the reference device
XP2 core_c core_c VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ wide, low Vsg for headroom
XN1 core_b core_a VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ weak inversion, Vgs sets the current
XN2 core_c core_b core_a VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ wide follower, low Vgs for headroom
XR1 core_a VSS VSS sky130_fd_pr__res_high_po W=0.35 L=435   $ about 400k for 1 uA
XPS core_b run_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long weak start-up injector
* Couple the falling run_b edge onto the mirror gate, so the core does not slew its
* gate capacitance from VDD at 1 uA after RUN rises.
XCK core_c run_b sky130_fd_pr__cap_mim_m3_1 W=16 L=16   $ start-up kick

* down reference and cascode gate
* Every mirror is built from the same unit devices as the output finger it copies. Two widths
* fall in different model bins, and a 2:1 width ratio left up and down 27% apart at ff_1v98_105.
XP3 nb core_c VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ four times reference, fast bias lines
XNBCa nb nc nb_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, two down units
XNBCb nb nc nb_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, two down units
XNBSa nb_2 RUN nb_1 VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ replica of the down switch
XNBSb nb_2 RUN nb_1 VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ replica of the down switch
XNBa nb_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two down units
XNBb nb_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two down units
XP4 nc core_c VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ twice reference current
XNCD nc nc VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ narrow diode lifts cascode gate by one Vov

* up reference and cascode gate
XN5a pb_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ copy of the down reference, unit
XN5b pb_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ copy of the down reference, unit
XN5Ca pb nc pb_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, as the down reference
XN5Cb pb nc pb_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, as the down reference
XPBCa pb pc pb_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode, two up units
XPBCb pb pc pb_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode, two up units
XPBSa pb_2 run_b pb_3 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ replica of the up switch
XPBSb pb_2 run_b pb_3 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ replica of the up switch
XPBa pb_3 pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two up units
XPBb pb_3 pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two up units
XN6 pc nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one down unit, half the reference
XPCD pc pc VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ narrow diode lowers cascode gate by one Vov

* pump
XPU1 up_1 pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2 uA source, half a reference finger, so the loop crosses below the bias-line pole
XPU2 up_2 up_b up_1 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ switch, as the reference replica, long for power-down leakage
XPU3 OUT pc up_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode, half a reference finger
XND3 OUT nc dn_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, half a reference finger
XND2 dn_2 DN dn_1 VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ switch, as the reference replica
XND1 dn_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2 uA sink, half a reference finger

* cold-start boost
* Seven more units follow UP and DN while FAST is high, 16 uA in all. Each has one switch, gated
* by UP and FAST together, because a separate enable in series left the up units out of headroom
* at ss_1v62_m40. They have no cascode, because matching does not matter before lock. BOOST goes
* straight to VCTRL, because the small hold switch drops several hundred mV at 16 uA at ss.
XNUFa upf_b UP upf_s VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND of UP and FAST
XNUFb upf_s FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND of UP and FAST
XPUFa upf_b UP VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND of UP and FAST
XPUFb upf_b FAST VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND of UP and FAST
XNDFa dnf_b DN dnf_s VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND of DN and FAST
XNDFb dnf_s FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND of DN and FAST
XPDFa dnf_b DN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND of DN and FAST
XPDFb dnf_b FAST VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND of DN and FAST
XNDF dnf dnf_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives the down switch
XPDF dnf dnf_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ drives the down switch
XPF1a upf_1 pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ seven up units
XPF1b upf_1 pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF1c upf_1 pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF1d upf_1 pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF1e upf_1 pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF1f upf_1 pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF1g upf_1 pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF2 BOOST upf_b upf_1 VDD sky130_fd_pr__pfet_01v8 W=5.6 L=0.35 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78   $ switch, seven up switches, long for power-down leakage
* A second device on FAST, with small diffusion, keeps the held VCTRL from leaking away in
* power-down, where a single wide switch let 69 pA through at ff_1v98_105.
XNF3 BOOST FAST dnf_2 VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ boost enable, small diffusion on VCTRL
XNF2 dnf_2 dnf dnf_1 VSS sky130_fd_pr__nfet_01v8 W=5.6 L=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78   $ switch, seven down switches
XNF1a dnf_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ seven down units
XNF1b dnf_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF1c dnf_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF1d dnf_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF1e dnf_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF1f dnf_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF1g dnf_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
XPC1 core_c RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum clamp
XPC2 pb RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum clamp
XNC1 core_b run_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum clamp
XNC2 nb run_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum clamp
Cout OUT VSS 5f   $ wire
.ends ramtof_cp
