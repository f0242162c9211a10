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
XMGLNB ref_line gate_q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked pfets at twice the width
XMGLPB mgl_stack gate_q vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stacked pfets at twice the width
XMGLPA ref_line ref_n mgl_stack vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stacked pfets at twice the width

* Range detector replica
* The gate stage is followed by a copy of the phase buffer's sense stage, as every sense input is, and by
* an inverter that restores the polarity. That inverter's delay stands in for the samplers' setup time, so
* the window edges fall where the tap edges cross the reference.
XMGRNA prd_gate ref_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the line gate
XMGRNB prd_gate vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the line gate
XMGRPB mgr_stack vss vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the line gate
XMGRPA prd_gate ref_n mgr_stack vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the line gate
XMRLN vss prd_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ with the sense stage, the line input's load
XMRLP vdd prd_gate vdd vdd sky130_fd_pr__pfet_01v8 W=1.16 L=0.15 ad=0.3364 as=0.3364 pd=2.9 ps=2.9  $ with the sense stage, the line input's load
XMRSN prd_sense prd_gate vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ phase buffer sense stage
XMRSP prd_sense prd_gate vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ phase buffer sense stage
XMRON ref_prd prd_sense vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives eight clock pins, about one setup time
XMROP ref_prd prd_sense vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives eight clock pins, about one setup time
CWRS prd_sense vss 4f  $ wire and gate load, as a sense node
CWRG prd_gate vss 2f  $ wire

* Phase detector replica
* The line's input gate is repeated with mask_pd in place of line_gate. ref_pd feeds a phase buffer in the
* top netlist, as tap 16 does, so the PFD's reference input comes through the same sense stage and load as
* its fed-back input.
XMGPNA ref_pd ref_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the line gate
XMGPNB ref_pd mask_pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the line gate
XMGPPB mgp_stack mask_pd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the line gate
XMGPPA ref_pd ref_n mgp_stack vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the line gate
XMLPN vss ref_pd vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ with the buffer's sense stage, the line input's load
XMLPP vdd ref_pd vdd vdd sky130_fd_pr__pfet_01v8 W=1.16 L=0.15 ad=0.3364 as=0.3364 pd=2.9 ps=2.9  $ with the buffer's sense stage, the line input's load

* Gate and mask retiming
* line_gate and pd_mask are taken on the reference's falling edge, so the line reopens while the reference
* is low and its first pulse is whole. Two flip-flops on the rising edge then hide exactly one falling edge
* of the reopened line from the PFD, so the first fed-back edge pairs with the next reference edge for any
* line delay from 0 to 2 periods. mask_pd changes only while the reference is low or ends on a rising edge,
* so it never makes an edge of its own at the PFD.
XRG ref_a line_gate vss vss vdd vdd gate_q gate_n sky130_fd_sc_hd__dfxbp_1
XRM ref_a pd_mask vss vss vdd vdd mask_q mask_n sky130_fd_sc_hd__dfxbp_1
XRO1 ref_b vdd gate_n vss vss vdd vdd open1 sky130_fd_sc_hd__dfrtp_1
XRO2 ref_b open1 gate_n vss vss vdd vdd open2 sky130_fd_sc_hd__dfrtp_1
XRMP mask_n open2 vss vss vdd vdd mask_pd sky130_fd_sc_hd__nor2_1
CWGQ gate_q vss 2f  $ wire
CWMP mask_pd vss 2f  $ wire
CWO1 open1 vss 1f  $ wire
CWO2 open2 vss 1f  $ wire

* Divide by four
* The divider counts the reference's falling edges, so clk_q rises half a period after the range
* detector's samplers change.
XD1 ref_a count1_d rst_n vss vss vdd vdd count1 sky130_fd_sc_hd__dfrtp_1
XD2 ref_a count1 rst_n vss vss vdd vdd count2 sky130_fd_sc_hd__dfrtp_1
XDI count2 vss vss vdd vdd count1_d sky130_fd_sc_hd__inv_1
XDB count2 vss vss vdd vdd clk_q sky130_fd_sc_hd__buf_2

* Missing-edge detector
* Each rising edge of the reference discharges the idle node for about three inverter delays, and a long
* pfet recharges it. The node crosses the inverter threshold about 25 ns after the last edge at the typical corner.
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
XCE idle vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5  $ about 40 fF, sets the 25 ns timeout at the typical corner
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
CWP ref_pd vss 2f  $ wire, as ref_line

.ends clock_input
