# LVS of the core refuses the estimated wire loads

Once the core was drawn, LVS failed with "the schematic holds ideal elements, which can't be drawn: CPH0, CPH1, CPH2, CPH3, CPH4 and 14 more" (`signoff run signoff/ramtof_ilo.toml --only drc,lvs,pex`). The capacitors CPH0 to CPH15, CINJ, CCK0 and CCK8 were the schematic's estimates of the wiring that the layout now carries.

The extracted ring is still too slow to replace the schematic in the models configuration (see the note on phase wiring), so `cells/ramtof_ilo.spice` keeps its estimates and the models configuration has no layout key for the core. LVS compares the layout with `build/lvs/ramtof_ilo.spice` instead, which `layout/lvs_netlist.py` writes from the schematic without its ideal capacitors (`make gds`). Every ideal capacitor in a cell of this project is a wire estimate, and every other line is kept. LVS then matches 153 devices and 24 ports, the shorted dummy stages being dropped. Once the layout key is set, the estimates leave the schematic and the LVS netlist is the cell itself again.
