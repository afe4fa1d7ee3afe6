# Phase wiring of the drawn core slows the ring

The schematic of `ramtof_ilo` carries 5 fF of estimated wire load on each phase. The first drawn core put about 41 fF of wiring on each phase, and the extracted ring free-ran at about 9 ns at tt_1v80_25 with VCTRL 0.5 V below VDD (ilo bench, build/sim-ilo-tt), against 2.29 ns for the schematic with its estimates and 1.58 ns for the schematic without them. The ring cannot then reach the 4 ns REF period at any corner, so injection lock and the replica loop both fail on the extracted core.

Each phase is the OUTP or OUTN net of one stage and the INP or INN net of the next. In the drawn slice these nets run as met2 channel tracks over most of the 53 um slice width, because the two 40 um PMOS starve devices and the two 8 um NMOS starve devices sit in the same row as the switching devices. A phase therefore spans about one stage pitch of met2, plus one met1 riser for every device pin on it. About a third of its capacitance goes to VSS, and about 5 fF couples to its complementary phase, which switches the other way and so counts twice.

Attempts, each checked with `signoff run signoff/ramtof_ilo.toml --only drc,lvs,pex` (figures are total wiring capacitance on PH1 from the extracted netlist in build/signoff/ramtof_ilo/netlists):

1. Starve devices moved to the slice ends, switching devices in the middle: 41 fF to 40 fF.
2. Fingers of 10 um instead of 5 um, for a narrower slice: 48 fF, because the taller slice lengthens every riser and the phase taps. Reverted.
3. Link tracks next to the devices, phase pins halfway along the links instead of met3 taps over the slice: 29 fF. The column gap grows from 6.5 um to 23.8 um, because every link must be as long as the turn between the rows.
4. An empty track between the four link tracks: 28.6 fF, now drawn.
5. A trial copy of the script with the four starve devices left out of each slice (LVS fails, extraction only): 19.8 fF. The slice shrinks to 26.2 um, but the column gap of 23.3 um that the equal-length turn needs now makes up half of the 49.5 um pitch. Not drawn.

With attempt 4 the tuning row gives the figures below. The extracted ones are from `signoff run -j 2 signoff/ramtof_ilo.toml`, the schematic ones from `signoff sim signoff/ramtof_ilo.toml ilo --corner CORNER --schematic` before the estimates were removed.

| Corner | Extracted | Schematic with 5 fF estimates |
|---|---|---|
| tt_1v80_25 | 6.23 ns | 2.29 ns |
| ss_1v62_m40 | 9.96 ns | 3.65 ns |
| ff_1v98_105 | 4.78 ns | 1.78 ns |

The row stays open. The phase wire is about one stage pitch long whatever the channel order, and with a channel on one side of the devices the turn between the rows sets a wide gap, so the fix is a compact stage: PMOS and NMOS switching devices facing each other across the link tracks with shared drains, and the starve devices in their own rows away from the phases, where extra wire on VPA, VPB, VNA and VNB only adds supply decoupling. The estimate in the schematic should then be replaced by the extracted figure when the stage is resized.

With the layout key set in `signoff/ramtof.toml`, the fine bench runs on the extracted core (`signoff sim signoff/ramtof.toml fine --corner tt_1v80_25 -j 2 --samples 2 --out build/sim-fine-ext`, whose log lists every cell but `ramtof_ilo` as schematic). Both samples fail without a figure, because at the search's first two control voltages (0.78 V and 0.84 V) the replica gives no period inside the measuring window, so the secant step has nothing to work on.
