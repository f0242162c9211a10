* ovalock phase buffer
.subckt phase_buffer in out sense invert vdd vss

* invert the tap for sense
xn1 sense in vss vss sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ stronger than xp1 so both forms track over corners
xp1 sense in vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sized for matching, a modest load on the tap
cw_sense sense vss 1f $ wire estimate

* complement the select
xni invert_n invert vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xpi invert_n invert vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
cw_invert_n invert_n vss 0.5f $ wire estimate

* invert sense while invert is high
xpae pa invert_n vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ same as its switch
xpa mid sense pa vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ sets the falling-output match
xna mid sense na vss sky130_fd_pr__nfet_01v8 W=1.55 L=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ sets the rising-output match on a tap edge at ss_hot
xnae na invert vss vss sky130_fd_pr__nfet_01v8 W=1.55 L=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ same as its switch
cw_pa pa vss 0.3f $ wire estimate
cw_na na vss 0.3f $ wire estimate

* pass sense while invert is low
xnt mid invert_n sense vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ narrow, slows the even rising output to match
xpt mid invert sense vdd sky130_fd_pr__pfet_01v8 W=4.8 L=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ wide, carries the rising mid edge
cw_mid mid vss 1f $ wire estimate

* drive the output
xn5 out mid vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 20 fF, wide for matching
xp5 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 20 fF, wide for matching
cw_out out vss 1f $ wire estimate

.ends phase_buffer
