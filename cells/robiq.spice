* robiq macro
.include "$ROOT/cells/filter.spice"
.include "$ROOT/cells/trim_logic.spice"

.subckt robiq inip inin inqp inqn outip outin outqp outqn trim0 trim1 trim2 trim3 trim4
+ narrow test clk rst_n sdo done iref vcm vdd vss

* bias, references and search
XLOOP clk rst_n test sdo done iref vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss trim_loop

* filter on the static trim pins
XFILTER inip inin inqp inqn outip outin outqp outqn trim0 trim1 trim2 trim3 trim4 narrow vcm
+ ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss filter

* trim wires
* Each trim pin runs to one switch in each of the 16 filter banks.
CWT0 trim0 vss 100f
CWT1 trim1 vss 100f
CWT2 trim2 vss 100f
CWT3 trim3 vss 100f
CWT4 trim4 vss 100f

* mode wire
* narrow runs to the inverter of each of the four sections.
CWNARROW narrow vss 100f
.ends robiq

* trim loop
* The search deck runs this level alone, with the filter's bias pins loaded,
* so that it finds the code of the macro without simulating the idle filter.
.subckt trim_loop clk rst_n test sdo done iref vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss

* bias and references
XBIAS iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 vcm vref1p vref1n vref2p vref2n vdd vss bias

* replica, comparator and search logic
XREPLICA vref1p vref1n vref2p vref2n rampp rampn int_rst preset code0 code1 code2 code3 code4
+ vcm ib9 vdd vss replica
XCMP rampp rampn cmp_clk cmp cmpb vdd vss comparator
XLOGIC clk rst_n test cmp code0 code1 code2 code3 code4 int_rst preset cmp_clk sdo done vdd vss
+ trim_logic

* ramp wires
CWRAMPP rampp vss 10f
CWRAMPN rampn vss 10f
.ends trim_loop
