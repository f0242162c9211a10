* charge_pump

.subckt charge_pump up upb dn dnb icp_ref scale1 scale0 en vlf nbias pbias vdd vss

* reference diode, scale sets the diode width
xmpr0 icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three 2/1 units, always in
xmpr1 nd0 icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, in while scale0 is low
xmps1 icp_ref scale0 nd0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 uA switch, tens of mV drop
xmpr2 nd1 icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, in while scale1 is low
xmps2 icp_ref scale1 nd1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA switch, tens of mV drop
xmnf icp_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.5 uA floor, 1/20 of the 2/1 bias device

* up source and steering pair
xmpu su icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ 13.5 units, low overdrive for 0.3 V headroom
xmpuv vlf gate_up_vlf su vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, 50 mV drop at 1.4 V, small channel charge
xmpui idle gate_up_idle su vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to its partner
xmpud vlf gate_up_idle vlf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy cancels the vlf switch's channel charge

* down source and steering pair
xmnd sd vbn vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=1 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ low overdrive for 0.4 V headroom
xmndv vlf gate_dn_vlf sd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, small drop, acts as cascode near 1.4 V
xmndi idle gate_dn_idle sd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to its partner
xmndd vlf gate_dn_idle vlf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy cancels the vlf switch's channel charge

* replica branch held at vlf
xmpur sr icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ copy of the up source
xmpurs vrep vss sr vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of a closed up switch
xmndrs vrep vdd dr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of a closed down switch
xmndr dr vbn vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=1 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ copy of the down source
xcc vbn vrep sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 $ about 0.2 pF, Miller capacitor of the replica loop

* replica amplifier, vrep against vlf, both input pairs
xmra_nt ra_tn nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.5 uA tail, keeps gm well under the down source gm
xmra_n1 ra_pa vrep ra_tn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, works down to about 0.55 V
xmra_n2 ra_pb vlf ra_tn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to its partner
xmra_pt ra_tp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA tail, a quarter of the 4/1 bias device
xmra_p1 ra_na vrep ra_tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, works up to about 1.1 V
xmra_p2 ra_nb vlf ra_tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to its partner
xmra_pda ra_pa ra_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt diode keeps the n pair drains high
xmra_pdb ra_pb ra_pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to its partner
xmra_nda ra_na ra_na vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt diode keeps the p pair drains low
xmra_ndb ra_nb ra_nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal to its partner
xmra_pmb ra_na ra_pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ folds the n pair's second half into ra_na
xmra_nmb ra_pa ra_nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ folds the p pair's second half into ra_pa
xmra_po vbn ra_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 output mirror
xmra_no vbn ra_na vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:1 output mirror

* idle buffer, unity gain, both input pairs
xmbu_nt bu_tn nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA tail, two bias units
xmbu_n1 bu_pa vlf bu_tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, works down to about 0.55 V
xmbu_n2 idle idle bu_tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to its partner
xmbu_pd bu_pa bu_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode keeps the n pair drain high
xmbu_po idle bu_pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror
xmbu_pt bu_tp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA tail, two bias units
xmbu_p1 bu_na vlf bu_tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, works up to about 1.1 V
xmbu_p2 idle idle bu_tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal to its partner
xmbu_nd bu_na bu_na vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt diode keeps the p pair drain low
xmbu_no idle bu_na vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 mirror
xcidle idle vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 $ about 0.2 pF, holds idle through short pulses

* switch drive gated by en
* Each idle switch is driven by a skewed inverter from its vlf switch gate. The idle switch opens only
* after the vlf switch is fully on and closes as soon as the vlf gate starts to return, so the source
* node never collapses near 0.4 V or 1.4 V, where a switch conducts only near the full gate swing.
xmen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmguv_n1 gate_up_vlf up guv_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair sized to match the rising edge
xmguv_n2 guv_n en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its series partner
xmguv_p1 gate_up_vlf up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 ps edge into a 2/0.35 gate
xmguv_p2 gate_up_vlf en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 ps edge into a 2/0.35 gate
xmgui_n gate_up_idle gate_up_vlf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, low trip point
xmgui_p gate_up_idle gate_up_vlf vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ weak, opens the idle switch late, balances the down side
xmgdv_p1 gdp dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair sized to match the falling edge
xmgdv_p2 gate_dn_vlf en_b gdp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its series partner
xmgdv_n1 gate_dn_vlf dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 ps edge into a 2/0.15 gate
xmgdv_n2 gate_dn_vlf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 ps edge into a 2/0.15 gate
xmgdi_n gate_dn_idle gate_dn_vlf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, opens the idle switch late, balances the up side
xmgdi_p gate_dn_idle gate_dn_vlf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, high trip point

* wire estimate
cw_icp_ref icp_ref vss 5f
cw_nd0 nd0 vss 0.5f
cw_nd1 nd1 vss 0.5f
cw_su su vss 2f
cw_sd sd vss 2f
cw_idle idle vss 3f
cw_vlf vlf vss 3f
cw_sr sr vss 1f
cw_dr dr vss 1f
cw_vrep vrep vss 2f
cw_vbn vbn vss 3f
cw_ra_tn ra_tn vss 0.5f
cw_ra_tp ra_tp vss 0.5f
cw_ra_pa ra_pa vss 1f
cw_ra_pb ra_pb vss 1f
cw_ra_na ra_na vss 1f
cw_ra_nb ra_nb vss 1f
cw_bu_tn bu_tn vss 0.5f
cw_bu_tp bu_tp vss 0.5f
cw_bu_pa bu_pa vss 1f
cw_bu_na bu_na vss 1f
cw_en_b en_b vss 1f
cw_guv_n guv_n vss 0.3f
cw_gdp gdp vss 0.3f
cw_gate_up_vlf gate_up_vlf vss 1.5f
cw_gate_up_idle gate_up_idle vss 1.5f
cw_gate_dn_vlf gate_dn_vlf vss 1.5f
cw_gate_dn_idle gate_dn_idle vss 1.5f

.ends charge_pump
