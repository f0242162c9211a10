* loop_filter

.subckt loop_filter vlf vctrl connect vdd vss

* loop capacitor
xclf vlf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 $ about 1 pF first cut, resized from the line's measured gain

* S_lf
xmsn vlf connect vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kOhm across 0.4 to 1.4 V with its partner
xmsp vlf connect_b vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the n width for the weaker p mobility
xminv_n connect_b connect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xminv_p connect_b connect vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* wire estimate
cw_vlf vlf vss 5f
cw_vctrl vctrl vss 5f
cw_connect_b connect_b vss 1f

.ends loop_filter
