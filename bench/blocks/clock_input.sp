Clock input at 400 MHz

* Supply and reference
* The reference runs 40 cycles at 400 MHz and then stops low.
VDD vdd 0 {vdd}
VREF ref_src 0 pwl(0 0 2.5n 0 2.55n {vdd} 3.75n {vdd} 3.8n 0 5n 0 5.05n {vdd} 6.25n {vdd} 6.3n 0 7.5n 0 7.55n {vdd} 8.75n {vdd} 8.8n 0 10n 0 10.05n {vdd} 11.25n {vdd} 11.3n 0 12.5n 0 12.55n {vdd} 13.75n {vdd} 13.8n 0 15n 0 15.05n {vdd} 16.25n {vdd} 16.3n 0 17.5n 0 17.55n {vdd} 18.75n {vdd} 18.8n 0 20n 0 20.05n {vdd} 21.25n {vdd} 21.3n 0 22.5n 0 22.55n {vdd} 23.75n {vdd} 23.8n 0 25n 0 25.05n {vdd} 26.25n {vdd} 26.3n 0 27.5n 0 27.55n {vdd} 28.75n {vdd} 28.8n 0 30n 0 30.05n {vdd} 31.25n {vdd} 31.3n 0 32.5n 0 32.55n {vdd} 33.75n {vdd} 33.8n 0 35n 0 35.05n {vdd} 36.25n {vdd} 36.3n 0 37.5n 0 37.55n {vdd} 38.75n {vdd} 38.8n 0 40n 0 40.05n {vdd} 41.25n {vdd} 41.3n 0 42.5n 0 42.55n {vdd} 43.75n {vdd} 43.8n 0 45n 0 45.05n {vdd} 46.25n {vdd} 46.3n 0 47.5n 0 47.55n {vdd} 48.75n {vdd} 48.8n 0 50n 0 50.05n {vdd} 51.25n {vdd} 51.3n 0 52.5n 0 52.55n {vdd} 53.75n {vdd} 53.8n 0 55n 0 55.05n {vdd} 56.25n {vdd} 56.3n 0 57.5n 0 57.55n {vdd} 58.75n {vdd} 58.8n 0 60n 0 60.05n {vdd} 61.25n {vdd} 61.3n 0 62.5n 0 62.55n {vdd} 63.75n {vdd} 63.8n 0 65n 0 65.05n {vdd} 66.25n {vdd} 66.3n 0 67.5n 0 67.55n {vdd} 68.75n {vdd} 68.8n 0 70n 0 70.05n {vdd} 71.25n {vdd} 71.3n 0 72.5n 0 72.55n {vdd} 73.75n {vdd} 73.8n 0 75n 0 75.05n {vdd} 76.25n {vdd} 76.3n 0 77.5n 0 77.55n {vdd} 78.75n {vdd} 78.8n 0 80n 0 80.05n {vdd} 81.25n {vdd} 81.3n 0 82.5n 0 82.55n {vdd} 83.75n {vdd} 83.8n 0 85n 0 85.05n {vdd} 86.25n {vdd} 86.3n 0 87.5n 0 87.55n {vdd} 88.75n {vdd} 88.8n 0 90n 0 90.05n {vdd} 91.25n {vdd} 91.3n 0 92.5n 0 92.55n {vdd} 93.75n {vdd} 93.8n 0 95n 0 95.05n {vdd} 96.25n {vdd} 96.3n 0 97.5n 0 97.55n {vdd} 98.75n {vdd} 98.8n 0 100n 0 100.05n {vdd} 101.25n {vdd} 101.3n 0)
RREF ref_src ref 50
CPAD ref 0 0.3p

* Control inputs through kit buffers
VRST rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
XBRST rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
VGATE gate_src 0 pwl(0 0 61.5n 0 61.55n {vdd} 71.5n {vdd} 71.55n 0)
XBGATE gate_src 0 0 vdd vdd line_gate sky130_fd_sc_hd__buf_2

* Block and loads
XDUT ref rst_n line_gate ref_line clk_q ref_ok vdd 0 clock_input
* line pre-stage input
XLN 0 ref_line 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP vdd ref_line vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CLL ref_line 0 2f
CLQ clk_q 0 10f
CLK ref_ok 0 5f

.control
set num_threads=1
option method=trap
tran 5p 170n 0 10p
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level / 2

* Divider period
meas tran clk_q_period trig v(clk_q) val=$&half rise=3 targ v(clk_q) val=$&half rise=4
let clk_q_period_ns = clk_q_period * 1e9
echo "clk_q_period_ns = $&clk_q_period_ns"

* Path delays around 50 ns
* The retiming flop's state at the operating point can hide the first pulse, so the edges are counted from 45 ns.
meas tran ref_line_delay trig v(ref) val=$&half td=45n rise=1 targ v(ref_line) val=$&half td=45n rise=1
let ref_line_delay_ps = ref_line_delay * 1e12
echo "ref_line_delay_ps = $&ref_line_delay_ps"

* Gating, retimed on the falling edge at 63.8 ns
meas tran line_gated max v(ref_line) from=65n to=73n
let gate_ok = line_gated lt 0.1 * vdd_level
echo "gate_ok = $&gate_ok"

* The line reopens at 73.8 ns while the reference is low, so its first pulse is whole
meas tran reopen_low max v(ref_line) from=73.9n to=74.9n
meas tran first_pulse trig v(ref_line) val=$&half td=74n rise=1 targ v(ref_line) val=$&half td=74n fall=1
let first_pulse_ps = first_pulse * 1e12
echo "first_pulse_ps = $&first_pulse_ps"
let first_edge_ok = (reopen_low lt 0.1 * vdd_level) * (abs(first_pulse - 1.25n) lt 0.15n)
echo "first_edge_ok = $&first_edge_ok"

* Missing-edge detector
meas tran ok_running min v(ref_ok) from=20n to=100n
let ref_ok_high = ok_running gt half
echo "ref_ok_high = $&ref_ok_high"
meas tran ok_fall when v(ref_ok)=$&half fall=last
let ref_ok_fall_ns = (ok_fall - 101.3n) * 1e9
echo "ref_ok_fall_ns = $&ref_ok_fall_ns"
.endc

.end
