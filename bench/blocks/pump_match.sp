charge pump up and down current match over vlf

.option method=trap
.param scale1_level=0 scale0_level=0

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* bias stand-ins for bias_reference
ibias_n vdd nbias 10u
xmbias_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias_p pbias vss 10u
xmbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* logic levels through kit buffers
vhigh_in high_in 0 {vdd}
vlow_in low_in 0 0
vscale1_in scale1_in 0 {scale1_level*vdd}
vscale0_in scale0_in 0 {scale0_level*vdd}
xbuf_high high_in vss vss vdd vdd hi sky130_fd_sc_hd__buf_2
xbuf_low low_in vss vss vdd vdd lo sky130_fd_sc_hd__buf_2
xbuf_scale1 scale1_in vss vss vdd vdd scale1 sky130_fd_sc_hd__buf_2
xbuf_scale0 scale0_in vss vss vdd vdd scale0 sky130_fd_sc_hd__buf_2

* swept vlf, one sense source per pump
vsweep vlfs 0 0.9

* up held, dn held
iline_up icp_up vss 10u
vsense_up vlfs vlf_up 0
xpump_up hi lo lo hi icp_up scale1 scale0 hi vlf_up nbias pbias vdd vss charge_pump
iline_dn icp_dn vss 10u
vsense_dn vlfs vlf_dn 0
xpump_dn lo hi hi lo icp_dn scale1 scale0 hi vlf_dn nbias pbias vdd vss charge_pump

* disabled pump with both inputs held
iline_off icp_off vss 10u
vsense_off vlfs vlf_off 0
xpump_off hi lo hi lo icp_off scale1 scale0 lo vlf_off nbias pbias vdd vss charge_pump

* no line current, floor only
vsense_floor vlfs vlf_floor 0
xpump_floor hi lo lo hi icp_floor hi lo hi vlf_floor nbias pbias vdd vss charge_pump

* equal detector pulses at zero phase error, 400 MHz, scale code 2
vpulse_src pulse_src 0 pulse(0 {vdd} 1n 50p 50p 1.2n 2.5n)
xbuf_pulse_ref pulse_src vss vss vdd vdd pulse_ref sky130_fd_sc_hd__buf_2
xbuf_pulse_fb pulse_src vss vss vdd vdd pulse_fb sky130_fd_sc_hd__buf_2
xpfd_low pulse_ref pulse_fb hi lo lo up_low upb_low dn_low dnb_low vdd vss phase_detector
iline_low icp_low vss 10u
vhold_low vlf_low 0 0.4
xpump_low up_low upb_low dn_low dnb_low icp_low hi lo hi vlf_low nbias pbias vdd vss charge_pump
xpfd_mid pulse_ref pulse_fb hi lo lo up_mid upb_mid dn_mid dnb_mid vdd vss phase_detector
iline_mid icp_mid vss 10u
vhold_mid vlf_mid 0 0.9
xpump_mid up_mid upb_mid dn_mid dnb_mid icp_mid hi lo hi vlf_mid nbias pbias vdd vss charge_pump
xpfd_high pulse_ref pulse_fb hi lo lo up_high upb_high dn_high dnb_high vdd vss phase_detector
iline_high icp_high vss 10u
vhold_high vlf_high 0 1.4
xpump_high up_high upb_high dn_high dnb_high icp_high hi lo hi vlf_high nbias pbias vdd vss charge_pump

.control
set num_threads=1
let worst = 0
let current_low = 0
let current_mid = 0
let current_high = 0
let ioff = 0
let ifloor = 0

* dc sweep of vlf for each scale code
foreach code 0 1 2 3
  let bit1 = floor($code/2)
  let bit0 = $code - 2*bit1
  alterparam scale1_level = $&bit1
  alterparam scale0_level = $&bit0
  reset
  echo "pump_match: scale code $code, vlf 0.4 to 1.4 V"
  dc vsweep 0.4 1.4 0.05
  let iup = -i(vsense_up)
  let idn = i(vsense_dn)
  let mismatch = 200*abs(iup - idn)/(iup + idn)
  let codeworst = vecmax(mismatch)
  if codeworst gt worst
    let worst = codeworst
  end

  * currents at vlf = 0.9 V, index 10 of the sweep
  let up09 = iup[10]*1e6
  let dn09 = idn[10]*1e6
  let icp09 = (up09 + dn09)/2
  echo "icp_scale{$code}_ua = $&icp09"
  echo "pump_mismatch_scale{$code}_pct = $&codeworst"
  if $code eq 2
    echo "icp_up_ua = $&up09"
    echo "icp_dn_ua = $&dn09"
    let current_low = (iup[0] + idn[0])/2
    let current_mid = (iup[10] + idn[10])/2
    let current_high = (iup[20] + idn[20])/2
  end
  let ioff = vecmax(abs(i(vsense_off)))*1e9
  let ifloor = -i(vsense_floor)[10]*1e6
end
echo "pump_mismatch_pct = $&worst"
echo "pump_off_leak_na = $&ioff"
echo "icp_floor_ua = $&ifloor"

* net charge of equal pulses, cycles 7 to 12, as a time offset
echo "pump_match: equal detector pulses at 400 MHz"
save vdd vhold_low#branch vhold_mid#branch vhold_high#branch up_mid dn_mid
tran 10p 31n 0 10p
meas tran q_low integ i(vhold_low) from=16n to=31n
meas tran q_mid integ i(vhold_mid) from=16n to=31n
meas tran q_high integ i(vhold_high) from=16n to=31n
if length(q_low) eq 0 or length(q_mid) eq 0 or length(q_high) eq 0
  echo "pump_match: charge measure failed"
  quit 1
end
let offset_low = q_low/6/current_low*1e12
let offset_mid = q_mid/6/current_mid*1e12
let offset_high = q_high/6/current_high*1e12
echo "pump_pulse_offset_low_ps = $&offset_low"
echo "pump_pulse_offset_mid_ps = $&offset_mid"
echo "pump_pulse_offset_high_ps = $&offset_high"
let offset_worst = max(abs(offset_low), max(abs(offset_mid), abs(offset_high)))
echo "pump_pulse_offset_ps = $&offset_worst"
.endc

.end
