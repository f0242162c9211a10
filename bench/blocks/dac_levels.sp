Coarse DAC levels, settling and charge

* Supply and bias
VDD vdd 0 {vdd}
VBENCH vddb 0 {vdd}
VDAC vdac 0 {vdd}
XBIAS nbias pbias ibias_line vdd 0 bias_reference

* Digital inputs through kit buffers
VC0 code0_src 0 pwl(0n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 240n {vdd} 240.1n 0 270n 0 270.1n {vdd} 300n {vdd} 300.1n 0 330n 0 330.1n {vdd} 360n {vdd} 360.1n 0 390n 0 390.1n {vdd} 420n {vdd} 420.1n 0 450n 0 450.1n {vdd} 480n {vdd} 480.1n 0 510n 0 510.1n {vdd} 540n {vdd} 540.1n 0 570n 0 570.1n {vdd} 600n {vdd} 600.1n 0 630n 0 630.1n {vdd} 660n {vdd} 660.1n 0)
XBC0 code0_src 0 0 vddb vddb code0 sky130_fd_sc_hd__buf_2
VC1 code1_src 0 pwl(0n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 270n {vdd} 270.1n 0 330n 0 330.1n {vdd} 390n {vdd} 390.1n 0 450n 0 450.1n {vdd} 510n {vdd} 510.1n 0 570n 0 570.1n {vdd} 630n {vdd} 630.1n 0)
XBC1 code1_src 0 0 vddb vddb code1 sky130_fd_sc_hd__buf_2
VC2 code2_src 0 pwl(0n {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 330n {vdd} 330.1n 0 450n 0 450.1n {vdd} 570n {vdd} 570.1n 0)
XBC2 code2_src 0 0 vddb vddb code2 sky130_fd_sc_hd__buf_2
VC3 code3_src 0 pwl(0n {vdd} 80n {vdd} 80.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 450n {vdd} 450.1n 0)
XBC3 code3_src 0 0 vddb vddb code3 sky130_fd_sc_hd__buf_2
VON on_src 0 {vdd}
XBON on_src 0 0 vddb vddb on sky130_fd_sc_hd__buf_2
VDR drive_src 0 pwl(0n {vdd} 180n {vdd} 180.1n 0)
XBDR drive_src 0 0 vddb vddb drive sky130_fd_sc_hd__buf_2
VCH charge_src 0 pwl(0n 0 182n 0 182.1n {vdd} 239n {vdd} 239.1n 0 242n 0 242.1n {vdd} 269n {vdd} 269.1n 0 272n 0 272.1n {vdd} 299n {vdd} 299.1n 0 302n 0 302.1n {vdd} 329n {vdd} 329.1n 0 332n 0 332.1n {vdd} 359n {vdd} 359.1n 0 362n 0 362.1n {vdd} 389n {vdd} 389.1n 0 392n 0 392.1n {vdd} 419n {vdd} 419.1n 0 422n 0 422.1n {vdd} 449n {vdd} 449.1n 0 452n 0 452.1n {vdd} 479n {vdd} 479.1n 0 482n 0 482.1n {vdd} 509n {vdd} 509.1n 0 512n 0 512.1n {vdd} 539n {vdd} 539.1n 0 542n 0 542.1n {vdd} 569n {vdd} 569.1n 0 572n 0 572.1n {vdd} 599n {vdd} 599.1n 0 602n 0 602.1n {vdd} 629n {vdd} 629.1n 0 632n 0 632.1n {vdd} 659n {vdd} 659.1n 0 662n 0 662.1n {vdd})
XBCH charge_src 0 0 vddb vddb charge sky130_fd_sc_hd__buf_2

* Block and its next stages
* vctrl carries the line's control input, the open S_lf and the top wire, and vlf the loop capacitor.
* The block has its own supply, so that its current in the search can be read.
XDUT code3 code2 code1 code0 on drive charge vctrl vlf nbias pbias vdac 0 coarse_dac
XLINE 0 vctrl ibias_line 0 0 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 icp_ref vdd 0 delay_line
XICP icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFILTER vlf vctrl 0 vdd 0 loop_filter
CWVCTRL vctrl 0 10f
.ic v(vlf)=0.4

.control
set num_threads=1
option method=trap
tran 10p 690n 0 20p

* Levels at the end of each search slot
let fails = 0
let index = 0
while index < 16
  let code = 15 - index
  let tread = (index + 1) * 10n - 0.1n
  meas tran level find v(vctrl) at=$&tread
  if code < 10
    echo "dac_level_0$&code = $&level"
  else
    echo "dac_level_$&code = $&level"
  end
  let index = index + 1
end

* Settling of each step to within 5 mV
let settle_step = 0
let settle_full = 0
let index = 1
while index < 18
  let tstart = index * 10n
  let tstop = (index + 1) * 10n - 0.1n
  meas tran final find v(vctrl) at=$&tstop
  let outside = (abs(v(vctrl) - final) gt 5m) * (time gt tstart) * (time lt tstop)
  let settle = vecmax(outside * (time - tstart))
  if index < 16
    if settle > settle_step
      let settle_step = settle
    end
  else
    if settle > settle_full
      let settle_full = settle
    end
  end
  let index = index + 1
end
let dac_settle_ns = settle_step * 1e9
let dac_settle_full_ns = settle_full * 1e9
echo "dac_settle_ns = $&dac_settle_ns"
echo "dac_settle_full_ns = $&dac_settle_full_ns"

* Charge of vlf from 0.4 V to level 15
meas tran vlf_final find v(vlf) at=238.9n
let outside = (abs(v(vlf) - vlf_final) gt 5m) * (time gt 182n) * (time lt 238.9n)
let dac_charge_ns = vecmax(outside * (time - 182n)) * 1e9
echo "dac_charge_ns = $&dac_charge_ns"

* Buffer offset at every code
let offset = 0
let index = 0
while index < 16
  let tread = 238.9n + index * 30n
  meas tran vout find v(vlf) at=$&tread
  meas tran vin find v(xdut.selected) at=$&tread
  let error = vout - vin
  let code = 15 - index
  echo "offset at code $&code: $&error"
  if abs(error) > offset
    let offset = abs(error)
  end
  let index = index + 1
end
let dac_offset_mv = offset * 1e3
echo "dac_offset_mv = $&dac_offset_mv"

* String current
meas tran istring avg i(VDAC) from=100n to=110n
let dac_search_ua = -istring * 1e6
echo "dac_search_ua = $&dac_search_ua"
.endc

.end
