* robiq tester capture
* The tester strobes sdo in the middle of each period after done and holds
* each bit on its trim pin, as the datasheet's test-mode sequence asks.

* tester strobes
* Test mode starts on the clock edge at 2031.25 ns, so done rises with the
* edge 110 periods later, at 8906.25 ns. Each bit is strobed in the middle of
* its period, MSB first.
VS4 strobe4 0 pulse(0 {vdd} 8937.5n 1n 1n 20n 1)
VS3 strobe3 0 pulse(0 {vdd} 9000n 1n 1n 20n 1)
VS2 strobe2 0 pulse(0 {vdd} 9062.5n 1n 1n 20n 1)
VS1 strobe1 0 pulse(0 {vdd} 9125n 1n 1n 20n 1)
VS0 strobe0 0 pulse(0 {vdd} 9187.5n 1n 1n 20n 1)

* tester capture
* The tester's registers hold each strobed bit on the trim pins.
ATIN [sdo strobe4 strobe3 strobe2 strobe1 strobe0]
+ [sdo_d strobe4_d strobe3_d strobe2_d strobe1_d strobe0_d] tester_in
ACAP4 sdo_d strobe4_d null null trim4_d null tester_register
ACAP3 sdo_d strobe3_d null null trim3_d null tester_register
ACAP2 sdo_d strobe2_d null null trim2_d null tester_register
ACAP1 sdo_d strobe1_d null null trim1_d null tester_register
ACAP0 sdo_d strobe0_d null null trim0_d null tester_register
ATOUT [trim0_d trim1_d trim2_d trim3_d trim4_d] [st0 st1 st2 st3 st4] tester_out
.model tester_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model tester_register d_dff
.model tester_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
