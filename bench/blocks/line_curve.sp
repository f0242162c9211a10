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
* Each sense carries a detector input pair, as in the IP.
xbias nbias pbias ibias_line vdd vss bias_reference
xline in vctrl ibias_line trim2 trim1 trim0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 icp_ref vdd vss delay_line
vicp icp_ref 0 1.0
vhalf half 0 {vdd/2}
xbuf0 tap0 ph0 sense0 vss vdd vss phase_buffer
cph0 ph0 vss 20f
xsn0 vss sense0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp0 vdd sense0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1 tap1 ph1 sense1 vdd vdd vss phase_buffer
cph1 ph1 vss 20f
xsn1 vss sense1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 vdd sense1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2 tap2 ph2 sense2 vss vdd vss phase_buffer
cph2 ph2 vss 20f
xsn2 vss sense2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 vdd sense2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf3 tap3 ph3 sense3 vdd vdd vss phase_buffer
cph3 ph3 vss 20f
xsn3 vss sense3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3 vdd sense3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf4 tap4 ph4 sense4 vss vdd vss phase_buffer
cph4 ph4 vss 20f
xsn4 vss sense4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp4 vdd sense4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf5 tap5 ph5 sense5 vdd vdd vss phase_buffer
cph5 ph5 vss 20f
xsn5 vss sense5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp5 vdd sense5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf6 tap6 ph6 sense6 vss vdd vss phase_buffer
cph6 ph6 vss 20f
xsn6 vss sense6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp6 vdd sense6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf7 tap7 ph7 sense7 vdd vdd vss phase_buffer
cph7 ph7 vss 20f
xsn7 vss sense7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp7 vdd sense7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf8 tap8 ph8 sense8 vss vdd vss phase_buffer
cph8 ph8 vss 20f
xsn8 vss sense8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp8 vdd sense8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf9 tap9 ph9 sense9 vdd vdd vss phase_buffer
cph9 ph9 vss 20f
xsn9 vss sense9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp9 vdd sense9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf10 tap10 ph10 sense10 vss vdd vss phase_buffer
cph10 ph10 vss 20f
xsn10 vss sense10 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp10 vdd sense10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf11 tap11 ph11 sense11 vdd vdd vss phase_buffer
cph11 ph11 vss 20f
xsn11 vss sense11 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp11 vdd sense11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf12 tap12 ph12 sense12 vss vdd vss phase_buffer
cph12 ph12 vss 20f
xsn12 vss sense12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp12 vdd sense12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf13 tap13 ph13 sense13 vdd vdd vss phase_buffer
cph13 ph13 vss 20f
xsn13 vss sense13 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp13 vdd sense13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf14 tap14 ph14 sense14 vss vdd vss phase_buffer
cph14 ph14 vss 20f
xsn14 vss sense14 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp14 vdd sense14 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf15 tap15 ph15 sense15 vdd vdd vss phase_buffer
cph15 ph15 vss 20f
xsn15 vss sense15 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp15 vdd sense15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf16 tap16 ph16 sense16 vss vdd vss phase_buffer
cph16 ph16 vss 20f
xsn16 vss sense16 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp16 vdd sense16 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf17 tap17 ph17 sense17 vdd vdd vss phase_buffer
cph17 ph17 vss 20f
xsn17 vss sense17 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp17 vdd sense17 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 20p 40n

.control
set num_threads=1
option method=trap
save tap0 tap16 half vdd vicp#branch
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
  let t0_r = -1
  let t0_f = -1
  let t16_r = -1
  let t16_f = -1
  meas tran t0_r when v(tap0)=$&h rise=2
  meas tran t0_f when v(tap0)=$&h fall=2
  meas tran t16_r when v(tap16)=$&h rise=2
  meas tran t16_f when v(tap16)=$&h fall=2
  if (t0_r < 0) | (t0_f < 0) | (t16_r < 0) | (t16_f < 0)
    echo "line_curve: no edge at point $tag"
    quit 1
  end
  let d = ((t16_r - t0_r) + (t16_f - t0_f)) / 2 * 1e9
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
