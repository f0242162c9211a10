* phase buffer forms

* feed the supplies
vsup vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* share one tap-like edge from a kit inverter
vclk clk_src 0 pulse(0 {vdd} 0.5n 60p 60p 1.19n 2.5n)
xd1 clk_src vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_2
xd2 clk_b vss vss vdd vdd in sky130_fd_sc_hd__inv_1

* load both forms as in the line
xeven in out_even sense_even vss vdd vss phase_buffer
xodd in out_odd sense_odd vdd vdd vss phase_buffer
cout_even out_even vss 20f
cout_odd out_odd vss 20f

* load each sense as in the IP
xpfd_n_even vss sense_even vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfd_p_even vdd sense_even vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrange_n_even range_even sense_even vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrange_p_even range_even sense_even vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_even sense_even vss 3f
xpfd_n_odd vss sense_odd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfd_p_odd vdd sense_odd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrange_n_odd range_odd sense_odd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrange_p_odd range_odd sense_odd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_odd sense_odd vss 3f

.tran 5p 12n

.control
set num_threads=1
option method=trap
echo "phase_buffer: transient"
run
let h = v(half)[0]
let even_r = -1
let even_f = -1
let odd_r = -1
let odd_f = -1
meas tran even_r trig v(in) val=$&h rise=3 targ v(out_even) val=$&h rise=3
meas tran even_f trig v(in) val=$&h fall=3 targ v(out_even) val=$&h fall=3
meas tran odd_r trig v(in) val=$&h fall=3 targ v(out_odd) val=$&h rise=3
meas tran odd_f trig v(in) val=$&h rise=3 targ v(out_odd) val=$&h fall=3
if (even_r < 0) | (even_f < 0) | (odd_r < 0) | (odd_f < 0)
  echo "phase_buffer: a measurement failed"
  quit 1
end
let buffer_delay_even_ps = (even_r + even_f) / 2 * 1e12
let buffer_delay_odd_ps = (odd_r + odd_f) / 2 * 1e12

* compare output edges of equal direction, even minus odd
let mismatch_rise = (even_r - odd_r) * 1e12
let mismatch_fall = (even_f - odd_f) * 1e12
let buffer_mismatch_ps = abs(mismatch_rise)
if abs(mismatch_fall) > buffer_mismatch_ps
  let buffer_mismatch_ps = abs(mismatch_fall)
end
echo "mismatch_rise_ps = $&mismatch_rise"
echo "mismatch_fall_ps = $&mismatch_fall"
echo "buffer_delay_even_ps = $&buffer_delay_even_ps"
echo "buffer_delay_odd_ps = $&buffer_delay_odd_ps"
echo "buffer_mismatch_ps = $&buffer_mismatch_ps"
.endc
.end
