* ramtof stop receiver
.subckt ramtof_stop_rx STOP ARM SCK SCKL VDD VSS

* Schmitt trigger on the pin
XM1 SP1 STOP VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-up, hvt against the low-leakage budget
XM2 STOPN STOP SP1 VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM1
XM3 STOPN STOP SN1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pull-down
XM4 SN1 STOP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM3
XM5 SN1 STOPN VDD VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ feedback, sets the rising threshold
XM6 SP1 STOPN VSS VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback, sets the falling threshold
XM7 STOPD STOPN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the latch gates
XM8 STOPD STOPN VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ half the hvt pull-up

* arming latch, transparent while STOP is low
XM9 AP1 ARM VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ input clocked inverter
XM10 ARMN STOPD AP1 VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ open while STOP is low
XM11 ARMN STOPN AN1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM12 AN1 ARM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM13 ARMED ARMN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ latch output inverter
XM14 ARMED ARMN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM15 KP1 ARMED VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold while STOP is high
XM16 ARMN STOPN KP1 VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM17 ARMN STOPD KN1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM18 KN1 FIREN KN2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lets go of the held 1 while firing
XM19 KN2 ARMED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM20 ARMN FIREN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ disarms on firing, wins over the input inverter

* disarm hold, set by firing and cleared once ARM has fallen
* The logic lowers ARM up to 2.2 ns after SCKL at ss_1v62_m40, well after the pulse ends, and a STOP
* that falls and rises again in between must not re-arm the latch.
XM41 DISN FIRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM42 DISN DIS DN3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM43 DN3 ARM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM44 DP1 FIRE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum for hvt balance
XM45 DISN DIS DP1 VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum for hvt balance
XM46 DISN ARM DP1 VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum for hvt balance
XM47 DIS DISN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum for hvt balance
XM48 DIS DISN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM49 ARMN DISN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM20

* firing latch, set by an armed STOP edge, cleared by its own delayed output
XM21 FIREN STOPD FN1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast set, overrides the keeper
XM22 FN1 ARMED VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as XM21
XM23 FIREN ENDN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset, overrides the keeper
XM24 FIREN FIRE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, L=0.5 hits a bin that fails at ss
XM25 FIREN FIRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
XM26 FIRE FIREN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ skewed for the rising edge that starts the pulse
XM27 FIRE FIREN VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ the falling edge only ends the pulse

* pulse width delay
* Only the falling edge after FIRE rises is starved, so the reset clears quickly after the pulse. NMOS sets the width because hvt PMOS slows too much at ss.
XM28 SLOW FIRE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM29 SLOW FIRE DN1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM30 DN1 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the pulse width
XC1 SLOW VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 8 fF
XM31 SQUARE SLOW VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ squares the slow edge
XM32 SQUARE SLOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM33 ENDN SQUARE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum for hvt balance
XM34 ENDN SQUARE VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast fall into the reset device

* clock drivers, one predriver for both outputs
XM35 DRIVE FIRE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the rising edge only ends the pulse
XM36 DRIVE FIRE VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out of about 3 into the drivers
XM37 SCK DRIVE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 16 sampler clocks and 50 fF with a fast edge, hvt for power-down
XM38 SCK DRIVE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fall about as fast as the rise
XM39 SCKL DRIVE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one buffer input and 20 fF
XM40 SCKL DRIVE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the hvt pull-up

* wire
CSCK SCK VSS 5f
CSCKL SCKL VSS 20f
.ends
