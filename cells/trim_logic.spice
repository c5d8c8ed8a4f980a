* robiq trim logic stand-in
.subckt trim_logic clk rst_n test cmp code0 code1 code2 code3 code4 int_rst preset
+ cmp_clk sdo done vdd vss

* input bridges at half supply
* One threshold for both levels, because an unknown clock between them would clock the search twice.
AIN [clk rst_n test cmp] [clk_digital rst_n_digital test_digital cmp_digital] trim_logic_input
.model trim_logic_input adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=100p fall_delay=100p)

* search logic in Icarus, the flow's netlist on the kit's functional models
* Ports follow the RTL's order, inputs first, and code is listed from bit 4.
* ngspice lowercases sim_args, so the image is named relative to the run
* folder, and every deck copies it there before its first analysis.
ASAR [clk_digital rst_n_digital test_digital cmp_digital]
+ [code4_digital code3_digital code2_digital code1_digital code0_digital
+ int_rst_digital preset_digital cmp_clk_digital sdo_digital done_digital] trim_logic_search
.model trim_logic_search d_cosim simulation="ivlng" delay=100p
+ sim_args=["trim_sar_gates.vvp"]

* output bridges at the supply
AOUT [code4_digital code3_digital code2_digital code1_digital code0_digital
+ int_rst_digital preset_digital cmp_clk_digital sdo_digital done_digital]
+ [code4_drive code3_drive code2_drive code1_drive code0_drive
+ int_rst_drive preset_drive cmp_clk_drive sdo_drive done_drive] trim_logic_output
.model trim_logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=200p t_fall=200p)

* output buffers
* The code, reset and preset lines fan out to both replica banks and switches.
XBC4 code4_drive vss vss vdd vdd code4 sky130_fd_sc_hd__buf_4
XBC3 code3_drive vss vss vdd vdd code3 sky130_fd_sc_hd__buf_4
XBC2 code2_drive vss vss vdd vdd code2 sky130_fd_sc_hd__buf_4
XBC1 code1_drive vss vss vdd vdd code1 sky130_fd_sc_hd__buf_4
XBC0 code0_drive vss vss vdd vdd code0 sky130_fd_sc_hd__buf_4
XBRST int_rst_drive vss vss vdd vdd int_rst sky130_fd_sc_hd__buf_4
XBPRE preset_drive vss vss vdd vdd preset sky130_fd_sc_hd__buf_4
XBCLK cmp_clk_drive vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
XBSDO sdo_drive vss vss vdd vdd sdo sky130_fd_sc_hd__buf_2
XBDONE done_drive vss vss vdd vdd done sky130_fd_sc_hd__buf_2

* wire loads
CWC4 code4 vss 10f
CWC3 code3 vss 10f
CWC2 code2 vss 10f
CWC1 code1 vss 10f
CWC0 code0 vss 10f
CWRST int_rst vss 10f
CWPRE preset vss 10f
CWCLK cmp_clk vss 5f
CWSDO sdo vss 5f
CWDONE done vss 5f
.ends trim_logic
