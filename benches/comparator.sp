Comparator decisions, delay and current
.include $ROOT/cells/comparator.spice

* supplies
vsup vdd 0 {vdd}
vcmp vddc 0 {vdd}

* clock at 16 MHz through a kit buffer
vclk clkraw 0 pulse(0 {vdd} 20n 1n 1n 30.25n 62.5n)
xclk clkraw 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
cwclk clk 0 5f

* inputs at 0.4 vdd, 1 and 10 mV steps, 500 ohm per side
vsp sp 0 pwl(0 {0.4*vdd+0.0005}
+ 57.5n {0.4*vdd+0.0005} 58.0n {0.4*vdd-0.0005}
+ 120.0n {0.4*vdd-0.0005} 120.5n {0.4*vdd+0.0005}
+ 182.5n {0.4*vdd+0.0005} 183.0n {0.4*vdd-0.0005}
+ 245.0n {0.4*vdd-0.0005} 245.5n {0.4*vdd+0.0050}
+ 307.5n {0.4*vdd+0.0050} 308.0n {0.4*vdd-0.0050}
+ 370.0n {0.4*vdd-0.0050} 370.5n {0.4*vdd+0.0050}
+ 432.5n {0.4*vdd+0.0050} 433.0n {0.4*vdd-0.0050}
+ 495.0n {0.4*vdd-0.0050} 495.5n {0.4*vdd-0.0005}
+ 557.5n {0.4*vdd-0.0005} 558.0n {0.4*vdd-0.0005}
+ 620.0n {0.4*vdd-0.0005} 620.5n {0.4*vdd+0.0005}
+ 682.5n {0.4*vdd+0.0005} 683.0n {0.4*vdd+0.0005}
+ 745.0n {0.4*vdd+0.0005} 745.5n {0.4*vdd-0.0050}
+ 807.5n {0.4*vdd-0.0050} 808.0n {0.4*vdd+0.0005}
+ 870.0n {0.4*vdd+0.0005} 870.5n {0.4*vdd+0.0050}
+ 932.5n {0.4*vdd+0.0050} 933.0n {0.4*vdd-0.0005})
vsn sn 0 pwl(0 {0.4*vdd-0.0005}
+ 57.5n {0.4*vdd-0.0005} 58.0n {0.4*vdd+0.0005}
+ 120.0n {0.4*vdd+0.0005} 120.5n {0.4*vdd-0.0005}
+ 182.5n {0.4*vdd-0.0005} 183.0n {0.4*vdd+0.0005}
+ 245.0n {0.4*vdd+0.0005} 245.5n {0.4*vdd-0.0050}
+ 307.5n {0.4*vdd-0.0050} 308.0n {0.4*vdd+0.0050}
+ 370.0n {0.4*vdd+0.0050} 370.5n {0.4*vdd-0.0050}
+ 432.5n {0.4*vdd-0.0050} 433.0n {0.4*vdd+0.0050}
+ 495.0n {0.4*vdd+0.0050} 495.5n {0.4*vdd+0.0005}
+ 557.5n {0.4*vdd+0.0005} 558.0n {0.4*vdd+0.0005}
+ 620.0n {0.4*vdd+0.0005} 620.5n {0.4*vdd-0.0005}
+ 682.5n {0.4*vdd-0.0005} 683.0n {0.4*vdd-0.0005}
+ 745.0n {0.4*vdd-0.0005} 745.5n {0.4*vdd+0.0050}
+ 807.5n {0.4*vdd+0.0050} 808.0n {0.4*vdd-0.0005}
+ 870.0n {0.4*vdd-0.0005} 870.5n {0.4*vdd-0.0050}
+ 932.5n {0.4*vdd-0.0050} 933.0n {0.4*vdd+0.0005})
rsp sp inp 500
rsn sn inn 500

* comparator, loaded by kit gate inputs
xdut inp inn clk outp outn vddc 0 comparator
xlp outp 0 0 vdd vdd loadp sky130_fd_sc_hd__inv_1
xln outn 0 0 vdd vdd loadn sky130_fd_sc_hd__inv_1

.control
save v(clk) v(outp) v(outn) v(vdd) i(vcmp)
tran 0.05n 1020n
let dout = v(outp) - v(outn)

* set the decision sequence in mV
compose steps values 1 (-1) 1 (-1) 10 (-10) 10 (-10) (-1) (-1) 1 1 (-10) 1 10 (-1)
let vhalf = 0.5*v(vdd)[0]
let wrong = 0
let worst = 0
let k = 0

* judge each decision just before the next clock edge
repeat 16
  let tsample = 20e-9 + k*62.5e-9 + 60e-9
  meas tran vdiff find dout at=$&tsample
  if steps[k]*vdiff le 0 or abs(vdiff) lt vhalf
    let wrong = wrong + 1
  end
  * time the toggles from the clock edge
  if k gt 0
    if steps[k]*steps[k-1] lt 0
      let tfrom = 20e-9 + k*62.5e-9 - 10e-9
      meas tran tclk when v(clk)=$&vhalf rise=1 td=$&tfrom
      meas tran tout when dout=0 cross=1 td=$&tfrom
      let delay = tout - tclk
      if delay gt worst
        let worst = delay
      end
    end
  end
  let k = k + 1
end

* average comparator supply current
meas tran iavg avg i(vcmp) from=20n to=1020n
let idd = -iavg*1e6
let decide = worst*1e9
echo "decisions_wrong = $&wrong"
echo "decide_ns = $&decide"
echo "idd_ua = $&idd"
.endc
.end
