* ovalock analog top

.subckt ovalock ref rst_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 clk_q ref_ok
+ under over near valid code3 code2 code1 code0 trim2 trim1 trim0
+ detector_clear line_gate pd_mask dac_on dac_drive dac_charge filter_connect pump_on vdd vss

* reference input and logic clock
xclock ref rst_n line_gate ref_line clk_q ref_ok vdd vss clock_input

* bias
xbias nbias pbias ibias_line vdd vss bias_reference

* line from the launch stage to the dummy stage
xline ref_line vctrl ibias_line trim2 trim1 trim0
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 icp_ref vdd vss delay_line

* phase buffers
* Tap 16 is ph0 and tap k is ph k. Odd taps take the inverting form, so every phase rises from the
* same reference edge. The buffers on taps 0 and 17 drive internal loads equal to a phase's.
xbuf0 tap0 ph_launch sense0 vss vdd vss phase_buffer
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
xload_launch ph_launch vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF with its perimeter, as a phase's load
xload_dummy ph_dummy vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF with its perimeter, as a phase's load

* fine loop
xpfd sense0 sense16 pump_on line_gate pd_mask up upb dn dnb vdd vss phase_detector
xpump up upb dn dnb icp_ref code3 code2 pump_on vlf nbias pbias vdd vss charge_pump
xfilter vlf vctrl filter_connect vdd vss loop_filter

* detector input dummies
* sense0 and sense16 each drive a PFD input pair and a 1/2 inverter in the range detector. Every other sense
* drives a sampler's D input or its dummy there, so it carries the rest of that load here.
xdummy_n1 vss sense1 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p1 vdd sense1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n2 vss sense2 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p2 vdd sense2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n3 vss sense3 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p3 vdd sense3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n4 vss sense4 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p4 vdd sense4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n5 vss sense5 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p5 vdd sense5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n6 vss sense6 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p6 vdd sense6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n7 vss sense7 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p7 vdd sense7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n8 vss sense8 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p8 vdd sense8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n9 vss sense9 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p9 vdd sense9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n10 vss sense10 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p10 vdd sense10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n11 vss sense11 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p11 vdd sense11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n12 vss sense12 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p12 vdd sense12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n13 vss sense13 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p13 vdd sense13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n14 vss sense14 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p14 vdd sense14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n15 vss sense15 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p15 vdd sense15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input
xdummy_n17 vss sense17 vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ PFD input and inverter nfets less a D input
xdummy_p17 vdd sense17 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74 $ PFD input and inverter pfets less a D input

* coarse path
xdac code3 code2 code1 code0 dac_on dac_drive dac_charge vctrl vlf nbias pbias vdd vss coarse_dac
xrange sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 sense8 sense9 sense10 sense11 sense12 sense13 sense14 sense15 sense16 sense17
+ detector_clear clk_q under over near valid vdd vss range_detector

* estimated wiring of the top
cw_vctrl vctrl vss 10f
cw_vlf vlf vss 5f
* Every sense carries the same wire as sense0 and sense16, so that no phase buffer's later stages see a lighter node
cw_sense0 sense0 vss 3f
cw_sense1 sense1 vss 3f
cw_sense2 sense2 vss 3f
cw_sense3 sense3 vss 3f
cw_sense4 sense4 vss 3f
cw_sense5 sense5 vss 3f
cw_sense6 sense6 vss 3f
cw_sense7 sense7 vss 3f
cw_sense8 sense8 vss 3f
cw_sense9 sense9 vss 3f
cw_sense10 sense10 vss 3f
cw_sense11 sense11 vss 3f
cw_sense12 sense12 vss 3f
cw_sense13 sense13 vss 3f
cw_sense14 sense14 vss 3f
cw_sense15 sense15 vss 3f
cw_sense16 sense16 vss 3f
cw_sense17 sense17 vss 3f
cw_icp_ref icp_ref vss 3f
cw_ph_launch ph_launch vss 1f
cw_ph_dummy ph_dummy vss 1f
.ends ovalock
