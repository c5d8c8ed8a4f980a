Resistor tap driven by a swept current, for the pin drive tests
* 11.16 kohm over 7.44 kohm from 1.8 V puts the tap at 0.72 V with 4.464 kohm behind it.
vdd vdd 0 1.8
rtop vdd vcm 11.16k
rbottom vcm 0 7.44k
ivcm 0 vcm dc 0
.control
dc ivcm -2u 2u 1u
write pins_divider.raw v(vcm)
.endc
.end
