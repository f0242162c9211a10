phase detector start from an empty line

.option method=trap
.param period=2.5n delay=1.375n gate_time=5n

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* bias stand-ins for bias_reference
ibias_n vdd nbias 10u
xmbias_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias_p pbias vss 10u
xmbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense0 and sense16 of an empty line
* Both stay high while the line is gated. The line reopens at 2.5 periods, sense0 first falls half a period
* later, and sense16 follows it by the line delay.
vref_src ref_src 0 pulse({vdd} 0 {3*period} 50p 50p {period/2-50p} {period})
vfb_src fb_src 0 pulse({vdd} 0 {3*period+delay} 50p 50p {period/2-50p} {period})

* logic outputs: the gate opens and the PFD is enabled at one clk_q edge, the mask is disarmed four cycles later
vgate_src gate_src 0 pwl(0 {vdd} {gate_time} {vdd} {gate_time+50p} 0)
ven_src en_src 0 pwl(0 0 {gate_time} 0 {gate_time+50p} {vdd})
vmask_src mask_src 0 pwl(0 {vdd} {gate_time+4*period} {vdd} {gate_time+4*period+50p} 0)

* inputs through kit buffers
xbuf_ref ref_src vss vss vdd vdd sense0 sky130_fd_sc_hd__buf_2
xbuf_fb fb_src vss vss vdd vdd sense16 sky130_fd_sc_hd__buf_2
xbuf_gate gate_src vss vss vdd vdd line_gate sky130_fd_sc_hd__buf_2
xbuf_en en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_mask mask_src vss vss vdd vdd pd_mask sky130_fd_sc_hd__buf_2

* detector, pump at scale code 2 and filter
xpfd sense0 sense16 en line_gate pd_mask up upb dn dnb vdd vss phase_detector
iline icp_ref vss 10u
xpump up upb dn dnb icp_ref vdd vss en vlf nbias pbias vdd vss charge_pump
xfilter vlf vctrl vdd vdd vss loop_filter
* gate load of the line's control bias, estimate
cload_vctrl vctrl vss 100f
.ic v(vlf)=0.9 v(vctrl)=0.9

* input charge of both inputs, 100 ps ramps, mask disarmed
vcin_ref cin_ref 0 pulse(0 {vdd} 2n 100p 100p 1.15n 2.5n)
vcin_fb cin_fb 0 pulse(0 {vdd} 2n 100p 100p 1.15n 2.5n)
xpfd_cin cin_ref cin_fb vdd vss vss cin_up cin_upb cin_dn cin_dnb vdd vss phase_detector

.control
set num_threads=1
save vdd up dn vlf vcin_ref#branch vcin_fb#branch
let cases = 0
let wrong = 0

* starts at 400 and 200 MHz with line delays of 0.55 and 1.45 periods, gate opened from 0.05 to 0.95 period
* before the reference edge that reopens the line
foreach period 2.5e-9 5e-9
  foreach ratio 0.55 1.45
    foreach phase 0.05 0.35 0.65 0.95
      let delay = $ratio*$period
      let gate_time = (2.5 - $phase)*$period
      let stop = 9*$period
      alterparam period = $period
      alterparam delay = $&delay
      alterparam gate_time = $&gate_time
      reset
      tran 10p $&stop 0 10p
      let half = v(vdd)[0]/2

      * first pulse: which output leads and for how long
      meas tran up_first when v(up)=$&half rise=1
      meas tran dn_first when v(dn)=$&half rise=1
      let netwave = (v(up) - v(dn))/v(vdd)
      meas tran net_s integ netwave from=0 to=$&stop
      if length(up_first) eq 0 or length(dn_first) eq 0 or length(net_s) eq 0
        echo "pfd_start: measure failed at period $period, delay $ratio, gate phase $phase"
        quit 1
      end
      let first_ps = (dn_first - up_first)*1e12
      let net_ps = net_s*1e12
      let expected_ps = ($ratio - 1)*$period*1e12
      let late = $ratio gt 1
      let right_sign = (late and net_ps gt 0 and first_ps gt 0) or (not late and net_ps lt 0 and first_ps lt 0)
      let right_width = abs(first_ps - expected_ps) lt 0.1*$period*1e12
      let cases = cases + 1
      echo "pfd_case{$&cases}_first_ps = $&first_ps"
      echo "pfd_case{$&cases}_net_ps = $&net_ps"
      if right_sign eq 0 or right_width eq 0
        let wrong = wrong + 1
        echo "pfd_start: wrong first pairing at period $period, delay $ratio, gate phase $phase"
      end
    end
  end
end
echo "pfd_cases = $&cases"
echo "pfd_wrong = $&wrong"

* zero phase error at 400 MHz, line delay of exactly one period
alterparam period = 2.5e-9
alterparam delay = 2.5e-9
alterparam gate_time = 5e-9
reset
tran 10p 22.5n 0 5p
let half = v(vdd)[0]/2

* reset overlap, third pulse pair after the line reopens
meas tran up_width trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
meas tran dn_width trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
if length(up_width) eq 0 or length(dn_width) eq 0
  echo "pfd_start: overlap measure failed"
  quit 1
end
let overlap_ps = max(up_width, dn_width)*1e12
echo "pfd_reset_overlap_ps = $&overlap_ps"

* input capacitance from the charge of one rising edge
meas tran q_ref integ i(vcin_ref) from=4.4n to=4.75n
meas tran q_fb integ i(vcin_fb) from=4.4n to=4.75n
let cin_ref_ff = -q_ref/v(vdd)[0]*1e15
let cin_fb_ff = -q_fb/v(vdd)[0]*1e15
echo "pfd_cin_ref_ff = $&cin_ref_ff"
echo "pfd_cin_fb_ff = $&cin_fb_ff"
.endc

.end
