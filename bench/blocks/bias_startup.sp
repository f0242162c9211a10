* bias reference start-up

* ramp the supply
vsup vdd 0 pwl(0 0 10n {vdd})
vss vss 0 0

* place the reference
xref nbias pbias ibias_line vdd vss bias_reference

* mirror nbias and pbias into reference devices
xnref nref nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnref vdd nref 0
xpref pref pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpref pref 0 0

* load the floor current with the line's input diode
vline vdd line_top 0
xline ibias_line ibias_line line_top vdd sky130_fd_pr__pfet_01v8_lvt W=3.5 L=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58

.tran 50p 300n

.control
set num_threads=1
option method=trap
echo "bias_startup: power ramp"
run

* find the settle times within 2% of the final values
let inb = i(vnref)
let ipb = i(vpref)
let iln = i(vline)
let nb_end = inb[length(inb) - 1]
let pb_end = ipb[length(ipb) - 1]
let il_end = iln[length(iln) - 1]
let err_nb = abs(inb / nb_end - 1)
let err_pb = abs(ipb / pb_end - 1)
let err_il = abs(iln / il_end - 1)
let t_nb = -1
let t_pb = -1
let t_il = -1
meas tran t_nb when err_nb=0.02 cross=last
meas tran t_pb when err_pb=0.02 cross=last
meas tran t_il when err_il=0.02 cross=last
if (t_nb < 0) | (t_pb < 0) | (t_il < 0)
  echo "bias_startup: a settle time was not found"
  quit 1
end
let bias_settle_ns = t_nb
if t_pb > bias_settle_ns
  let bias_settle_ns = t_pb
end
if t_il > bias_settle_ns
  let bias_settle_ns = t_il
end
let bias_settle_ns = bias_settle_ns * 1e9
let nbias_ua = nb_end * 1e6
let pbias_ua = pb_end * 1e6
let ibias_line_ua = il_end * 1e6
echo "bias_settle_ns = $&bias_settle_ns"
echo "nbias_ua = $&nbias_ua"
echo "pbias_ua = $&pbias_ua"
echo "ibias_line_ua = $&ibias_line_ua"
.endc
.end
