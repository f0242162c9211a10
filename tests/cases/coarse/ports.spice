* two cells with a continued port list
.subckt range_detector sense0 sense1 clear
+ clk_q under over near valid vdd vss
.ends range_detector
.SUBCKT bias_reference nbias pbias ibias_line vdd vss
.ends
