* top level: the sar logic beside the analog part

.subckt adc vinp vinn vcm vrefp vrefn clk rst_n code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 eoc vdd vss

* logic
xsar clk rst_n dec tg az0 az1 az2 vcmen strobe hi_8 hi_7 hi_6 hi_5 hi_4 hi_3 hi_2 hi_1 hi_0 lo_8 lo_7 lo_6 lo_5 lo_4 lo_3 lo_2 lo_1 lo_0 code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 eoc vdd vss sar_ctrl

* everything else
xanalog vinp vinn vcm vrefp vrefn dec tg az0 az1 az2 vcmen strobe hi_8 hi_7 hi_6 hi_5 hi_4 hi_3 hi_2 hi_1 hi_0 lo_8 lo_7 lo_6 lo_5 lo_4 lo_3 lo_2 lo_1 lo_0 vdd vss adc_analog
.ends adc
