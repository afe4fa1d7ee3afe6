* ramtof charge pump
.subckt ramtof_cp UP DN RUN FAST OUT BOOST VDD VSS

* Current steering: every source runs while the pump runs and is steered either to the output or
* to VDUM, which a unity-gain buffer holds at VCTRL (BOOST), so the node above each switch pair
* stays near VCTRL whether the pump is on or off. Sources switched at their drains had left those
* nodes swinging by up to 0.8 V and had kicked the source gates, so a 150 ps UP pulse delivered
* about twice the charge of a DN pulse, and the replica loop settled 0.2 to 0.4 ns off REF.

* control inverters
XNRUNB run_b RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
XPRUNB run_b RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, static
* Make before break: each dummy switch turns off after its output switch is on and turns on
* again before it opens, so the node between them always has a low-impedance side and the
* switch's channel charge splits the same way at both edges.
XNU1 up_1b UP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ UP delayed, first inverter
XPU1b up_1b UP VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ UP delayed, first inverter
XNU2 up_2d up_1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ UP delayed by two
XPU2b up_2d up_1b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ UP delayed by two
XNUPB up_b up_2d VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives the up switch, three delays after UP
XPUPB up_b up_2d VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ drives the up switch
XNUDa up_n UP up_ns VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND of UP and UP delayed by two
XNUDb up_ns up_2d VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND
XPUDa up_n UP VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND
XPUDb up_n up_2d VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND
XNUPD up_d up_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives the up dummy switch, off only inside the up switch's on time
XPUPD up_d up_n VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ drives the up dummy switch
XND1b dn_1b DN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ DN delayed, first inverter
XPD1b dn_1b DN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ DN delayed, first inverter
XND2b dn_2d dn_1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives the down switch, two delays after DN
XPD2b dn_2d dn_1b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ drives the down switch
XNDDa dn_b DN dn_ns VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND of DN and DN delayed by two, drives the down dummy switch
XNDDb dn_ns dn_2d VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND
XPDDa dn_b DN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND
XPDDb dn_b dn_2d VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND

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
XNBSa nb RUN nb_2 VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ replica of the down switch
XNBSb nb RUN nb_2 VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ replica of the down switch
XNBCa nb_2 nc nb_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, two down units
XNBCb nb_2 nc nb_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, two down units
XNBa nb_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two down units
XNBb nb_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two down units
XP4 nc core_c VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ twice reference current
XNCD nc nc VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ narrow diode lifts cascode gate by one Vov

* up reference and cascode gate
XN5a pb_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ copy of the down reference, unit
XN5b pb_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ copy of the down reference, unit
XN5Ca pb nc pb_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, as the down reference
XN5Cb pb nc pb_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, as the down reference
XPBSa pb run_b pb_2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ replica of the up switch
XPBSb pb run_b pb_2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ replica of the up switch
XPBCa pb_2 pc pb_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode, two up units
XPBCb pb_2 pc pb_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode, two up units
XPBa pb_3 pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two up units
XPBb pb_3 pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two up units
XN6 pc nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one down unit, half the reference
XPCD pc pc VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ narrow diode lowers cascode gate by one Vov

* VDUM buffer: unity-gain NMOS-pair amplifier on VCTRL
* Low-threshold inputs keep the tail saturated down to VCTRL of about 0.65 V at ss_1v62_m40,
* below every locked VCTRL (0.80 to 0.92 V).
XBT1 vb_t nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ tail, four down units, 8 uA, slews VDUM to VCTRL within the 48 ns BIAS state
XBT2 vb_t nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ tail
XBT3 vb_t nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ tail
XBT4 vb_t nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ tail
XBI1 vb_m BOOST vb_t VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ input on VCTRL, gate only; long for offset
XBI2 VDUM VDUM vb_t VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ input on the output, unity gain
XBL1 vb_m vb_m VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirror load, long for offset
XBL2 VDUM vb_m VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirror load
XCD VDUM VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10   $ about 0.2 pF, holds VDUM through a boosted pulse

* pump
XPU1 up_1 pb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2 uA source, half a reference finger, so the loop crosses below the bias-line pole
XPU3 up_2 pc up_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode, half a reference finger
XPU2 OUT up_b up_2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ switch, as the reference replica
XPU2D VDUM up_d up_2 VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ dummy switch, as the output switch
XND2 OUT dn_2d dn_2 VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ switch, as the reference replica
XND2D VDUM dn_b dn_2 VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ dummy switch, as the output switch
XND3 dn_2 nc dn_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, half a reference finger
XND1 dn_1 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2 uA sink, half a reference finger

* cold-start boost
* Seven more units follow UP and DN while FAST is high, 16 uA in all. Their gates take PB and NB
* only under FAST, so they draw nothing in the slow gear, and their switches, gated by FAST too,
* stay still there. They have no cascode, because matching does not matter before lock. BOOST goes
* straight to VCTRL, because the small hold switch drops several hundred mV at 16 uA at ss.
XNFB fast_b FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
XPFB fast_b FAST VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, static
XPGN pbf fast_b pb VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ passes PB to the boost sources
XPGP pbf FAST pb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ passes PB where the PMOS is weak, at ss
XPGO pbf FAST VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds the boost sources off without FAST
XNGP nbf FAST nb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ passes NB to the boost sinks
XNGO nbf fast_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds the boost sinks off without FAST
* The boost switches take the main pump's make-before-break timing, one gate later, gated by FAST.
XNUFa upf_b up_2d upf_s VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND of UP delayed by two and FAST
XNUFb upf_s FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND
XPUFa upf_b up_2d VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ NAND, drives the wide up switch
XPUFb upf_b FAST VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ NAND
XNUDFa upf_d up_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NOR of the up dummy timing and not FAST
XNUDFb upf_d fast_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NOR
XPUDFa upf_d up_n upf_p VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ NOR, drives the wide up dummy switch
XPUDFb upf_p fast_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ NOR
XNDFa dnf dn_1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NOR of DN delayed by one (inverted) and not FAST
XNDFb dnf fast_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NOR
XPDFa dnf dn_1b dnf_p VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ NOR, drives the wide down switch
XPDFb dnf_p fast_b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ NOR
XNDDFa dnf_b DN dnf_s1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND of DN, DN delayed by two and FAST
XNDDFb dnf_s1 dn_2d dnf_s2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND
XNDDFc dnf_s2 FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND
XPDDFa dnf_b DN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND
XPDDFb dnf_b dn_2d VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND
XPDDFc dnf_b FAST VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND
XPF1a upf_1 pbf VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ seven up units
XPF1b upf_1 pbf VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF1c upf_1 pbf VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF1d upf_1 pbf VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF1e upf_1 pbf VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF1f upf_1 pbf VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF1g upf_1 pbf VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPF2 BOOST upf_b upf_1 VDD sky130_fd_pr__pfet_01v8 W=5.6 L=0.35 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78   $ switch, seven up switches, long for power-down leakage
XPF2D VDUM upf_d upf_1 VDD sky130_fd_pr__pfet_01v8 W=5.6 L=0.35 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78   $ dummy switch, as the output switch
* A second device on FAST, with small diffusion, keeps the held VCTRL from leaking away in
* power-down, where a single wide switch let 69 pA through at ff_1v98_105.
XNF3 BOOST FAST dnf_3 VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ boost enable, small diffusion on VCTRL
XNF3D VDUM FAST dnf_4 VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ as XNF3, on the dummy side
XNF2 dnf_3 dnf dnf_1 VSS sky130_fd_pr__nfet_01v8 W=5.6 L=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78   $ switch, seven down switches
XNF2D dnf_4 dnf_b dnf_1 VSS sky130_fd_pr__nfet_01v8 W=5.6 L=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78   $ dummy switch, as the output switch
XNF1a dnf_1 nbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ seven down units
XNF1b dnf_1 nbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF1c dnf_1 nbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF1d dnf_1 nbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF1e dnf_1 nbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF1f dnf_1 nbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF1g dnf_1 nbf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
XPC1 core_c RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum clamp
XPC2 pb RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum clamp
XNC1 core_b run_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum clamp
XNC2 nb run_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum clamp
Cout OUT VSS 5f   $ wire
Cdum VDUM VSS 5f   $ wire
.ends ramtof_cp
