ovalock behavioural loop with ovalock_control in d_cosim

* This deck is a behavioural model, outside the IP. It holds B sources, switches and XSPICE
* gates where the IP has transistors. The control logic is the product RTL, compiled as
* control_cosim in the working directory.

.param fref = 400e6
.param period = {1/fref}
.param step = {period/250}
.param stop_cycles = 320
.param stop_time = {stop_cycles*period}
.param release = 20n
.param stage_cap = 10f
.param pump_current = 20u
.param filter_cap = 1p
.param control_cap = 0.15p
.param dac_low = 0.45
.param dac_high = 1.4
.param buffer_offset = 5m
.param start_voltage = 0


* reference, reset and enable
vref ref 0 pulse(0 1.8 {period/4} 50p 50p {period/2 - 50p} {period})
vrst rst_n 0 pwl(0 0 {release} 0 {release + 50p} 1.8)
ven enable 0 pwl(0 0 {release} 0 {release + 50p} 1.8)
aref_in [ref rst_n enable] [ref_d rst_n_d enable_d] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
apullup one pullup
.model pullup d_pullup

* clock input: divider, line gate and start mask
arst_inv rst_n_d reset_d inverter
aq1 q1_n ref_d NULL reset_d q1 q1_n flop
aq2 q2_n q1_n NULL reset_d clk_q_d q2_n flop
aline_gate_inv line_gate_d line_open_d inverter
aref_line [ref_d line_open_d] ref_line_d and2
aref_inv ref_d ref_n_d inverter
* The first falling reference edge that enters the reopened line is hidden from the PFD.
afirst_edge one ref_n_d NULL line_gate_d first_edge first_edge_n flop
afirst_pass first_edge ref_d NULL line_gate_d mask_done mask_done_n flop
apd_mask_inv pd_mask_d unmasked_d inverter
apass [mask_done unmasked_d] pass_d or2
* The gate's delay stands for the replica stages, equal to the line input path plus the tap 16
* detector input, so the PFD balances at a line delay of one period.
aref_pd [ref_n_d pass_d] ref_pd_d and2_replica
aline_in [ref_line_d] [line_in] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=30p t_fall=30p

* control logic
acontrol [clk_q_d rst_n_d enable_d under_q over_q near_q valid_q one]
+ [code3_d code2_d code1_d code0_d trim2_d trim1_d trim0_d detector_clear_d line_gate_d pd_mask_d
+ line_on_d dac_on_d dac_drive_d dac_charge_d filter_connect_d pump_on_d locked_d cal_fail_d] control
.model control d_cosim simulation="ivlng" sim_args=["control_cosim"] delay=10p
acontrol_out [code3_d code2_d code1_d code0_d trim2_d trim1_d trim0_d dac_drive_d dac_charge_d
+ filter_connect_d pump_on_d locked_d cal_fail_d line_gate_d]
+ [code3 code2 code1 code0 trim2 trim1 trim0 dac_drive dac_charge filter_connect pump_on locked cal_fail
+ line_gate] to_analog

* trim and line delay
btrim trim_value 0 V = (v(trim2) > 0.9 ? 4 : 0) + (v(trim1) > 0.9 ? 2 : 0) + (v(trim0) > 0.9 ? 1 : 0)
* Line delay in ns against vctrl, from the line_curve bench at tt (schematic, trim 0), taken as
* log(delay) against vctrl. Trim 7 lengthens the delay by 1.90 at 0.4 V and 1.40 at 1.4 V.
bdelay_zero delay_zero 0 V = exp(pwl(v(vctrl), 0.30, 2.44876, 0.40, 2.39726, 0.50, 2.10912,
+ 0.60, 1.62728, 0.70, 1.23460, 0.80, 0.95897, 0.90, 0.75940, 1.00, 0.60977, 1.10, 0.49348,
+ 1.20, 0.40146, 1.30, 0.32714, 1.40, 0.26620, 1.50, 0.21833))
btrim_full trim_full 0 V = 1.901 - 0.497*(min(max(v(vctrl), 0.4), 1.4) - 0.4)
bdelay delay_ns 0 V = v(delay_zero)*(1 + v(trim_value)/7*(v(trim_full) - 1))
* The soft turn of each stage costs ln(2)/10 V of swing, which the current makes up.
bcurrent stage_current 0 V = 16*{stage_cap}*(0.9 + ln(2)/10)/(1e-9*v(delay_ns))

* delay line, 16 starved stages
* The slew current turns over 0.2 V of input around 0.9 V, wider than a time step so that the
* delay follows the current smoothly, and settles within 20 mV of each rail.
.subckt stage in out current
bturn turn 0 V = tanh(10*(0.9 - v(in)))
bstage 0 out I = v(current)*(max(v(turn), 0)*tanh((1.8 - v(out))/0.02)
+ + min(v(turn), 0)*tanh(v(out)/0.02))
cstage out 0 {stage_cap}
.ends stage
xs1 line_in tap1 stage_current stage
xs2 tap1 tap2 stage_current stage
xs3 tap2 tap3 stage_current stage
xs4 tap3 tap4 stage_current stage
xs5 tap4 tap5 stage_current stage
xs6 tap5 tap6 stage_current stage
xs7 tap6 tap7 stage_current stage
xs8 tap7 tap8 stage_current stage
xs9 tap8 tap9 stage_current stage
xs10 tap9 tap10 stage_current stage
xs11 tap10 tap11 stage_current stage
xs12 tap11 tap12 stage_current stage
xs13 tap12 tap13 stage_current stage
xs14 tap13 tap14 stage_current stage
xs15 tap14 tap15 stage_current stage
xs16 tap15 tap16 stage_current stage
atap16 [tap16] [tap16_d] to_logic
afeedback tap16_d sense16_d inverter

* range detector, flops on tap 16 edges, output register on clk_q
* Each tap 16 edge samples the model delay at the present vctrl against the window. A 300 ps pulse
* from the rising edge of detector_clear clears the flops, as the two-clock dwell needs.
vunder_edge under_edge 0 {1e9*8*period/14}
vover_edge over_edge 0 {1e9*8*period/6}
vnear_low near_low 0 {1e9*16*period/17}
vnear_high near_high 0 {1e9*16*period/15}
acompare [%vd(under_edge delay_ns) %vd(delay_ns over_edge) %vd(delay_ns near_low) %vd(near_high delay_ns)]
+ [under_now over_now above_low below_high] comparator
.model comparator adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
anear_now [above_low below_high] near_now and2
aclear_late detector_clear_d clear_late buffer300
aclear_pulse [detector_clear_d ~clear_late] clear_pulse and2
asample_under under_now sense16_d NULL clear_pulse under_s under_s_n flop
asample_over over_now sense16_d NULL clear_pulse over_s over_s_n flop
asample_near near_now sense16_d NULL clear_pulse near_s near_s_n flop
asample_valid one sense16_d NULL clear_pulse valid_s valid_s_n flop
aregister_under under_s clk_q_d NULL reset_d under_q under_q_n output_flop
aregister_over over_s clk_q_d NULL reset_d over_q over_q_n output_flop
aregister_near near_s clk_q_d NULL reset_d near_q near_q_n output_flop
aregister_valid valid_s clk_q_d NULL reset_d valid_q valid_q_n output_flop

* phase detector with reset delay, held reset while pump_on is low
apump_off pump_on_d pump_off_d inverter
aup one ref_pd_d NULL pfd_reset up_d up_n_d flop
adown one sense16_d NULL pfd_reset down_d down_n_d flop
aboth [up_d down_d] both_d and2_slow
apfd_reset [both_d pump_off_d] pfd_reset or2
apump_in [up_d down_d] [up down] to_analog

* charge pump, filter and switches
bpump 0 vlf I = {pump_current}*((v(up) - v(down))/1.8)*(v(vlf) < 1.75 ? 1 : 0.0)*(v(vlf) > 0.05 ? 1 : 0.0)
cfilter vlf 0 {filter_cap}
rfilter_leak vlf 0 1e12
ccontrol vctrl 0 {control_cap}
rcontrol_leak vctrl 0 1e12
.ic v(vlf)={start_voltage} v(vctrl)={start_voltage}
sfilter vlf vctrl filter_connect 0 filter_switch
.model filter_switch sw vt=0.9 vh=0.05 ron=500 roff=1e12

* coarse DAC, string onto vctrl and buffer onto vlf
bdac dac_level 0 V = {dac_low} + ({dac_high} - {dac_low})/15*((v(code3) > 0.9 ? 8 : 0)
+ + (v(code2) > 0.9 ? 4 : 0) + (v(code1) > 0.9 ? 2 : 0) + (v(code0) > 0.9 ? 1 : 0))
bbuffer buffer_out 0 V = v(dac_level) + {buffer_offset}
sdac dac_level vctrl dac_drive 0 dac_switch
.model dac_switch sw vt=0.9 vh=0.05 ron=4k roff=1e12
sbuffer buffer_out vlf dac_charge 0 buffer_switch
.model buffer_switch sw vt=0.9 vh=0.05 ron=2k roff=1e12

* digital models with explicit delays
.model flop d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p
.model output_flop d_dff clk_delay=100p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p
.model inverter d_inverter rise_delay=10p fall_delay=10p
.model and2 d_and rise_delay=10p fall_delay=10p
.model and2_slow d_and rise_delay=100p fall_delay=10p
.model and2_replica d_and rise_delay=26p fall_delay=26p
.model or2 d_or rise_delay=10p fall_delay=10p
.model buffer300 d_buffer rise_delay=300p fall_delay=300p

.options method=trap
.csparam period_value = {period}
.csparam release_value = {release}
.csparam stop_value = {stop_time}
.csparam step_value = {step}
.csparam fref_value = {fref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "loop: transient at fref = $&fref_value Hz, step $&step_value s"
tran $&step_value $&stop_value 0 $&step_value

* write the line edges for the settling measurement
wrdata loop_edges.txt v(line_in) v(tap16)

* measure the end state
let code_now = ((v(code3) gt 0.9)*8 + (v(code2) gt 0.9)*4 + (v(code1) gt 0.9)*2 + (v(code0) gt 0.9))
let trim_now = ((v(trim2) gt 0.9)*4 + (v(trim1) gt 0.9)*2 + (v(trim0) gt 0.9))
let end_time = stop_value - step_value
meas tran final_code find code_now at=$&end_time
meas tran final_trim find trim_now at=$&end_time
meas tran final_cal_fail find v(cal_fail) at=$&end_time

* find the last reopening of the line and the first locked
let open_time = -1
let locked_time = -1
meas tran open_time when v(line_gate)=0.9 fall=last
meas tran locked_time when v(locked)=0.9 rise=1

* report figures
echo "loop: figures"
echo "period = $&period_value"
echo "enable_time = $&release_value"
echo "open_time = $&open_time"
echo "locked_time = $&locked_time"
echo "final_code = $&final_code"
echo "final_trim = $&final_trim"
echo "cal_fail = $&final_cal_fail"
.endc

.end
