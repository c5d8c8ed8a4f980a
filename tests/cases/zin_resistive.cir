input impedance of resistive pins
* Channel I has 20 kohm from each pin to the common mode, 40 kohm
* differential, and Q 15 kohm, 30 kohm differential. The sources and their
* 500 ohm resistors are those of the filter benches.
.param vdd=1.8
VCMB cmb 0 {0.4*vdd}
VIP srcip cmb dc 0 ac 0.025 0
VIN srcin cmb dc 0 ac 0.025 180
VQP srcqp cmb dc 0 ac 0.025 -90
VQN srcqn cmb dc 0 ac 0.025 90
RSIP srcip inip 500
RSIN srcin inin 500
RSQP srcqp inqp 500
RSQN srcqn inqn 500

* resistive pins
RIP inip cmb 20k
RIN inin cmb 20k
RQP inqp cmb 15k
RQN inqn cmb 15k

* outputs, read only
ROIP outip inip 1meg
ROIN outin inin 1meg
ROQP outqp inqp 1meg
ROQN outqn inqn 1meg
