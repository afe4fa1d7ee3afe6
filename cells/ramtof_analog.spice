* ramtof analog macro

.subckt ramtof_analog REF STOP EN RUN RUNM TRACK FAST ARM CK0 CK8 CKR SCKL LOCK
+ SQ0 SQ1 SQ2 SQ3 SQ4 SQ5 SQ6 SQ7 SQ8 SQ9 SQ10 SQ11 SQ12 SQ13 SQ14 SQ15 
+ VCTRL VDD VSS

* replica loop and bias lines
xloop REF RUN EN TRACK FAST PB NB CKR VCTRL UP DN VDD VSS ramtof_loop
cwire_pb PB VSS 30f $ 150 um to the main ring
cwire_nb NB VSS 30f $ 150 um to the main ring
cwire_up UP VSS 3f
cwire_dn DN VSS 3f

* main ring, released from REF
xrelease REF RUNM runm_ring VDD VSS ramtof_release
xmain REF runm_ring PB NB PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14 PH15 CK0 CK8 VDD VSS ramtof_ilo
cwire_ck0 CK0 VSS 10f $ to the logic edge
cwire_ck8 CK8 VSS 10f $ to the logic edge
cwire_ckr CKR VSS 15f $ replica sits beside the main ring

* stop path and samplers
xstop STOP ARM SCK SCKL VDD VSS ramtof_stop_rx
xsamplers PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14 PH15 SCK SQ0 SQ1 SQ2 SQ3 SQ4 SQ5 SQ6 SQ7 SQ8 SQ9 SQ10 SQ11 SQ12 SQ13 SQ14 SQ15 VDD VSS ramtof_samplers

* lock detector beside the PFD
xlock REF UP DN PB NB RUN LOCK VDD VSS ramtof_lockdet
cwire_lock LOCK VSS 5f

.ends ramtof_analog
