* Coarse DAC

.subckt coarse_dac code3 code2 code1 code0 on drive charge vctrl vlf nbias pbias vdd vss

* String
* The levels step the typical line delay by equal ratios of about 1.11, from 0.55 V to 1.33 V. They track vdd,
* so level 15 is 1.40 V at 1.89 V supply.
* Each code step returns the charge of vctrl to the string, and the string must settle again within a
* nanosecond. The string is therefore about 2 kohm (0.9 mA at 1.8 V), with wide steps whose contact heads
* stay small. It draws current only while on is set, which is never the case in fine lock.
XMFOOT foot on vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ about 12 ohm on, small beside the bottom resistor
XRBOT level00 foot vss sky130_fd_pr__res_high_po W=20 L=35.38  $ sets level 0
XRS01 level01 level00 vss sky130_fd_pr__res_high_po W=40 L=1.65  $ step 1
XRS02 level02 level01 vss sky130_fd_pr__res_high_po W=40 L=1.65  $ step 2
XRS03 level03 level02 vss sky130_fd_pr__res_high_po W=40 L=2.12  $ step 3
XRS04 level04 level03 vss sky130_fd_pr__res_high_po W=40 L=2.32  $ step 4
XRS05 level05 level04 vss sky130_fd_pr__res_high_po W=40 L=2.33  $ step 5
XRS06 level06 level05 vss sky130_fd_pr__res_high_po W=40 L=2.32  $ step 6
XRS07 level07 level06 vss sky130_fd_pr__res_high_po W=40 L=3.72  $ step 7
XRS08 level08 level07 vss sky130_fd_pr__res_high_po W=40 L=3.84  $ step 8
XRS09 level09 level08 vss sky130_fd_pr__res_high_po W=40 L=4.36  $ step 9
XRS10 level10 level09 vss sky130_fd_pr__res_high_po W=40 L=5.82  $ step 10
XRS11 level11 level10 vss sky130_fd_pr__res_high_po W=40 L=6.63  $ step 11
XRS12 level12 level11 vss sky130_fd_pr__res_high_po W=40 L=8.20  $ step 12
XRS13 level13 level12 vss sky130_fd_pr__res_high_po W=40 L=10.64  $ step 13
XRS14 level14 level13 vss sky130_fd_pr__res_high_po W=40 L=13.37  $ step 14
XRS15 level15 level14 vss sky130_fd_pr__res_high_po W=40 L=18.16  $ step 15
XRTOP vdd level15 vss sky130_fd_pr__res_high_po W=20 L=30.83  $ sets level 15; about 0.5 kohm at mid-string

* Code decode
* The select lines use 4x cells, because each drives the gates of four transmission gates and sets how soon
* vctrl starts to move after a code change (about 1 ns with 1x cells at ss_hot).
XICODE0 code0 vss vss vdd vdd code0_n sky130_fd_sc_hd__inv_2
XICODE1 code1 vss vss vdd vdd code1_n sky130_fd_sc_hd__inv_2
XICODE2 code2 vss vss vdd vdd code2_n sky130_fd_sc_hd__inv_2
XICODE3 code3 vss vss vdd vdd code3_n sky130_fd_sc_hd__inv_2
XIDRIVE drive vss vss vdd vdd drive_n sky130_fd_sc_hd__inv_1
XNLOW0 code1 code0 vss vss vdd vdd sel_low0 sky130_fd_sc_hd__nor2_4
XILOW0 sel_low0 vss vss vdd vdd sel_low0_n sky130_fd_sc_hd__inv_4
XNLOW1 code1 code0_n vss vss vdd vdd sel_low1 sky130_fd_sc_hd__nor2_4
XILOW1 sel_low1 vss vss vdd vdd sel_low1_n sky130_fd_sc_hd__inv_4
XNLOW2 code1_n code0 vss vss vdd vdd sel_low2 sky130_fd_sc_hd__nor2_4
XILOW2 sel_low2 vss vss vdd vdd sel_low2_n sky130_fd_sc_hd__inv_4
XNLOW3 code1_n code0_n vss vss vdd vdd sel_low3 sky130_fd_sc_hd__nor2_4
XILOW3 sel_low3 vss vss vdd vdd sel_low3_n sky130_fd_sc_hd__inv_4
XNHIGH0 code3 code2 vss vss vdd vdd sel_high0 sky130_fd_sc_hd__nor2_1
XIHIGH0 sel_high0 vss vss vdd vdd sel_high0_n sky130_fd_sc_hd__inv_1
XNDRV0 code3 code2 drive_n vss vss vdd vdd drv_high0 sky130_fd_sc_hd__nor3_4
XIDRV0 drv_high0 vss vss vdd vdd drv_high0_n sky130_fd_sc_hd__inv_4
XNHIGH1 code3 code2_n vss vss vdd vdd sel_high1 sky130_fd_sc_hd__nor2_1
XIHIGH1 sel_high1 vss vss vdd vdd sel_high1_n sky130_fd_sc_hd__inv_1
XNDRV1 code3 code2_n drive_n vss vss vdd vdd drv_high1 sky130_fd_sc_hd__nor3_4
XIDRV1 drv_high1 vss vss vdd vdd drv_high1_n sky130_fd_sc_hd__inv_4
XNHIGH2 code3_n code2 vss vss vdd vdd sel_high2 sky130_fd_sc_hd__nor2_1
XIHIGH2 sel_high2 vss vss vdd vdd sel_high2_n sky130_fd_sc_hd__inv_1
XNDRV2 code3_n code2 drive_n vss vss vdd vdd drv_high2 sky130_fd_sc_hd__nor3_4
XIDRV2 drv_high2 vss vss vdd vdd drv_high2_n sky130_fd_sc_hd__inv_4
XNHIGH3 code3_n code2_n vss vss vdd vdd sel_high3 sky130_fd_sc_hd__nor2_1
XIHIGH3 sel_high3 vss vss vdd vdd sel_high3_n sky130_fd_sc_hd__inv_1
XNDRV3 code3_n code2_n drive_n vss vss vdd vdd drv_high3 sky130_fd_sc_hd__nor3_4
XIDRV3 drv_high3 vss vss vdd vdd drv_high3_n sky130_fd_sc_hd__inv_4

* Mux, first rank
XMMN00 level00 sel_low0 group0 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP00 level00 sel_low0_n group0 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN01 level01 sel_low1 group0 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP01 level01 sel_low1_n group0 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN02 level02 sel_low2 group0 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP02 level02 sel_low2_n group0 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN03 level03 sel_low3 group0 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP03 level03 sel_low3_n group0 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN04 level04 sel_low0 group1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP04 level04 sel_low0_n group1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN05 level05 sel_low1 group1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP05 level05 sel_low1_n group1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN06 level06 sel_low2 group1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP06 level06 sel_low2_n group1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN07 level07 sel_low3 group1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP07 level07 sel_low3_n group1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN08 level08 sel_low0 group2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP08 level08 sel_low0_n group2 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN09 level09 sel_low1 group2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP09 level09 sel_low1_n group2 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN10 level10 sel_low2 group2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP10 level10 sel_low2_n group2 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN11 level11 sel_low3 group2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP11 level11 sel_low3_n group2 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN12 level12 sel_low0 group3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP12 level12 sel_low0_n group3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN13 level13 sel_low1 group3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP13 level13 sel_low1_n group3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN14 level14 sel_low2 group3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP14 level14 sel_low2_n group3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss
XMMN15 level15 sel_low3 group3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, conducts up to mid-string
XMMP15 level15 sel_low3_n group3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, under 1.4 kohm with its nfet at ss

* Second rank onto vctrl
* The second rank doubles as the switch onto vctrl, so the line sees two switches in series.
* In fine lock the string floats at vdd, so each pfet sits at zero gate drive with vdd on its source. Its
* leakage flows straight into vctrl, which the pump must cancel every cycle. The pfets are therefore standard
* vt at 0.35 um, which leak 0.1 nA at ss_hot against 0.43 uA for lvt, and vctrl still settles in 2.3 ns.
XMDN0 group0 drv_high0 vctrl vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ with the string and first rank, under 4 kohm
XMDP0 group0 drv_high0_n vctrl vdd sky130_fd_pr__pfet_01v8 W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ standard vt, since an lvt device leaks 0.1 uA into vctrl at ss_hot
XMDN1 group1 drv_high1 vctrl vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ with the string and first rank, under 4 kohm
XMDP1 group1 drv_high1_n vctrl vdd sky130_fd_pr__pfet_01v8 W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ standard vt, since an lvt device leaks 0.1 uA into vctrl at ss_hot
XMDN2 group2 drv_high2 vctrl vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ with the string and first rank, under 4 kohm
XMDP2 group2 drv_high2_n vctrl vdd sky130_fd_pr__pfet_01v8 W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ standard vt, since an lvt device leaks 0.1 uA into vctrl at ss_hot
XMDN3 group3 drv_high3 vctrl vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ with the string and first rank, under 4 kohm
XMDP3 group3 drv_high3_n vctrl vdd sky130_fd_pr__pfet_01v8 W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ standard vt, since an lvt device leaks 0.1 uA into vctrl at ss_hot

* Second rank to the buffers
XMGN0 group0 sel_high0 selected vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ gate load only
XMGP0 group0 sel_high0_n selected vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ gate load only
XMGN1 group1 sel_high1 selected vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ gate load only
XMGP1 group1 sel_high1_n selected vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ gate load only
XMGN2 group2 sel_high2 selected vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ gate load only
XMGP2 group2 sel_high2_n selected vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ gate load only
XMGN3 group3 sel_high3 selected vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ gate load only
XMGP3 group3 sel_high3_n selected vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ gate load only

* Buffer select
XNENH charge code3 vss vss vdd vdd en_high_n sky130_fd_sc_hd__nand2_1
XIENH en_high_n vss vss vdd vdd en_high sky130_fd_sc_hd__inv_1
XNENL charge code3_n vss vss vdd vdd en_low_n sky130_fd_sc_hd__nand2_1
XIENL en_low_n vss vss vdd vdd en_low sky130_fd_sc_hd__inv_1

* Delayed output switches
* Each output switch closes about 10 ns after its buffer starts, once the buffer has settled on its own
* output node. The switch opens at once.
XRDHIGH en_high en_high_slow vss sky130_fd_pr__res_high_po_0p35 L=160  $ about 150 kohm
XCDHIGH en_high_slow vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7  $ about 0.1 pF, 10 ns with the resistor
XNCLHIGH en_high en_high_slow vss vss vdd vdd close_high_n sky130_fd_sc_hd__nand2_1
XICLHIGH close_high_n vss vss vdd vdd close_high sky130_fd_sc_hd__inv_1
XRDLOW en_low en_low_slow vss sky130_fd_pr__res_high_po_0p35 L=160  $ about 150 kohm
XCDLOW en_low_slow vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7  $ about 0.1 pF, 10 ns with the resistor
XNCLLOW en_low en_low_slow vss vss vdd vdd close_low_n sky130_fd_sc_hd__nand2_1
XICLLOW close_low_n vss vss vdd vdd close_low sky130_fd_sc_hd__inv_1

* Buffer for codes 8 to 15, nfet input
* The nfet pair needs about 0.7 V of common mode and the pfet pair works up to about 0.8 V, so codes 0 to 7
* use the pfet-input copy below. Level 7 must stay under 0.75 V and level 8 over 0.75 V at the typical corner.
XMHT1 high_tail nbias high_tsw vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 units of nbias, 40 uA tail
XMHT2 high_tsw en_high vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail switch, 10 mV drop
XMHI1 high_mirror high_out high_tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt for headroom at 0.7 V input
XMHI2 high_stage1 selected high_tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches MHI1
XMHL1 high_mirror high_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt load keeps the pair saturated at 1.4 V input
XMHL2 high_stage1 high_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches MHL1
XMHOP high_out high_stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 4x the load for 80 uA at no systematic offset
XMHON high_out nbias high_ssw vss sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 8 units of nbias, 80 uA sink
XMHOS high_ssw en_high vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ sink switch
XCHC high_stage1 high_zero sky130_fd_pr__cap_mim_m3_1 W=14 L=14  $ Miller, about 0.4 pF
XRHZ high_zero high_out vss sky130_fd_pr__res_high_po_0p69 L=2  $ about 1.4 kohm, moves the zero to the left half plane
XMHSN high_out close_high vlf vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output switch, opens the loop to vlf when idle
XMHSP high_out close_high_n vlf vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ output switch, opens the loop to vlf when idle

* Buffer for codes 0 to 7, pfet input
XMLT1 low_tail pbias low_tsw vdd sky130_fd_pr__pfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 8 units of pbias, 80 uA tail for a fast start
XMLT2 low_tsw en_low_n vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail switch
XMLI1 low_mirror low_out low_tail low_tail sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt with its well at the source for headroom at 0.8 V input
XMLI2 low_stage1 selected low_tail low_tail sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches MLI1
XMLL1 low_mirror low_mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load
XMLL2 low_stage1 low_mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load
XMLON low_out low_stage1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2x the load for 80 uA at no systematic offset
XMLOP low_out pbias low_ssw vdd sky130_fd_pr__pfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 8 units of pbias, 80 uA source
XMLOS low_ssw en_low_n vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ source switch
XCLC low_stage1 low_zero sky130_fd_pr__cap_mim_m3_1 W=14 L=14  $ Miller, about 0.4 pF
XRLZ low_zero low_out vss sky130_fd_pr__res_high_po_0p69 L=2  $ about 1.4 kohm, moves the zero to the left half plane
XMLSN low_out close_low vlf vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output switch
XMLSP low_out close_low_n vlf vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ output switch

* Wire estimates
CWSEL selected vss 5f  $ wire, mux output to both buffers
CWG0 group0 vss 2f  $ wire
CWG1 group1 vss 2f  $ wire
CWG2 group2 vss 2f  $ wire
CWG3 group3 vss 2f  $ wire
CWHO high_out vss 2f  $ wire
CWLO low_out vss 2f  $ wire

.ends coarse_dac
