Noise vector names of devices in nested sections
* Each section holds one transistor and one poly resistor, nested as in the filter.
* The raw file beside this deck was written by signoff sim with this deck as a bench,
* at tt, because the kit's models are needed, and is kept for the tests.
.subckt leaf in out vdd
xm1 out in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 vdd out 0 sky130_fd_pr__res_high_po w=1.41 l=20
.ends
.subckt section in out vdd
xi in out vdd leaf
.ends
.subckt filter in out vdd
xa2 in a vdd section
xa1 in b vdd section
xb2 in c vdd section
xb1 in d vdd section
xr1 a out 0 sky130_fd_pr__res_high_po w=1.41 l=20
xr2 b out 0 sky130_fd_pr__res_high_po w=1.41 l=40
xr3 c out 0 sky130_fd_pr__res_high_po w=1.41 l=80
xr4 d out 0 sky130_fd_pr__res_high_po w=1.41 l=160
.ends
.subckt top in out vdd
xfilter in out vdd filter
xload out 0 0 sky130_fd_pr__res_high_po w=1.41 l=10
.ends
vsup vdd 0 {vdd}
vin in 0 dc 0.7 ac 1
xdut in out vdd top
.control
set pts_per_summary=1
noise v(out) vin dec 10 5e5 5e6 1
setplot noise1
write $ROOT/tests/cases/noise_sections.raw all
.endc
.end
