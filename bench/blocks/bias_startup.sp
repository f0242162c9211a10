* bias reference start-up

* supply ramp
vsup vdd 0 pwl(0 0 10n {vdd})
vss vss 0 0

* reference devices loaded as the pump and line use them
xref nbias pbias ibias_line vdd vss bias_reference
xnref nref nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnref vdd nref 0
xpref pref pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpref pref 0 0.9
xline ibias_line ibias_line vdd vdd sky130_fd_pr__pfet_01v8 W=3.5 L=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
vline vdd line_top 0
xlinetop ibias_line ibias_line line_top vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.tran 20p 300n

.control
set num_threads=1
option method=trap
run
meas tran nb_end find v(nbias) at=300n
meas tran pb_end find v(pbias) at=300n
meas tran il_end find v(ibias_line) at=300n
let nbias_ua = i(vnref)*1e6
let ibias_line_ua = 0
meas tran nbias_ua_end find nbias_ua at=300n
print nb_end pb_end il_end nbias_ua_end
.endc
.end
