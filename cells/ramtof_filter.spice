* ramtof loop filter and hold switch
.subckt ramtof_filter CPOUT TRACK FAST VCTRL VDD VSS

* track inverse
XNTRACKB track_b TRACK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
XPTRACKB track_b TRACK VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, static

* fast inverse
XNFASTB fast_b FAST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
XPFASTB fast_b FAST VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, static

* hold switch
* Small, long devices keep the junction leakage on VCTRL to a few pA when open.
XNH VCTRL TRACK CPOUT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum diffusion on VCTRL
XPH VCTRL track_b CPOUT VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum diffusion, long for leakage

* second-order filter
XR1 VCTRL filter_r VSS sky130_fd_pr__res_high_po W=2 L=86   $ zero resistor, about 14k, zero near a fifth of the 3.5 MHz crossover
* Under the 8x boost the zero resistor drops to about a sixth, which keeps the boosted crossover
* near 6 MHz, below the 22 MHz bias-line pole. The composed loop keeps 34 to 47 degrees there.
XRF VCTRL fast_r VSS sky130_fd_pr__res_high_po W=2 L=14   $ about 2.3k, with the switch about 2.8k across R1
XNF fast_r FAST filter_r VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ switch for VCTRL below about 0.85 V; an lvt device here leaks 16 pA into the held filter at ff_1v98_105
XPF fast_r fast_b filter_r VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ switch; lvt, because a standard PMOS is off at VCTRL 0.92 V at ss_1v62_m40
XC1 filter_r VSS sky130_fd_pr__cap_mim_m3_1 W=109 L=109   $ integrating capacitor
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=23   $ ripple capacitor, C1/C2 about 22

* hold keeper
* Two subthreshold diodes on each side keep CPOUT inside the rails while the hold
* switch is open, so both of its junctions stay reverse-biased, at under 1 nA.
XPKE keep_p1 TRACK VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ enable, off while tracking; the 0.42 by 0.5 hvt bin fails its model check at ss
XPK1 keep_p2 keep_p2 keep_p1 VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ subthreshold diode
XPK2 CPOUT CPOUT keep_p2 VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ subthreshold diode
XNK2 CPOUT CPOUT keep_n2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ subthreshold diode
XNK1 keep_n2 keep_n2 keep_n1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ subthreshold diode
XNKE keep_n1 track_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ enable, off while tracking
* cold-start kick
* Below about an NMOS threshold the replica cannot run, so the loop is open there. Under FAST a
* current source charges the integrating capacitor until VCTRL passes the detector's trip
* (0.69 / 0.72 / 0.65 V at tt / ss / ff, below every locked VCTRL). Without it VCTRL climbs at
* 0.57 V/us at ss_1v62_m40 and the replica starts only after 0.9 us.
XNDET det VCTRL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ trip near a threshold, long for matching to the starve devices
XPDET det fast_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak load, 1 to 2 uA, on only under FAST
XNDETF det fast_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds the kick off without FAST
XPKB kick_b det VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum
XNKB kick_b det VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XPKICK filter_r kick_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 45 / 88 / 136 uA at ss / tt / ff; L=0.5 keeps its leakage off the held node

Cvctrl VCTRL VSS 5f   $ wire
Cdet det VSS 1f   $ wire
Ckick kick_b VSS 1f   $ wire
.ends ramtof_filter
