* ramtof replica bias loop
.subckt ramtof_loop REF RUN EN TRACK FAST PB NB CKR VCTRL UP DN VDD VSS

* replica released on a REF rising edge, detector one half period later
* The logic's RUN comes up to about 1.5 ns after REF at ss_1v62_m40. Started from it, the
* replica's first edge falls near half a period from REF, where the detector's reset hides edges
* and the loop can hold. Both are therefore timed from REF here, whatever the logic's delay.
xrelease REF RUN run_ring VDD VSS ramtof_release
XPFDRUN REF run_ring RUN VSS VSS VDD VDD run_pfd sky130_fd_sc_hd__dfrtn_1
Crun_pfd run_pfd VSS 2f   $ wire

* detector, pump and filter
xpfd REF CKR run_pfd UP DN VDD VSS ramtof_pfd
xcp UP DN RUN FAST cpout VCTRL VDD VSS ramtof_cp
xfilter cpout TRACK FAST VCTRL VDD VSS ramtof_filter

* starve bias for both rings
xbias VCTRL EN PB NB VDD VSS ramtof_bias

* replica ring, injection held off
xreplica VSS run_ring PB NB ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 CKR ck8 VDD VSS ramtof_ilo

* sampler loads, two inputs on every phase as in the main ring
xload0 ph0 ph8 VDD VSS ramtof_sampler_dummy
xload1 ph1 ph9 VDD VSS ramtof_sampler_dummy
xload2 ph2 ph10 VDD VSS ramtof_sampler_dummy
xload3 ph3 ph11 VDD VSS ramtof_sampler_dummy
xload4 ph4 ph12 VDD VSS ramtof_sampler_dummy
xload5 ph5 ph13 VDD VSS ramtof_sampler_dummy
xload6 ph6 ph14 VDD VSS ramtof_sampler_dummy
xload7 ph7 ph15 VDD VSS ramtof_sampler_dummy
xload8 ph8 ph0 VDD VSS ramtof_sampler_dummy
xload9 ph9 ph1 VDD VSS ramtof_sampler_dummy
xload10 ph10 ph2 VDD VSS ramtof_sampler_dummy
xload11 ph11 ph3 VDD VSS ramtof_sampler_dummy
xload12 ph12 ph4 VDD VSS ramtof_sampler_dummy
xload13 ph13 ph5 VDD VSS ramtof_sampler_dummy
xload14 ph14 ph6 VDD VSS ramtof_sampler_dummy
xload15 ph15 ph7 VDD VSS ramtof_sampler_dummy

* counter clock loads as in the main ring
Cck8 ck8 VSS 10f   $ wire and buffer input
.ends ramtof_loop
