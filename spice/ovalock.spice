* ovalock analog top

.subckt ovalock ref rst_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 clk_q ref_ok
+ under over near valid code3 code2 code1 code0 trim2 trim1 trim0
+ detector_clear line_gate pd_mask dac_on dac_drive dac_charge filter_connect pump_on vdd vss

* reference paths and logic clock
xclock ref rst_n line_gate pd_mask ref_line ref_pd ref_prd clk_q ref_ok vdd vss clock_input

* bias
xbias nbias pbias ibias_line vdd vss bias_reference

* line with its dummy 17th stage
xline ref_line vctrl ibias_line trim2 trim1 trim0
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 icp_ref vdd vss delay_line

* phase buffers
* Tap 16 is ph0 and tap k is ph k. Odd taps take the inverting form, so every phase rises from the
* same reference edge. The buffer on tap 17 only gives the dummy stage its load and sense17.
xbuf1 tap1 ph1 sense1 vdd vdd vss phase_buffer
xbuf2 tap2 ph2 sense2 vss vdd vss phase_buffer
xbuf3 tap3 ph3 sense3 vdd vdd vss phase_buffer
xbuf4 tap4 ph4 sense4 vss vdd vss phase_buffer
xbuf5 tap5 ph5 sense5 vdd vdd vss phase_buffer
xbuf6 tap6 ph6 sense6 vss vdd vss phase_buffer
xbuf7 tap7 ph7 sense7 vdd vdd vss phase_buffer
xbuf8 tap8 ph8 sense8 vss vdd vss phase_buffer
xbuf9 tap9 ph9 sense9 vdd vdd vss phase_buffer
xbuf10 tap10 ph10 sense10 vss vdd vss phase_buffer
xbuf11 tap11 ph11 sense11 vdd vdd vss phase_buffer
xbuf12 tap12 ph12 sense12 vss vdd vss phase_buffer
xbuf13 tap13 ph13 sense13 vdd vdd vss phase_buffer
xbuf14 tap14 ph14 sense14 vss vdd vss phase_buffer
xbuf15 tap15 ph15 sense15 vdd vdd vss phase_buffer
xbuf16 tap16 ph0 sense16 vss vdd vss phase_buffer
xbuf17 tap17 ph_dummy sense17 vdd vdd vss phase_buffer

* fine loop
* The PFD's reference comes through a phase buffer's sense stage, as its fed-back input does.
xbuf_ref ref_pd ref_pd_out ref_sense vss vdd vss phase_buffer
xpfd ref_sense sense16 pump_on up upb dn dnb vdd vss phase_detector
xpump up upb dn dnb icp_ref code3 code2 pump_on vlf nbias pbias vdd vss charge_pump
xfilter vlf vctrl filter_connect vdd vss loop_filter

* detector input dummies
* sense16 also drives the PFD's fb input, so every other sense carries the same pair of gates. ref_sense
* carries the range detector's input pair in the same way.
xdummy_n1 vss sense1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p1 vdd sense1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n2 vss sense2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p2 vdd sense2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n3 vss sense3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p3 vdd sense3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n4 vss sense4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p4 vdd sense4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n5 vss sense5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p5 vdd sense5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n6 vss sense6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p6 vdd sense6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n7 vss sense7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p7 vdd sense7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n8 vss sense8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p8 vdd sense8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n9 vss sense9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p9 vdd sense9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n10 vss sense10 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p10 vdd sense10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n11 vss sense11 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p11 vdd sense11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n12 vss sense12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p12 vdd sense12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n13 vss sense13 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p13 vdd sense13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n14 vss sense14 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p14 vdd sense14 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n15 vss sense15 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p15 vdd sense15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_n17 vss sense17 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb nfet
xdummy_p17 vdd sense17 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the PFD's fb pfet
xdummy_nref vss ref_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the range detector's sense input
xdummy_pref vdd ref_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the range detector's sense input

* coarse path
xdac code3 code2 code1 code0 dac_on dac_drive dac_charge vctrl vlf nbias pbias vdd vss coarse_dac
xrange ref_prd sense1 sense2 sense3 sense4 sense5 sense6 sense7 sense8 sense9 sense10 sense11 sense12 sense13 sense14 sense15 sense16 sense17
+ detector_clear clk_q under over near valid vdd vss range_detector

* estimated wiring of the top
cw_vctrl vctrl vss 10f
cw_vlf vlf vss 5f
cw_sense16 sense16 vss 3f
cw_ref_sense ref_sense vss 3f
cw_icp_ref icp_ref vss 3f
.ends ovalock
