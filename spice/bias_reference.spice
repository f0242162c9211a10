* ovalock bias reference
.subckt bias_reference nbias pbias ibias_line vdd vss

* set the constant-gm current
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the 10 uA nbias reference device
xn2 pbias nbias ns vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times xn1
xrs ns vss vss sky130_fd_pr__res_high_po w=0.35 l=8.6 $ sets 10 uA at the typical corner
xp3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the 10 uA pbias reference device
xp4 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of xp3
cw_nbias nbias vss 3f $ wire estimate to the pump
cw_pbias pbias vss 3f $ wire estimate to the pump
cw_ns ns vss 0.5f $ wire estimate

* kick the core at power-up
xs1 start vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xs2 start nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides xs1 once running
xs3 pbias start vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kicks the core at power-up
cw_start start vss 0.5f $ wire estimate

* sink the line floor current
xnf ibias_line nbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ floor of the line current
cw_ibias_line ibias_line vss 1f $ wire estimate

.ends bias_reference
