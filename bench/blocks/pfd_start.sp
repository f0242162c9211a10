phase detector start from an empty line

.option method=trap
.param period=2.5n delay=1.375n enable=2.75n

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* bias stand-ins for bias_reference
ibias_n vdd nbias 10u
xmbias_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias_p pbias vss 10u
xmbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ref_pd's edge at two periods is masked, so ref_pd first rises at three periods
vref_src ref_src 0 pulse(0 {vdd} {3*period} 50p 50p {period/2-50p} {period})

* fb is the empty line's sense output, high until the first edge has crossed the line
vfb_src fb_src 0 pulse({vdd} 0 {1.5*period+delay} 50p 50p {period/2-50p} {period})

* detector enable
ven_src en_src 0 pulse(0 {vdd} {enable} 50p 50p 1 2)

* inputs through kit buffers
xbuf_ref ref_src vss vss vdd vdd ref_pd sky130_fd_sc_hd__buf_2
xbuf_fb fb_src vss vss vdd vdd fb sky130_fd_sc_hd__buf_2
xbuf_en en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* detector, pump at scale code 2 and filter
xpfd ref_pd fb en up upb dn dnb vdd vss phase_detector
iline icp_ref vss 10u
xpump up upb dn dnb icp_ref vdd vss en vlf nbias pbias vdd vss charge_pump
xfilter vlf vctrl vdd vdd vss loop_filter
* gate load of the line's control bias, estimate
cload_vctrl vctrl vss 100f
.ic v(vlf)=0.9 v(vctrl)=0.9

* input charge of ref_pd and fb, 100 ps ramps
vcin_ref cin_ref 0 pulse(0 {vdd} 2n 100p 100p 1.15n 2.5n)
vcin_fb cin_fb 0 pulse(0 {vdd} 2n 100p 100p 1.15n 2.5n)
xpfd_cin cin_ref cin_fb vdd cin_up cin_upb cin_dn cin_dnb vdd vss phase_detector

.control
set num_threads=1
save vdd up dn vlf vcin_ref#branch vcin_fb#branch
let cases = 0
let wrong = 0

* starts at 400 and 200 MHz, line delay 0.55 and 1.45 periods, enable from 0.9 period before to 0.25 period after the masked edge
foreach period 2.5e-9 5e-9
  foreach ratio 0.55 1.45
    foreach phase 1.1 1.5 1.95 2.25
      let delay = $ratio*$period
      let enable = $phase*$period
      let stop = 7*$period
      alterparam period = $period
      alterparam delay = $&delay
      alterparam enable = $&enable
      reset
      tran 10p $&stop 0 10p

      * up minus down pulse time over the first pulse and up to five periods after the masked edge
      let netwave = (v(up) - v(dn))/v(vdd)
      let first_stop = 3.5*$period
      meas tran first_s integ netwave from=0 to=$&first_stop
      meas tran net_s integ netwave from=0 to=$&stop
      if length(net_s) eq 0 or length(first_s) eq 0
        echo "pfd_start: measure failed at period $period, delay $ratio, enable $phase"
        quit 1
      end
      let net_ps = net_s*1e12
      let first_ps = first_s*1e12
      let vlf_step_mv = (v(vlf)[length(time)-1] - 0.9)*1000
      let late = $ratio gt 1
      let right = (late and net_ps gt 0 and first_ps gt 0) or (not late and net_ps lt 0 and first_ps lt 0)
      let cases = cases + 1
      echo "pfd_case{$&cases}_first_ps = $&first_ps"
      echo "pfd_case{$&cases}_net_ps = $&net_ps"
      echo "pfd_case{$&cases}_vlf_step_mv = $&vlf_step_mv"
      if right eq 0
        let wrong = wrong + 1
        echo "pfd_start: wrong sign at period $period, delay $ratio, enable $phase"
      end
    end
  end
end
echo "pfd_cases = $&cases"
echo "pfd_wrong = $&wrong"

* zero phase error at 400 MHz, line delay of exactly one period
alterparam period = 2.5e-9
alterparam delay = 2.5e-9
alterparam enable = 2.75e-9
reset
tran 10p 17.5n 0 5p
let half = v(vdd)[0]/2

* reset overlap, third cycle after the masked edge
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
