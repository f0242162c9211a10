* ovalock phase buffer
.subckt phase_buffer in out sense invert vdd vss

* sense stage
xn1 sense in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the tap
xp1 sense in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges
cw_sense sense vss 1f $ wire estimate

* select complement
xni invert_n invert vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xpi invert_n invert vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
cw_invert_n invert_n vss 0.5f $ wire estimate

* inverting path, enabled by invert
xpae pa invert_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as its switch
xpa mid sense pa vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to the pass path
xna mid sense na vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to the pass path
xnae na invert vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as its switch
cw_pa pa vss 0.3f $ wire estimate
cw_na na vss 0.3f $ wire estimate

* pass path, enabled by invert low
xnt mid invert_n sense vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to the inverting path
xpt mid invert sense vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to the inverting path
cw_mid mid vss 1f $ wire estimate

* output driver
xn5 out mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 20 fF
xp5 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 20 fF
cw_out out vss 1f $ wire estimate

.ends phase_buffer
