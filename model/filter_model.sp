* robiq filter model in its bench

* source impedance
RSIP srcip inip 500
RSIN srcin inin 500
RSQP srcqp inqp 500
RSQN srcqn inqn 500

* model of the filter
NFILTER inip inin inqp inqn outip outin outqp outqn filter_model

* next-stage load
CLIP outip 0 1p
CLIN outin 0 1p
CLQP outqp 0 1p
CLQN outqn 0 1p

* quadrature input, 25 mV peak a side, Q at -90 degrees
VCMB cmb 0 {0.4*vdd}
VIP srcip cmb dc 0 ac 0.025 0
VIN srcin cmb dc 0 ac 0.025 180
VQP srcqp cmb dc 0 ac 0.025 -90
VQN srcqn cmb dc 0 ac 0.025 90
