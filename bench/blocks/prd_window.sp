Range detector window against the line delay

* Line delay over the reference period
.param period=2.5n
.param ratio=1.0
.param stage={ratio*period/16}
.param edge=40p

* Supply
VDD vdd 0 {vdd}

* Logic clock
VCLKQ clk_q_src 0 pulse(0 {vdd} {period+0.3n} {edge} {edge} {2*period-edge} {4*period})
RCLKQ clk_q_src clk_q 1k
VCLR clear_src 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd} {4*period+0.5n} {vdd} {4*period+0.5n+edge} 0)
XBCLR clear_src 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2

* Sense inputs
* Tap 0 rises with the reference and tap k carries k inversions of tap 0. Sense k inverts tap k, so even
* senses fall and odd senses rise with the reference's rising edge, each delayed by k stages.
VS0 s0 0 pulse({vdd} 0 {period} {edge} {edge} {period/2-edge} {period})
VS1 s1 0 pulse(0 {vdd} {period+1*stage} {edge} {edge} {period/2-edge} {period})
VS2 s2 0 pulse({vdd} 0 {period+2*stage} {edge} {edge} {period/2-edge} {period})
VS3 s3 0 pulse(0 {vdd} {period+3*stage} {edge} {edge} {period/2-edge} {period})
VS4 s4 0 pulse({vdd} 0 {period+4*stage} {edge} {edge} {period/2-edge} {period})
VS5 s5 0 pulse(0 {vdd} {period+5*stage} {edge} {edge} {period/2-edge} {period})
VS6 s6 0 pulse({vdd} 0 {period+6*stage} {edge} {edge} {period/2-edge} {period})
VS7 s7 0 pulse(0 {vdd} {period+7*stage} {edge} {edge} {period/2-edge} {period})
VS8 s8 0 pulse({vdd} 0 {period+8*stage} {edge} {edge} {period/2-edge} {period})
VS9 s9 0 pulse(0 {vdd} {period+9*stage} {edge} {edge} {period/2-edge} {period})
VS10 s10 0 pulse({vdd} 0 {period+10*stage} {edge} {edge} {period/2-edge} {period})
VS11 s11 0 pulse(0 {vdd} {period+11*stage} {edge} {edge} {period/2-edge} {period})
VS12 s12 0 pulse({vdd} 0 {period+12*stage} {edge} {edge} {period/2-edge} {period})
VS13 s13 0 pulse(0 {vdd} {period+13*stage} {edge} {edge} {period/2-edge} {period})
VS14 s14 0 pulse({vdd} 0 {period+14*stage} {edge} {edge} {period/2-edge} {period})
VS15 s15 0 pulse(0 {vdd} {period+15*stage} {edge} {edge} {period/2-edge} {period})
VS16 s16 0 pulse({vdd} 0 {period+16*stage} {edge} {edge} {period/2-edge} {period})
VS17 s17 0 pulse(0 {vdd} {period+17*stage} {edge} {edge} {period/2-edge} {period})
R0 s0 sense0 2k
R1 s1 sense1 2k
R2 s2 sense2 2k
R3 s3 sense3 2k
R4 s4 sense4 2k
R5 s5 sense5 2k
R6 s6 sense6 2k
R7 s7 sense7 2k
R8 s8 sense8 2k
R9 s9 sense9 2k
R10 s10 sense10 2k
R11 s11 sense11 2k
R12 s12 sense12 2k
R13 s13 sense13 2k
R14 s14 sense14 2k
R15 s15 sense15 2k
R16 s16 sense16 2k
R17 s17 sense17 2k

* Block
XDUT sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 sense8 sense9 sense10 sense11 sense12 sense13
+ sense14 sense15 sense16 sense17 clear clk_q under over near valid vdd 0 range_detector

.control
set num_threads=1
option method=trap
let misclassified = 0
let valid_ok = 1
let near_low = 0
let near_high = 0

* Window sweep
foreach ratio 0.45 0.55 0.6 0.9 0.95 1.0 1.05 1.1 1.3 1.4 1.6 2.5 3.5
  alterparam ratio = $ratio
  reset
  tran 10p 64n 0 20p
  meas tran vdd_level find v(vdd) at=1n
  meas tran valid_clear find v(valid) at=3.3n
  meas tran under_end find v(under) at=63n
  meas tran over_end find v(over) at=63n
  meas tran near_end find v(near) at=63n
  meas tran valid_end find v(valid) at=63n
  let half = vdd_level / 2
  let is_under = under_end gt half
  let is_over = over_end gt half
  let is_near = near_end gt half
  let r = $ratio
  let expect_under = r lt 0.571
  let expect_over = r gt 1.333
  let care = (abs(r - 0.5714) gt 0.02) * (abs(r - 1.3333) gt 0.02)
  let wrong = care * ((is_under ne expect_under) + (is_over ne expect_over) gt 0)
  let misclassified = misclassified + wrong
  if valid_clear gt half
    let valid_ok = 0
  end
  if valid_end lt half
    let valid_ok = 0
  end
  echo "ratio $ratio under $&is_under over $&is_over near $&is_near valid $&valid_end wrong $&wrong"
end

* Band of near
foreach ratio 0.93 0.94 0.95 1.05 1.06 1.07
  alterparam ratio = $ratio
  reset
  tran 10p 64n 0 20p
  meas tran vdd_level find v(vdd) at=1n
  meas tran near_end find v(near) at=63n
  let r = $ratio
  let is_near = near_end gt (vdd_level / 2)
  echo "near sweep ratio $ratio near $&is_near"
  if is_near
    if near_low eq 0
      let near_low = r
    end
    let near_high = r
  end
end

echo "prd_misclassified = $&misclassified"
echo "near_low = $&near_low"
echo "near_high = $&near_high"
echo "valid_ok = $&valid_ok"
.endc

.end
