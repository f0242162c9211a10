* phase_detector

.subckt phase_detector ref fb en line_gate pd_mask up upb dn dnb vdd vss

* input stages, one gate pair on each sense net
xmnir ref_n ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the gate pair that every other sense net carries as a dummy
xmpir ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the gate pair that every other sense net carries as a dummy
xmnif fb_n fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the reference input
xmpif fb_n fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the reference input

* start mask on the reference input
* pd_mask only arms the mask. The release flop is held reset while the line is gated and sets on the falling
* ref_n that follows sense0's first rising edge, so that edge is hidden. Q then rises while ref_n is low, where
* the nand output is high whatever its other input, so the release makes no edge of its own.
xgate_inv line_gate vss vss vdd vdd line_open sky130_fd_sc_hd__inv_1
xrelease ref_n vdd line_open vss vss vdd vdd released sky130_fd_sc_hd__dfrtn_1
xopen released pd_mask vss vss vdd vdd ref_open sky130_fd_sc_hd__nand2b_1
xmask ref_n ref_open vss vss vdd vdd ref_pd sky130_fd_sc_hd__nand2_1

* twin flop and gate on the feedback input, held open
xrelease_fb fb_n vdd line_open vss vss vdd vdd released_fb sky130_fd_sc_hd__dfrtn_1
xmask_fb fb_n vdd vss vss vdd vdd fb_pd sky130_fd_sc_hd__nand2_1

* reference flop
xmp1u xpu rst_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair precharges xu within half a 400 MHz period
xmp2u xu ref_pd xpu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its series partner
xmn1u xu rst_d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ clears xu in one gate delay
xmn2u yu xu ypu vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair sets the edge delay
xmn3u ypu ref_pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its series partner
xmp3u yu rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wins briefly against the falling pull-down

* feedback flop
xmp1d xpd rst_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the reference flop
xmp2d xd fb_pd xpd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the reference flop
xmn1d xd rst_d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ mirror of the reference flop
xmn2d yd xd ypd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the reference flop
xmn3d ypd fb_pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the reference flop
xmp3d yd rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of the reference flop

* reset when both flops are set or en is low
xmn6a rst yu rn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum, drives one inverter
xmn6b rst yd rn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum, drives one inverter
xmn6c rn en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum, drives one inverter
xmp6a rp yu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, fast reset edge
xmp6b rst yd rp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, fast reset edge
xmp6c rst en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold only

* reset delay
xmn7 rst_n1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum
xmp7 rst_n1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmn8 rst_d rst_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives four gates
xmp8 rst_d rst_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four gates
xmn9 rstb rst_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both pull-ups
xmp9 rstb rst_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives both pull-ups

* outputs
xmn4u up yu vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives one gate pair in the pump and upb
xmp4u up yu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast rising edge
xmn5u upb up vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives one gate pair in the pump
xmp5u upb up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one gate pair in the pump
xmn4d dn yd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ mirror of up
xmp4d dn yd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of up
xmn5d dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ mirror of upb
xmp5d dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of upb

* wire estimate
cw_ref_n ref_n vss 1f
cw_fb_n fb_n vss 1f
cw_ref_pd ref_pd vss 1f
cw_fb_pd fb_pd vss 1f
cw_ref_open ref_open vss 0.5f
cw_released released vss 0.5f
cw_released_fb released_fb vss 0.5f
cw_line_open line_open vss 1f
cw_xpu xpu vss 0.3f
cw_xu xu vss 1f
cw_ypu ypu vss 0.3f
cw_yu yu vss 1.5f
cw_xpd xpd vss 0.3f
cw_xd xd vss 1f
cw_ypd ypd vss 0.3f
cw_yd yd vss 1.5f
cw_rn rn vss 0.3f
cw_rp rp vss 0.3f
cw_rst rst vss 1f
cw_rst_n1 rst_n1 vss 1f
cw_rst_d rst_d vss 2f
cw_rstb rstb vss 2f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f

.ends phase_detector
