* robiq in its bench
.include "$ROOT/cells/robiq.spice"

* source impedance
RSIP srcip inip 500
RSIN srcin inin 500
RSQP srcqp inqp 500
RSQN srcqn inqn 500

* tester pins
RCLK sclk clk 50
RRST srst rst_n 1k
RTEST stest test 1k
RT0 st0 trim0 1k
RT1 st1 trim1 1k
RT2 st2 trim2 1k
RT3 st3 trim3 1k
RT4 st4 trim4 1k
RNARROW snarrow narrow 1k

* device under test
XDUT inip inin inqp inqn outip outin outqp outqn trim0 trim1 trim2 trim3 trim4
+ narrow test clk rst_n sdo done iref vcm vdd vss robiq
VSS vss 0 0

* next-stage load
CLIP outip 0 1p
CLIN outin 0 1p
CLQP outqp 0 1p
CLQN outqn 0 1p
