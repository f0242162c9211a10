* Clock input

.subckt clock_input ref rst_n line_gate ref_line clk_q ref_ok vdd vss

* Input buffer
XMB1N ref_a ref vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sharpens the pad edge
XMB1P ref_a ref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sharpens the pad edge
XMB2N ref_b ref_a vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out of four
XMB2P ref_b ref_a vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fan-out of four
XMB3N ref_n ref_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the line gate alone
XMB3P ref_n ref_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the line gate alone

* Line input gate
XMGLNA ref_line ref_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked pfets at twice the width
XMGLNB ref_line gate_q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked pfets at twice the width
XMGLPB mgl_stack gate_q vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stacked pfets at twice the width
XMGLPA ref_line ref_n mgl_stack vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stacked pfets at twice the width

* Gate retiming
* line_gate is taken on the reference's falling edge, so the line reopens while the reference is low and its
* first pulse is whole.
XRG ref_a line_gate vss vss vdd vdd gate_q sky130_fd_sc_hd__dfxtp_1
CWGQ gate_q vss 2f  $ wire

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

.ends clock_input
