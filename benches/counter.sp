* Counter capture and reset bench
* vdd comes from the corner header. A value set here would override the header's and run every
* corner at 1.8 V.

.include spice/counter.spice

* supplies ramped from zero, counter on its own line
VDDC VDDC 0 PWL(0 0 2n {vdd})
VDDX VDDX 0 PWL(0 0 2n {vdd})

* clock, 1 MHz from 50 Ohm, first rise at 20 ns
VCLK CLKS 0 PULSE(0 {vdd} 20n 1n 1n 499n 1000n)
RCLK CLKS CLK 50
C_CLK CLK 0 20f

* RO period of the fast phase, 4 ns at 1.62 V, 3.2 ns at 1.8 V and 2.5 ns at 1.98 V
.param tro={vdd < 1.7 ? 4n : (vdd > 1.9 ? 2.5n : 3.2n)}

* RO bursts, one pair of sources a cycle in series
* Cycles 0 to 8 count 64, 127 (from 141 edges), 0, 1, 2, 3, 32, 127 and 127 (from 128 edges). A late
* edge rises about 1.8 ns after the next CLK rise and stays high through the frozen window, and the
* second edge of cycle 4 rises 100 ns before the CLK rise and stays high as well.
VROB R0 0 PWL(0 0 2n {vdd})
VB0 R0A R0 PULSE(0 {-vdd} {20.5n+15n} 0.2n 0.2n {tro/2-0.2n} {tro} 63)
VL0 R1 R0A PULSE(0 {-vdd} {1020.5n+1.65n} 0.2n 0.2n 10n 2u 1)
VB1 R1A R1 PULSE(0 {-vdd} {1020.5n+15n} 0.2n 0.2n {tro/2-0.2n} {tro} 140)
VL1 R2 R1A PULSE(0 {-vdd} {2020.5n+1.65n} 0.2n 0.2n 10n 2u 1)
VB2 R2A R2 0
VL2 R3 R2A 0
VB3 R3A R3 PULSE(0 {-vdd} {3020.5n+15n} 0.2n 0.2n {tro/2-0.2n} {tro} 1)
VL3 R4 R3A 0
VB4 R4A R4 PULSE(0 {-vdd} {4020.5n+15n} 0.2n 0.2n {tro/2-0.2n} {tro} 1)
VL4 R5 R4A PULSE(0 {-vdd} {5020.5n-100n} 0.2n 0.2n 111.7n 2u 1)
VB5 R5A R5 PULSE(0 {-vdd} {5020.5n+15n} 0.2n 0.2n {tro/2-0.2n} {tro} 2)
VL5 R6 R5A PULSE(0 {-vdd} {6020.5n+1.65n} 0.2n 0.2n 10n 2u 1)
VB6 R6A R6 PULSE(0 {-vdd} {6020.5n+15n} 0.2n 0.2n {tro/2-0.2n} {tro} 31)
VL6 R7 R6A PULSE(0 {-vdd} {7020.5n+1.65n} 0.2n 0.2n 10n 2u 1)
VB7 R7A R7 PULSE(0 {-vdd} {7020.5n+15n} 0.2n 0.2n {tro/2-0.2n} {tro} 126)
VL7 R8 R7A PULSE(0 {-vdd} {8020.5n+1.65n} 0.2n 0.2n 10n 2u 1)
VB8 R8A R8 PULSE(0 {-vdd} {8020.5n+15n} 0.2n 0.2n {tro/2-0.2n} {tro} 127)
VL8 ROB R8A PULSE(0 {-vdd} {9020.5n+1.65n} 0.2n 0.2n 10n 2u 1)

* drive RO through a kit inverter
XMPR RO ROB VDDX VDDX sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR RO ROB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C_RO RO 0 10f

* block under test
* Set lpd_done=3 to stretch the clear to about 2 ns. The simulator then crosses the clear in steps
* of up to 0.5 ns, as in the whole circuit, where the trapezoidal rule once started counts wrong.
.param lpd_done=1.1
XC RO CLK C0 C1 C2 C3 C4 C5 C6 VDDC 0 counter LPD_DONE={lpd_done}

* code lines
C_C0 C0 0 10f
C_C1 C1 0 10f
C_C2 C2 0 10f
C_C3 C3 0 10f
C_C4 C4 0 10f
C_C5 C5 0 10f
C_C6 C6 0 10f

* whole-circuit settings, with output at every time point so that the measures see the real steps
.options reltol=2e-3 abstol=1e-10 chgtol=1e-15 vntol=1e-4 method=trap trtol=7

.control
save v(ro) v(clk) v(vddc) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(xc.load) v(xc.loadb) v(xc.rst) v(xc.qb0) v(xc.qb1) v(xc.qb2) v(xc.qb3) v(xc.qb4) v(xc.qb5) v(xc.qb6) i(vddc)
tran 0.05n 9060n 0 0.5n uic
rusage all

meas tran vs find v(vddc) at=10n
let vmid = vs/2
let vlow = vs*0.1
let vhigh = vs*0.9
let tstop = 9060e-9
compose expect values 64 127 0 1 2 3 32 127 127
let wrong = 0
let undecided = 0
let worst = 100
let order = 0
echo "cycle code expect ro_last ripple load_open load_close reset_start reset_end margin low_max high_min (ns after CLK, V)"

let k = 1
while k < 10
  let tk = 20.5e-9 + k*1e-6
  let tw = tk + 12e-9
  let tp = tk - 5e-9

  * last RO rise of the frozen window
  let rolast = -1
  meas tran rolast when v(ro)=vmid rise=last from=$&tp to=$&tw
  if rolast > 0
    let rolast = (rolast - tk)*1e9
  end

  * find the load window and the counter reset
  let lo = -1
  let lc = -1
  let rs = -1
  let re = -1
  meas tran lo when v(xc.loadb)=vhigh fall=1 from=$&tk to=$&tw
  meas tran lc when v(xc.loadb)=vhigh rise=1 from=$&tk to=$&tw
  let lo2 = -1
  let lc2 = -1
  meas tran lo2 when v(xc.load)=vlow rise=1 from=$&tk to=$&tw
  meas tran lc2 when v(xc.load)=vlow fall=1 from=$&tk to=$&tw
  if lo2 < lo
    let lo = lo2
  end
  if lc2 > lc
    let lc = lc2
  end
  meas tran rs when v(xc.rst)=vlow rise=1 from=$&tk to=$&tw
  meas tran re when v(xc.rst)=vlow fall=1 from=$&tk to=$&tw

  * find the last count bit edge before the reset, and the last bit cleared by it
  let ripple = 0
  let cleared = re
  let tr = rs
  if rs < 0
    let tr = tw
  end
  foreach i 0 1 2 3 4 5 6
    let up = -1
    let dn = -1
    meas tran up when v(xc.qb$i)=vhigh rise=last from=$&tk to=$&tr
    meas tran dn when v(xc.qb$i)=vlow fall=last from=$&tk to=$&tr
    if up > tk
      let ripple = max(ripple, up - tk)
    end
    if dn > tk
      let ripple = max(ripple, dn - tk)
    end
    let up = -1
    meas tran up when v(xc.qb$i)=vhigh rise=last from=$&tr to=$&tw
    if up > 0
      let cleared = max(cleared, up)
    end
    let lv = -1
    meas tran lv find v(xc.qb$i) at=$&tw
    if lv < vhigh
      let cleared = 1
    end
  end

  * read the captured code and its line levels
  let t1 = tk + 30e-9
  let t2 = tk + 1003e-9
  if t2 > tstop
    let t2 = tstop - 1e-9
  end
  let code = 0
  let lowmax = 0
  let highmin = vs
  let weight = 1
  foreach i 0 1 2 3 4 5 6
    let lmin = -1
    let lmax = -1
    meas tran lmin min v(c$i) from=$&t1 to=$&t2
    meas tran lmax max v(c$i) from=$&t1 to=$&t2
    if lmin > vmid
      let code = code + weight
      let highmin = min(highmin, lmin)
    else
      let lowmax = max(lowmax, lmax)
    end
    if lmin < vhigh
      if lmax > vlow
        let undecided = undecided + 1
      end
    end
    let weight = weight*2
  end

  let ex = expect[k-1]
  if code <> ex
    let wrong = wrong + 1
  end
  let ripple = ripple*1e9
  let lon = (lo - tk)*1e9
  let lof = (lc - tk)*1e9
  let ron = (rs - tk)*1e9
  let rof = (cleared - tk)*1e9
  let margin = 11 - rof
  let worst = min(worst, margin)
  if lo < 0 | lc < 0 | rs < 0 | re < 0 | cleared < tk
    let order = order + 1
  end
  if ripple > lon | lof > ron - 0.5
    let order = order + 1
  end
  echo "$&k $&code $&ex $&rolast $&ripple $&lon $&lof $&ron $&rof $&margin $&lowmax $&highmin"
  let k = k + 1
end

echo "wrong codes: $&wrong of 9, undecided lines: $&undecided, order or width faults: $&order, least margin to CLK + 11 ns: $&worst ns"
meas tran isupply avg i(vddc) from=20n to=9050n
let mean_ua = -isupply*1e6
echo "mean counter supply current: $&mean_ua uA"
.endc

.end
