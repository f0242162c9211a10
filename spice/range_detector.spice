* Range detector

.subckt range_detector sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 sense8 sense9 sense10 sense11 sense12 sense13 sense14 sense15 sense16 sense17 clear clk_q under over near valid vdd vss

* Sampling clock
* sense0 falls with tap 0's rising edge, so the samplers clock on the line's own launch edge and every window
* edge is a fraction of the span from tap 0 to tap 16. One inverter keeps the clock delay near a sampler's
* setup time. sense16 carries an equal inverter below, and the top netlist matches it on every other sense.
XMCKN sample_clock sense0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives eight clock pins
XMCKP sample_clock sense0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives eight clock pins, rising edge used

* Samplers
* Each samples a sense input on tap 0's rising edge. An even tap's sample reads high while the
* tap's delay is under half a period, and an odd tap's while it lies between half and one period.
XS2 sample_clock sense2 vss vss vdd vdd sample2 sky130_fd_sc_hd__dfxtp_1
XS4 sample_clock sense4 vss vss vdd vdd sample4 sky130_fd_sc_hd__dfxtp_1
XS6 sample_clock sense6 vss vss vdd vdd sample6 sky130_fd_sc_hd__dfxtp_1
XS8 sample_clock sense8 vss vss vdd vdd sample8 sky130_fd_sc_hd__dfxtp_1
XS14 sample_clock sense14 vss vss vdd vdd sample14 sky130_fd_sc_hd__dfxtp_1
XS15 sample_clock sense15 vss vss vdd vdd sample15 sky130_fd_sc_hd__dfxtp_1
XS17 sample_clock sense17 vss vss vdd vdd sample17 sky130_fd_sc_hd__dfxtp_1

* Equal load on the other sense inputs
* Each dummy has the gate sizes of a flip-flop's D input.
XMDN1 dummy1 sense1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDP1 dummy1 sense1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDN3 dummy3 sense3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDP3 dummy3 sense3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDN5 dummy5 sense5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDP5 dummy5 sense5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDN7 dummy7 sense7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDP7 dummy7 sense7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDN9 dummy9 sense9 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDP9 dummy9 sense9 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDN10 dummy10 sense10 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDP10 dummy10 sense10 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDN11 dummy11 sense11 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDP11 dummy11 sense11 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDN12 dummy12 sense12 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDP12 dummy12 sense12 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDN13 dummy13 sense13 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input
XMDP13 dummy13 sense13 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the flip-flop D input

* Fresh edge at tap 16
XMVN tap16_copy sense16 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the sampling clock inverter on sense0
XMVP tap16_copy sense16 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the sampling clock inverter on sense0
* Clear on the rising edge only
* clear stays high for a whole logic clock, and a level clear would hold valid low through the capture
* that decides the dwell. A pulse of three slow inverters (about 0.3 ns) resets valid instead. The kit's
* delay cells are not used, because their long hvt pfet has no valid model at the slow corner.
XMCD1N clear_d1 clear vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, sets the pulse width
XMCD1P clear_d1 clear vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long, sets the pulse width
XMCD2N clear_d2 clear_d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, sets the pulse width
XMCD2P clear_d2 clear_d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long, sets the pulse width
XMCD3N clear_late_n clear_d2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, sets the pulse width
XMCD3P clear_late_n clear_d2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long, sets the pulse width
CWCD1 clear_d1 vss 2f  $ wire and pulse widening
CWCD2 clear_d2 vss 2f  $ wire and pulse widening
XCLP clear clear_late_n vss vss vdd vdd clear_pulse_n sky130_fd_sc_hd__nand2_1
XVAL tap16_copy vdd clear_pulse_n vss vss vdd vdd valid_raw sky130_fd_sc_hd__dfrtp_1

* Valid from the next reference edge
* A snapshot taken before the first fresh edge has left tap 16 can show a line that is still filling,
* which reads as under. valid is taken again on the samplers' own clock, so it rises with the first
* snapshot of a full line.
XVALS sample_clock valid_raw clear_pulse_n vss vss vdd vdd valid_full sky130_fd_sc_hd__dfrtp_1

* Window logic
XNOVER sample2 sample4 sample6 vss vss vdd vdd over_raw sky130_fd_sc_hd__nand3_1
XNSLOW sample8 sample14 vss vss vdd vdd slow_n sky130_fd_sc_hd__nand2_1
XNUNDER slow_n over_raw vss vss vdd vdd under_raw sky130_fd_sc_hd__nor2_1
XINEAR sample15 vss vss vdd vdd sample15_n sky130_fd_sc_hd__inv_1
XNNEAR sample15_n sample17 vss vss vdd vdd near_raw sky130_fd_sc_hd__nor2_1

* Output register
XRUNDER clk_q under_raw vss vss vdd vdd under sky130_fd_sc_hd__dfxtp_1
XROVER clk_q over_raw vss vss vdd vdd over sky130_fd_sc_hd__dfxtp_1
XRNEAR clk_q near_raw vss vss vdd vdd near sky130_fd_sc_hd__dfxtp_1
XRVALID clk_q valid_full vss vss vdd vdd valid sky130_fd_sc_hd__dfxtp_1

* Wire estimates
CWCLR clear_pulse_n vss 1f  $ wire
CWREF sample_clock vss 3f  $ wire, clock to eight flip-flops
CWCLK clk_q vss 2f  $ wire

.ends range_detector
