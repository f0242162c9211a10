Coarse DAC levels, settling and charge

* Supply and bias
VDD vdd 0 {vdd}
IN vdd nbias 10u
XBN nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IP pbias 0 10u
XBP pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Digital inputs through kit buffers
VC0 code0_src 0 pwl(0n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 240n {vdd} 240.1n 0 280n 0 280.1n {vdd} 320n {vdd} 320.1n 0)
XBC0 code0_src 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
VC1 code1_src 0 pwl(0n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 240n {vdd} 240.1n 0 280n 0 280.1n {vdd} 320n {vdd} 320.1n 0)
XBC1 code1_src 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
VC2 code2_src 0 pwl(0n {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 240n {vdd} 240.1n 0 280n 0 280.1n {vdd} 320n {vdd} 320.1n 0)
XBC2 code2_src 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
VC3 code3_src 0 pwl(0n {vdd} 80n {vdd} 80.1n 0 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0 180n 0 180.1n {vdd} 280n {vdd} 280.1n 0)
XBC3 code3_src 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
VON on_src 0 {vdd}
XBON on_src 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
VDR drive_src 0 pwl(0n {vdd} 180n {vdd} 180.1n 0)
XBDR drive_src 0 0 vdd vdd drive sky130_fd_sc_hd__buf_2
VCH charge_src 0 pwl(0n 0 182n 0 182.1n {vdd})
XBCH charge_src 0 0 vdd vdd charge sky130_fd_sc_hd__buf_2

* Block and loads
XDUT code3 code2 code1 code0 on drive charge vctrl vlf nbias pbias vdd 0 coarse_dac
CVCTRL vctrl 0 150f
XCVLF vlf 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
.ic v(vlf)=0.4

.control
set num_threads=1
option method=trap
tran 10p 360n 0 20p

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
  let above = final + 5m
  let below = final - 5m
  let settle = 0
  meas tran cross_above when v(vctrl)=$&above cross=last from=$&tstart to=$&tstop
  if cross_above > tstart
    let settle = cross_above - tstart
  end
  meas tran cross_below when v(vctrl)=$&below cross=last from=$&tstart to=$&tstop
  if cross_below > tstart
    if cross_below - tstart > settle
      let settle = cross_below - tstart
    end
  end
  let cross_above = 0
  let cross_below = 0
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
meas tran vlf_final find v(vlf) at=239.9n
let target = vlf_final - 5m
meas tran charge_done when v(vlf)=$&target cross=last from=182n to=239.9n
let dac_charge_ns = (charge_done - 182n) * 1e9
echo "dac_charge_ns = $&dac_charge_ns"

* Buffer offset at codes 15, 8, 7 and 0
let offset = 0
foreach tread 239.9n 279.9n 319.9n 359.9n
  meas tran vout find v(vlf) at=$tread
  meas tran vin find v(xdut.selected) at=$tread
  let error = abs(vout - vin)
  echo "offset at $tread: $&error"
  if error > offset
    let offset = error
  end
end
let dac_offset_mv = offset * 1e3
echo "dac_offset_mv = $&dac_offset_mv"

* String current
meas tran istring avg i(VDD) from=100n to=110n
.endc

.end
