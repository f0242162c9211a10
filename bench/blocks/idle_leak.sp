current into vlf and vctrl in fine lock with the pump idle

.option method=trap

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* held control node, one sense source per block pin
vhold vnode 0 0.9
vsense_line vnode vctrl_line 0
vsense_pump vnode vlf_pump 0
vsense_filter_vlf vnode vlf_filter 0
vsense_filter_vctrl vnode vctrl_filter 0
vsense_dac_vctrl vnode vctrl_dac 0
vsense_dac_vlf vnode vlf_dac 0

* fine-lock switch state: filter connected, DAC off, pump on with no pulses, scale code 2 (code 8)
vhigh high 0 {vdd}
vlow low 0 0
vline_in line_in 0 0

* blocks that touch vlf or vctrl
xbias nbias pbias ibias_line vdd vss bias_reference
xline line_in vctrl_line ibias_line low low low
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 icp_ref vdd vss delay_line
xpump low high low high icp_ref high low high vlf_pump nbias pbias vdd vss charge_pump
xfilter vlf_filter vctrl_filter high vdd vss loop_filter
xdac high low low low low low low vctrl_dac vlf_dac nbias pbias vdd vss coarse_dac

.control
set num_threads=1
echo "idle_leak: vctrl 0.5 to 1.3 V, currents into the node"
dc vhold 0.5 1.3 0.05
let line = -i(vsense_line)*1e9
let pump = -i(vsense_pump)*1e9
let filter = -(i(vsense_filter_vlf) + i(vsense_filter_vctrl))*1e9
let dac = -(i(vsense_dac_vctrl) + i(vsense_dac_vlf))*1e9
let total = line + pump + filter + dac
if length(total) ne 17
  echo "idle_leak: sweep incomplete"
  quit 1
end
let line_na = vecmax(abs(line))
let pump_na = vecmax(abs(pump))
let filter_na = vecmax(abs(filter))
let dac_na = vecmax(abs(dac))
let total_na = vecmax(abs(total))
echo "idle_leak_line_na = $&line_na"
echo "idle_leak_pump_na = $&pump_na"
echo "idle_leak_filter_na = $&filter_na"
echo "idle_leak_dac_na = $&dac_na"
echo "idle_leak_na = $&total_na"
.endc

.end
