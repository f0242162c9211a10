* delay line control curve

* feed the supplies
vsup vdd 0 {vdd}
vss vss 0 0
vctrl vctrl 0 1.4
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* drive 100 MHz through kit inverters
vclk clk_src 0 pulse(0 {vdd} 0.5n 60p 60p 4.94n 10n)
xd1 clk_src vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_2
xd2 clk_b vss vss vdd vdd in sky130_fd_sc_hd__inv_2

* place the bias, the line and a buffer on every tap
xbias nbias pbias ibias_line vdd vss bias_reference
xline in vctrl ibias_line trim2 trim1 trim0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 icp_ref vdd vss delay_line
vicp icp_ref 0 1.0
vhalf half 0 {vdd/2}
xbuf1 tap1 ph1 sense1 vdd vdd vss phase_buffer
cph1 ph1 vss 20f
csense1 sense1 vss 2f
xbuf2 tap2 ph2 sense2 vss vdd vss phase_buffer
cph2 ph2 vss 20f
csense2 sense2 vss 2f
xbuf3 tap3 ph3 sense3 vdd vdd vss phase_buffer
cph3 ph3 vss 20f
csense3 sense3 vss 2f
xbuf4 tap4 ph4 sense4 vss vdd vss phase_buffer
cph4 ph4 vss 20f
csense4 sense4 vss 2f
xbuf5 tap5 ph5 sense5 vdd vdd vss phase_buffer
cph5 ph5 vss 20f
csense5 sense5 vss 2f
xbuf6 tap6 ph6 sense6 vss vdd vss phase_buffer
cph6 ph6 vss 20f
csense6 sense6 vss 2f
xbuf7 tap7 ph7 sense7 vdd vdd vss phase_buffer
cph7 ph7 vss 20f
csense7 sense7 vss 2f
xbuf8 tap8 ph8 sense8 vss vdd vss phase_buffer
cph8 ph8 vss 20f
csense8 sense8 vss 2f
xbuf9 tap9 ph9 sense9 vdd vdd vss phase_buffer
cph9 ph9 vss 20f
csense9 sense9 vss 2f
xbuf10 tap10 ph10 sense10 vss vdd vss phase_buffer
cph10 ph10 vss 20f
csense10 sense10 vss 2f
xbuf11 tap11 ph11 sense11 vdd vdd vss phase_buffer
cph11 ph11 vss 20f
csense11 sense11 vss 2f
xbuf12 tap12 ph12 sense12 vss vdd vss phase_buffer
cph12 ph12 vss 20f
csense12 sense12 vss 2f
xbuf13 tap13 ph13 sense13 vdd vdd vss phase_buffer
cph13 ph13 vss 20f
csense13 sense13 vss 2f
xbuf14 tap14 ph14 sense14 vss vdd vss phase_buffer
cph14 ph14 vss 20f
csense14 sense14 vss 2f
xbuf15 tap15 ph15 sense15 vdd vdd vss phase_buffer
cph15 ph15 vss 20f
csense15 sense15 vss 2f
xbuf16 tap16 ph16 sense16 vss vdd vss phase_buffer
cph16 ph16 vss 20f
csense16 sense16 vss 2f
xbuf17 tap17 ph17 sense17 vdd vdd vss phase_buffer
cph17 ph17 vss 20f
csense17 sense17 vss 2f

.tran 20p 40n

.control
set num_threads=1
option method=trap
save in tap16 half vdd vicp#branch
op
let full = v(vdd)
set full = "$&full"

* sweep vctrl at trim 0, then trim 7 at both ends
foreach c 30 40 50 60 70 80 90 100 110 120 130 140 150 1040 1140
  if $c > 1000
    let vc = ($c - 1000) / 100
    alter vt0 $full
    alter vt1 $full
    alter vt2 $full
    set tag = "t7_$&vc"
  else
    let vc = $c / 100
  end

  * name the point
  if $c < 100
    set tag = "0p$c"
  end
  if ($c >= 100) & ($c < 1000)
    let c2 = $c - 100
    if c2 < 10
      set tag = "1p0$&c2"
    else
      set tag = "1p$&c2"
    end
  end
  if $c = 1040
    set tag = "trim7_0p40"
  end
  if $c = 1140
    set tag = "trim7_1p40"
  end

  * run and measure the second pair of edges
  echo "line_curve: vctrl $&vc, point $tag"
  alter vctrl $&vc
  run
  let h = v(half)[0]
  let in_r = -1
  let in_f = -1
  let t16_r = -1
  let t16_f = -1
  meas tran in_r when v(in)=$&h rise=2
  meas tran in_f when v(in)=$&h fall=2
  meas tran t16_r when v(tap16)=$&h rise=2
  meas tran t16_f when v(tap16)=$&h fall=2
  if (in_r < 0) | (in_f < 0) | (t16_r < 0) | (t16_f < 0)
    echo "line_curve: no edge at point $tag"
    quit 1
  end
  let d = ((t16_r - in_r) + (t16_f - in_f)) / 2 * 1e9
  let icp = -mean(i(vicp)) * 1e6
  echo "delay_$tag = $&d"
  echo "icp_$tag = $&icp"
  if $c = 40
    set d040 = "$&d"
  end
  if $c = 140
    set d140 = "$&d"
  end
  if $c = 1040
    let ratio = d / $d040
    echo "trim_ratio_0p40 = $&ratio"
  end
  if $c = 1140
    let ratio = d / $d140
    echo "trim_ratio_1p40 = $&ratio"
  end
  destroy all
end
.endc
.end
