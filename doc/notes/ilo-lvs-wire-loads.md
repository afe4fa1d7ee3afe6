# LVS of the core refuses the estimated wire loads

Once the core was drawn, LVS failed with "the schematic holds ideal elements, which can't be drawn: CPH0, CPH1, CPH2, CPH3, CPH4 and 14 more" (`signoff run signoff/ramtof_ilo.toml --only drc,lvs,pex`). The capacitors CPH0 to CPH15, CINJ, CCK0 and CCK8 were the schematic's estimates of the wiring that the layout now carries.

They are removed from `cells/ramtof_ilo.spice` in a commit of their own, so the models configuration simulates the core extracted with its real wiring. Without the layout key the schematic now has no wire load at all, so that key and the removal go together. LVS then matches 153 devices and 24 ports, the shorted dummy stages being dropped.
