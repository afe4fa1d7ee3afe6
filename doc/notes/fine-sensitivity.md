# Sensitivity of the fine stage to device mismatch

The main-to-replica mismatch e and the skew of PH0 were traced to device groups at ss_1v62_m40 on the schematic, before any resizing. Each run shifts the gate of one device group of the main ring by +5 mV through a series source (for a PMOS this is a 5 mV weaker device, for an NMOS a 5 mV stronger one) and compares the free-running period and the locked skew_0 with an unshifted run. VCTRL is held at 0.92355 V, the value that the fine bench found at this corner, and every run is measured over its last four cycles before 72 ns, as in the fine bench.

The threshold sigma of one device comes from the kit's combined models (`$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice` and `models_global.spice`). For pfet_01v8 it is 5.856 mV um over sqrt(WL). For nfet_01v8 the 3.356 mV um coefficient is multiplied by three short-channel and narrow-width factors, which give 2.4 times the area law at W=1 L=0.15 and 4.1 times at W=0.42 L=0.15.

The e column takes one device's share of a group shift as 1/N of it, with N devices in a ring, and adds the draws of both rings, so sigma(e) = sqrt(2) x |dT/T per mV| x sigma x sqrt(N) / N. The skew_0 column is |d skew_0 per mV| x sigma for a single device. For the ring groups it also assumes an even share, which understates stage 1, so read those rows as indications only.

| Group | Devices in a ring | Sigma of one device (mV) | Period (ppm/mV) | skew_0 (ps/mV) | Pulse (ps/mV) | Sigma of e (%) | Sigma of skew_0 (ps) |
|---|---|---|---|---|---|---|---|
| starve PMOS | 16 | 1.20 | 1422 | -1.649 | -0.03 | 0.060 | 0.49 |
| starve NMOS | 16 | 1.11 | -3197 | -0.016 | 0.12 | 0.125 | 0.00 |
| inverter PMOS | 16 | 10.69 | 1186 | -1.696 | -0.02 | 0.448 | 4.53 |
| inverter NMOS | 16 | 20.41 | -580 | 0.774 | 0.01 | 0.419 | 3.95 |
| latch PMOS | 16 | 15.12 | -368 | 0.477 | 0.01 | 0.196 | 1.80 |
| latch NMOS | 16 | 44.16 | 322 | -0.440 | 0.00 | 0.502 | 4.86 |
| injector (stage 1) | 1 | 11.21 | 0 | -0.250 | 0.00 | 0 | 2.80 |
| pulse_gen XM1, delay PMOS starve | 1 | 2.02 | 0 | -0.001 | 0.00 | 0 | 0.00 |
| pulse_gen XM2, delay NMOS starve | 1 | 2.00 | 0 | 1.054 | -1.08 | 0 | 2.11 |
| pulse_gen XM3, delay PMOS | 1 | 21.38 | 0 | 0.020 | -0.02 | 0 | 0.42 |
| pulse_gen XM4, delay NMOS | 1 | 55.45 | 0 | 0.746 | -0.51 | 0 | 41.36 |
| pulse_gen XM6, NAND REF pull-up | 1 | 15.12 | 0 | -0.001 | 0.00 | 0 | 0.02 |
| pulse_gen XM7, NAND DLY pull-up | 1 | 15.12 | 0 | -0.326 | 0.44 | 0 | 4.94 |
| pulse_gen XM9, NAND REF pull-down | 1 | 11.21 | 0 | -0.483 | 0.37 | 0 | 5.41 |
| pulse_gen XM10, NAND DLY pull-down | 1 | 11.21 | 0 | -0.605 | 0.42 | 0 | 6.78 |
| pulse_gen XM11, NAND RUN pull-down | 1 | 11.21 | 0 | -0.054 | 0.04 | 0 | 0.61 |
| pulse_gen XM12, INJ pull-up | 1 | 10.69 | 0 | 0.380 | -0.19 | 0 | 4.06 |
| pulse_gen XM13, INJ pull-down | 1 | 14.13 | 0 | 0.118 | -0.14 | 0 | 1.67 |

The unshifted run gives a period of 4000.05 ps, skew_0 = -32.6 ps and a 218.7 ps pulse.

Two terms set the spread.

- The minimum-size NMOS of the starved delay (pulse_gen XM4, W=0.42 L=0.15) alone gives a skew_0 sigma of about 41 ps (0.17 LSB). Its threshold sets when the delay node starts to fall, and the pulse ends when that slow node crosses the NAND threshold. Every other device of the pulse generator gives 2 to 7 ps.
- e is spread by the switching devices, not by the starve devices. The inverter and latch devices of L=0.15 give 0.42 to 0.50% each, and the starve devices 0.14% together, so sigma(e) is about 0.83% (2.5% at three sigma, against the 0.5% budget). This agrees with the -1.75% to 1.43% seen over 30 samples. A starved stage switches when its slow input crosses the threshold of the next devices, so the period error is about sigma(Vt) over the swing, whatever the load. Only more gate area on the switching devices lowers it, and that area is load on every phase node.

An e of +1% (main ring slow) moves skew_0 by about -11.6 ps, while a fast main ring leaves skew_0 almost unchanged (starve NMOS row).

The table was made with these commands (schematic, no mismatch, about 25 CPU-minutes):

```
signoff sim signoff/ramtof.toml fine --corner ss_1v62_m40 --samples 0 -j 1 --out build/sim-f1-ss0
mkdir -p build/corner-ss
cp build/sim-f1-ss0/spec/fine/ss_1v62_m40/{header,cells}.spice build/corner-ss/
SIGNOFF_CORNER=ss_1v62_m40 SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.62 SIGNOFF_TEMP=-40 \
SIGNOFF_DIR=build/sens-ss SIGNOFF_HEADER=$PWD/build/corner-ss/header.spice \
SIGNOFF_NETLIST=$PWD/build/corner-ss/cells.spice \
python3 benches/fine_sensitivity.py 0.92355 2
```
