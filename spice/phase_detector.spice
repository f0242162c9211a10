* phase_detector

.subckt phase_detector ref_pd fb en up upb dn dnb vdd vss

* reference flop, precharge on ref_pd low, set on its rising edge
xmp1u ref_pc_u rst_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, precharge within 100 ps
xmp2u xu ref_pd ref_pc_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small clock load
xmn1u xu rst_d vss vss sky130_fd_sc_hd_dummy_never_used w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends phase_detector
