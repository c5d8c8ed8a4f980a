Raw file examples from a quadrature RC pair
* The I and Q paths are equal RC lowpass filters, 1 kOhm and 80 pF (corner 1.989 MHz).
.subckt stage in out
r1 in out 1k
c1 out 0 80p
.ends
.subckt pair ip qp oip oqp
xi ip oip stage
xq qp oqp stage
.ends
.subckt filter ip qp oip oqp
xa2 ip qp oip oqp pair
.ends
vi ip 0 dc 0 ac 1 0 sin(0 1 2meg)
vq qp 0 dc 0 ac 1 -90 sin(0 1 2meg 125n)
xdut ip qp oip oqp filter
.control
ac dec 20 1e5 1e7
let xi = v(ip)
let xq = v(qp)
let yi = v(oip)
let yq = v(oqp)
write ac_binary.raw frequency xi xq yi yq
set filetype=ascii
write ac_ascii.raw frequency xi xq yi yq
set filetype=binary
tran 5n 2u
write tran_binary.raw time v(ip) v(qp) v(oip) v(oqp)
set filetype=ascii
write tran_ascii.raw time v(ip) v(qp) v(oip) v(oqp)
set filetype=binary
write two_plots.raw ac1.xi ac1.yi tran1.v(ip) tran1.v(oip)
noise v(oip) vi dec 20 1e5 1e7 1
setplot noise1
write noise_binary.raw all
set filetype=ascii
write noise_ascii.raw all
.endc
.end
