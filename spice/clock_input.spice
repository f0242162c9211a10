* Clock input

.subckt clock_input ref rst_n line_gate pd_mask ref_line ref_pd ref_prd clk_q ref_ok vdd vss

* Input buffer
XMB1N ref_a ref vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sharpens the pad edge
XMB1P ref_a ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sharpens the pad edge
XMB2N ref_b ref_a vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out of four
XMB2P ref_b ref_a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fan-out of four
XMB3N ref_n ref_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the three gate stages
XMB3P ref_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ drives the three gate stages

* Line input gate
XMGLNA ref_line ref_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked pfets at twice the width
XMGLNB ref_line line_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked pfets at twice the width
XMGLPB mgl_stack line_gate vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stacked pfets at twice the width
XMGLPA ref_line ref_n mgl_stack vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stacked pfets at twice the width

* Range detector replica
XMGRNA ref_prd ref_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the line gate for seven clock pins
XMGRNB ref_prd vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the line gate for seven clock pins
XMGRPB mgr_stack vss vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the line gate for seven clock pins
XMGRPA ref_prd ref_n mgr_stack vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the line gate for seven clock pins

* Phase detector replica
* The gate stage and the sense stage of the last tap are repeated here. pd_mask holds ref_pd low through
* a wide series pfet, so the rising edge sees about the pull-up of a single sense pfet. The mask pfet sits
* next to the output, so the stack node cannot share its charge with ref_pd while masked.
XMGPNA ref_gate_pd ref_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the line gate
XMGPNB ref_gate_pd vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the line gate
XMGPPB mgp_stack vss vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the line gate
XMGPPA ref_gate_pd ref_n mgp_stack vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the line gate
XMLPN vss ref_gate_pd vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ with the sense stage, the line input's load
XMLPP vdd ref_gate_pd vdd vdd sky130_fd_pr__pfet_01v8 W=1.16 L=0.15 ad=0.3364 as=0.3364 pd=2.9 ps=2.9  $ with the sense stage, the line input's load
XMSN ref_pd ref_gate_pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ phase buffer sense stage
XMSP sense_stack ref_gate_pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ phase buffer sense stage
XMSMP ref_pd pd_hold sense_stack vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ 4x wide, little drop in series
XMSMN ref_pd pd_hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds ref_pd low

* First-edge mask
* pd_mask hides only the first falling edge after the line reopens. The second rising edge after line_gate
* falls ends the hold, half a period before the second falling edge.
XMGI line_gate vss vss vdd vdd line_gate_n sky130_fd_sc_hd__inv_1
XMF1 ref_b vdd line_gate_n vss vss vdd vdd entered1 sky130_fd_sc_hd__dfrtp_1
XMF2 ref_b entered1 line_gate_n vss vss vdd vdd entered2 sky130_fd_sc_hd__dfrtp_1
XMMI pd_mask vss vss vdd vdd pd_mask_n sky130_fd_sc_hd__inv_1
XMMN pd_mask_n entered2 vss vss vdd vdd pd_hold sky130_fd_sc_hd__nor2_1

* Load equal to sense16's
XMKPA vdd ref_pd vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ phase buffer inverting-path gate
XMKNA vss ref_pd vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ phase buffer inverting-path gate
XMKNT load_mid vdd ref_pd vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ phase buffer pass gate
XMKPT load_mid vss ref_pd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ phase buffer pass gate
XMKDN load_out load_mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ phase buffer driver
XMKDP load_out load_mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ phase buffer driver
XMKRN vss ref_pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ range detector input
XMKRP vdd ref_pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ range detector input
CWLM load_mid vss 1f  $ wire, as the phase buffer's mid node
CWLO load_out vss 20f  $ stands for the phase output load

* Divide by four
* The divider counts the reference's falling edges, so clk_q rises half a period after the range
* detector's samplers change.
XD1 ref_a count1_d rst_n vss vss vdd vdd count1 sky130_fd_sc_hd__dfrtp_1
XD2 ref_a count1 rst_n vss vss vdd vdd count2 sky130_fd_sc_hd__dfrtp_1
XDI count2 vss vss vdd vdd count1_d sky130_fd_sc_hd__inv_1
XDB count2 vss vss vdd vdd clk_q sky130_fd_sc_hd__buf_2

* Missing-edge detector
* Each rising edge of the reference discharges the idle node for about three inverter delays, and a long
* pfet recharges it. The node crosses the inverter threshold about 30 ns after the last edge.
XMED1N edge_1 ref_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay for the discharge pulse
XMED1P edge_1 ref_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ delay for the discharge pulse
XMED2N edge_2 edge_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay for the discharge pulse
XMED2P edge_2 edge_1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ delay for the discharge pulse
XMED3N edge_3 edge_2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay for the discharge pulse
XMED3P edge_3 edge_2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ delay for the discharge pulse
CWE3 edge_3 vss 3f  $ wire and pulse widening
XMEA idle ref_b idle_stack vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ discharges 50 fF within the pulse
XMEB idle_stack edge_3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ discharges 50 fF within the pulse
XMEC idle vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, about 1 uA of recharge
XCE idle vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5  $ about 50 fF, sets the 30 ns timeout
XMEO1N ok_1 idle vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ threshold near mid-supply
XMEO1P ok_1 idle vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ threshold near mid-supply
XMEO2N ok_2 ok_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sharpens the slow edge
XMEO2P ok_2 ok_1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ sharpens the slow edge
XMEO3N ref_ok ok_2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives the logic
XMEO3P ref_ok ok_2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the logic

* Wire estimates
CWN ref_n vss 2f  $ wire
CWA ref_a vss 2f  $ wire
CWL ref_line vss 2f  $ wire
CWR ref_prd vss 2f  $ wire
CWG ref_gate_pd vss 2f  $ wire
CWP ref_pd vss 1f  $ wire, as the phase buffer's sense node

.ends clock_input
