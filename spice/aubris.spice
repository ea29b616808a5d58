* Aubris, core and calibration logic

.include aubris_core.spice
.include sar_logic.spice

.subckt aubris avdd dvdd vss iout vref vref_por ibias vss_sense clk
+ code7 code6 code5 code4 code3 code2 code1 code0 ready disable recal fault
Xcore avdd dvdd vss iout vref vref_por ibias vss_sense
+ trim4 trim3 trim2 trim1 trim0 half cal zero strobe
+ enable7 enable6 enable5 enable4 enable3 enable2 enable1 enable0
+ compare rst_n vgate vsense disable arm trip aubris_core
Xlogic dvdd vss clk rst_n compare code7 code6 code5 code4 code3 code2 code1 code0 recal trip disable
+ trim4 trim3 trim2 trim1 trim0 half cal zero strobe
+ enable7 enable6 enable5 enable4 enable3 enable2 enable1 enable0 ready arm fault sar_logic
.ends aubris
