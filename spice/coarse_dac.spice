* Coarse DAC: graded string, mux and buffers

.subckt coarse_dac code3 code2 code1 code0 on drive charge vctrl vlf nbias pbias vdd vss

* String
XMFOOT foot on vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 40 ohm on, small beside the bottom resistor
XRBOT level00 foot vss sky130_fd_pr__res_high_po_5p73 L=24.11  $ sets level 0
XRS01 level01 level00 vss sky130_fd_pr__res_high_po_5p73 L=4.76  $ step 1
XRS02 level02 level01 vss sky130_fd_pr__res_high_po_5p73 L=4.31  $ step 2
XRS03 level03 level02 vss sky130_fd_pr__res_high_po_5p73 L=3.90  $ step 3
XRS04 level04 level03 vss sky130_fd_pr__res_high_po_5p73 L=3.51  $ step 4
XRS05 level05 level04 vss sky130_fd_pr__res_high_po_5p73 L=3.16  $ step 5
XRS06 level06 level05 vss sky130_fd_pr__res_high_po_5p73 L=2.83  $ step 6
XRS07 level07 level06 vss sky130_fd_pr__res_high_po_5p73 L=2.52  $ step 7
XRS08 level08 level07 vss sky130_fd_pr__res_high_po_5p73 L=2.24  $ step 8
XRS09 level09 level08 vss sky130_fd_pr__res_high_po_5p73 L=1.98  $ step 9
XRS10 level10 level09 vss sky130_fd_pr__res_high_po_5p73 L=1.74  $ step 10
XRS11 level11 level10 vss sky130_fd_pr__res_high_po_5p73 L=1.51  $ step 11
XRS12 level12 level11 vss sky130_fd_pr__res_high_po_5p73 L=1.31  $ step 12
XRS13 level13 level12 vss sky130_fd_pr__res_high_po_5p73 L=1.12  $ step 13
XRS14 level14 level13 vss sky130_fd_pr__res_high_po_5p73 L=0.94  $ step 14
XRS15 level15 level14 vss sky130_fd_pr__res_high_po_5p73 L=0.77  $ step 15
XRTOP vdd level15 vss sky130_fd_pr__res_high_po_5p73 L=22.22  $ sets level 15; string about 6 kohm

* Code decode
XICODE0 code0 vss vss vdd vdd code0_n sky130_fd_sc_hd__inv_1
XICODE1 code1 vss vss vdd vdd code1_n sky130_fd_sc_hd__inv_1
XICODE2 code2 vss vss vdd vdd code2_n sky130_fd_sc_hd__inv_1
XICODE3 code3 vss vss vdd vdd code3_n sky130_fd_sc_hd__inv_1
XNSEL_low0 code1 code0 vss vss vdd vdd sel_low0 sky130_fd_sc_hd__nor2_1
XISEL_low0 sel_low0 vss vss vdd vdd sel_low0_n sky130_fd_sc_hd__inv_1
XNSEL_low1 code1 code0_n vss vss vdd vdd sel_low1 sky130_fd_sc_hd__nor2_1
XISEL_low1 sel_low1 vss vss vdd vdd sel_low1_n sky130_fd_sc_hd__inv_1
XNSEL_low2 code1_n code0 vss vss vdd vdd sel_low2 sky130_fd_sc_hd__nor2_1
XISEL_low2 sel_low2 vss vss vdd vdd sel_low2_n sky130_fd_sc_hd__inv_1
XNSEL_low3 code1_n code0_n vss vss vdd vdd sel_low3 sky130_fd_sc_hd__nor2_1
XISEL_low3 sel_low3 vss vss vdd vdd sel_low3_n sky130_fd_sc_hd__inv_1
XNSEL_high0 code3 code2 vss vss vdd vdd sel_high0 sky130_fd_sc_hd__nor2_1
XISEL_high0 sel_high0 vss vss vdd vdd sel_high0_n sky130_fd_sc_hd__inv_1
XNSEL_high1 code3 code2_n vss vss vdd vdd sel_high1 sky130_fd_sc_hd__nor2_1
XISEL_high1 sel_high1 vss vss vdd vdd sel_high1_n sky130_fd_sc_hd__inv_1
XNSEL_high2 code3_n code2 vss vss vdd vdd sel_high2 sky130_fd_sc_hd__nor2_1
XISEL_high2 sel_high2 vss vss vdd vdd sel_high2_n sky130_fd_sc_hd__inv_1
XNSEL_high3 code3_n code2_n vss vss vdd vdd sel_high3 sky130_fd_sc_hd__nor2_1
XISEL_high3 sel_high3 vss vss vdd vdd sel_high3_n sky130_fd_sc_hd__inv_1

* Mux, first rank
XMMN00 level00 sel_low0 group0 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP00 level00 sel_low0_n group0 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN01 level01 sel_low1 group0 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP01 level01 sel_low1_n group0 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN02 level02 sel_low2 group0 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP02 level02 sel_low2_n group0 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN03 level03 sel_low3 group0 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP03 level03 sel_low3_n group0 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN04 level04 sel_low0 group1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP04 level04 sel_low0_n group1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN05 level05 sel_low1 group1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP05 level05 sel_low1_n group1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN06 level06 sel_low2 group1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP06 level06 sel_low2_n group1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN07 level07 sel_low3 group1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP07 level07 sel_low3_n group1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN08 level08 sel_low0 group2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP08 level08 sel_low0_n group2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN09 level09 sel_low1 group2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP09 level09 sel_low1_n group2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN10 level10 sel_low2 group2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP10 level10 sel_low2_n group2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN11 level11 sel_low3 group2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP11 level11 sel_low3_n group2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN12 level12 sel_low0 group3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP12 level12 sel_low0_n group3 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN13 level13 sel_low1 group3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP13 level13 sel_low1_n group3 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN14 level14 sel_low2 group3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP14 level14 sel_low2_n group3 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels
XMMN15 level15 sel_low3 group3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the low levels
XMMP15 level15 sel_low3_n group3 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ conducts at the high levels

* Mux, second rank
XMGN0 group0 sel_high0 selected vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the first rank
XMGP0 group0 sel_high0_n selected vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the first rank
XMGN1 group1 sel_high1 selected vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the first rank
XMGP1 group1 sel_high1_n selected vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the first rank
XMGN2 group2 sel_high2 selected vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the first rank
XMGP2 group2 sel_high2_n selected vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the first rank
XMGN3 group3 sel_high3 selected vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the first rank
XMGP3 group3 sel_high3_n selected vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the first rank

* Switch onto vctrl
XIDRIVE drive vss vss vdd vdd drive_n sky130_fd_sc_hd__inv_1
XMDN selected drive vctrl vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ with the mux, under 4 kohm onto vctrl
XMDP selected drive_n vctrl vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ with the mux, under 4 kohm onto vctrl

* Buffer select
XNENH charge code3 vss vss vdd vdd en_high_n sky130_fd_sc_hd__nand2_1
XIENH en_high_n vss vss vdd vdd en_high sky130_fd_sc_hd__inv_1
XNENL charge code3_n vss vss vdd vdd en_low_n sky130_fd_sc_hd__nand2_1
XIENL en_low_n vss vss vdd vdd en_low sky130_fd_sc_hd__inv_1

* Buffer for codes 8 to 15, nfet input
* The input pair needs about 0.7 V of common mode, so the upper half of the codes uses this buffer
* and the lower half the pfet-input copy below.
XMHT1 high_tail nbias high_tsw vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 units of nbias, 40 uA tail
XMHT2 high_tsw en_high vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail switch, 10 mV drop
XMHI1 high_mirror high_out high_tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt for headroom at 0.85 V input
XMHI2 high_stage1 selected high_tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches MHI1
XMHL1 high_mirror high_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load
XMHL2 high_stage1 high_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load
XMHOP high_out high_stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4x the load for 80 uA at no systematic offset
XMHON high_out nbias high_ssw vss sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 8 units of nbias, 80 uA sink
XMHOS high_ssw en_high vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ sink switch
XMHPU high_stage1 en_high vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak so it turns on after the output switch opens
XCHC high_stage1 high_zero sky130_fd_pr__cap_mim_m3_1 W=14 L=14  $ Miller, about 0.4 pF
XRHZ high_zero high_out vss sky130_fd_pr__res_high_po_0p69 L=2  $ about 1.4 kohm, moves the zero to the left half plane
XMHSN high_out en_high vlf vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output switch, opens the loop to vlf when idle
XMHSP high_out en_high_n vlf vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ output switch, opens the loop to vlf when idle

* Buffer for codes 0 to 7, pfet input
XMLT1 low_tail pbias low_tsw vdd sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4 units of pbias, 40 uA tail
XMLT2 low_tsw en_low_n vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail switch
XMLI1 low_mirror low_out low_tail low_tail sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt with its well at the source for headroom at 1.0 V input
XMLI2 low_stage1 selected low_tail low_tail sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches MLI1
XMLL1 low_mirror low_mirror vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror load
XMLL2 low_stage1 low_mirror vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror load
XMLON low_out low_stage1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4x the load for 80 uA at no systematic offset
XMLOP low_out pbias low_ssw vdd sky130_fd_pr__pfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 8 units of pbias, 80 uA source
XMLOS low_ssw en_low_n vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ source switch
XMLPD low_stage1 en_low_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak so it turns on after the output switch opens
XCLC low_stage1 low_zero sky130_fd_pr__cap_mim_m3_1 W=14 L=14  $ Miller, about 0.4 pF
XRLZ low_zero low_out vss sky130_fd_pr__res_high_po_0p69 L=2  $ about 1.4 kohm, moves the zero to the left half plane
XMLSN low_out en_low vlf vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output switch
XMLSP low_out en_low_n vlf vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ output switch

* Wire estimates
CWSEL selected vss 5f  $ wire, mux output to both buffers
CWG0 group0 vss 2f  $ wire
CWG1 group1 vss 2f  $ wire
CWG2 group2 vss 2f  $ wire
CWG3 group3 vss 2f  $ wire
CWHO high_out vss 2f  $ wire
CWLO low_out vss 2f  $ wire

.ends coarse_dac
