Smooth buffer swept from 0 V to vdd, for the input level tests
* vout = vdd / 2 (1 + tanh((vin - 0.8) / 0.02)) from a 1.8 V supply
vin in 0 0
bbuffer out 0 v = 0.9 * (1 + tanh((v(in) - 0.8) / 0.02))
rload out 0 1meg
.control
dc vin 0 1.8 1m
write pins_buffer.raw v(in) v(out)
.endc
.end
