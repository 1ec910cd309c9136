* trim_range: offset and gain trim range and step of the CTC over every code
* One CTC (ctc_source, ctc_capbank, ctc_comparator) on the bias cell; the electrode CX behind 200 Ohm is
* switched between 0 and 5 pF with alter. T_in = CLK rise to TIN fall (both at vdd/2) in the first
* clock cycle; each transient starts from the operating point with CLK low (node held at VSS).
*   A: T_off(c) = T_in(0 pF) at OFS = c, GAIN 128
*   B: T_in(0 pF) and C: T_in(5 pF) at GAIN = g, OFS 128; FS(g) = C - B
* FS_T = FS(128). offset_range_pct = min(T_off(255) - T_off(128), T_off(128) - T_off(0)) / FS_T * 100,
* offset_step_pct = max |T_off(c+1) - T_off(c)| / FS_T * 100, gain_range_pct = min(FS(0)/FS(128) - 1,
* 1 - FS(255)/FS(128)) * 100, gain_step_pct = max |FS(g+1) - FS(g)| / FS(128) * 100.
.param vdd=1.8
VDD VDD 0 {vdd}
VSS VSS 0 0

* bias: 20 uA reference from a current source with 1 MOhm and 2 pF in parallel
IREF VDD IREF 20u
RREF VDD IREF 1meg
CREF VDD IREF 2p
XB IREF VBP VBPC VDD VSS bias

* clock: 1 MHz, 50 % duty, 1 ns edges, 50 Ohm source; first rise at 20 ns
VCK CKS 0 PULSE(0 {vdd} 20n 1n 1n 499n 1000n)
RCK CKS CLK 50

* trim pins: 0 or vdd, set by the .control loop
VG0 G0 0 0
VG1 G1 0 0
VG2 G2 0 0
VG3 G3 0 0
VG4 G4 0 0
VG5 G5 0 0
VG6 G6 0 0
VG7 G7 0 0
VO0 O0 0 0
VO1 O1 0 0
VO2 O2 0 0
VO3 O3 0 0
VO4 O4 0 0
VO5 O5 0 0
VO6 O6 0 0
VO7 O7 0 0

XS G0 G1 G2 G3 G4 G5 G6 G7 VBP VBPC N VDD VSS ctc_source
XK O0 O1 O2 O3 O4 O5 O6 O7 N VDD VSS ctc_capbank
XC N CLK TIN VDD VSS ctc_comparator
CP N VSS 0.5p
RX N E 200
CX E VSS 5p
CL TIN VSS 20f

* Tolerances: the step figures compare T_in between adjacent codes to about 0.01 ns. The Schmitt's
* decision moves only a few fC, so trtol=1 and chgtol=1e-15 make the time step shrink for it (with the
* defaults TIN falls on whatever time point follows the crossing, ns late). The 5 pF ramp (3.4 mV/ns)
* also needs reltol=1e-5: at 3e-5 the adjacent-code differences scatter by up to 0.03 ns, at 1e-5 by 0.01 ns.
.options reltol=3e-5 trtol=1 chgtol=1e-15
.control
set rtA = 3e-5
set rtB = 3e-5
set rtC = 1e-5
op
let vv = v(vdd)
set vdv = "$&vv"
let vhh = vv/2
set vhv = "$&vhh"
save v(clk) v(tin)
setplot new
set res = $curplot
let toff = vector(256)*0
let t0 = vector(256)*0
let t5 = vector(256)*0
let nfail = 0

* A: offset codes, GAIN 128, 0 pF
alter CX 0
alter VG7 dc = $vdv
set tstop = 300n
let c = 0
while c < 256
  let k = 0
  while k < 8
    let bit = floor(c/2^k) - 2*floor(c/2^(k+1))
    set kk = "$&k"
    if bit > 0.5
      alter VO$kk dc = $vdv
    else
      alter VO$kk dc = 0
    end
    let k = k + 1
  end
  option reltol=$rtA
  tran 0.1n $tstop 0 2n
  set tp = $curplot
  let ta = -1
  meas tran ta trig v(clk) val=$vhv rise=1 targ v(tin) val=$vhv fall=1
  set tv = "$&ta"
  setplot $res
  let toff[c] = $tv
  if toff[c] < 0
    let nfail = nfail + 1
    let toff[c] = 280n
  end
  let ts = 40n + 1.05*toff[c]
  set tstop = "$&ts"
  destroy $tp
  let c = c + 1
end

* B and C: gain codes, OFS 128, 0 pF and 5 pF
let k = 0
while k < 8
  let kv = k
  set kk = "$&kv"
  alter VG$kk dc = 0
  alter VO$kk dc = 0
  let k = k + 1
end
alter VO7 dc = $vdv
set tstop0 = 300n
set tstop5 = 700n
let c = 0
while c < 256
  let k = 0
  while k < 8
    let bit = floor(c/2^k) - 2*floor(c/2^(k+1))
    set kk = "$&k"
    if bit > 0.5
      alter VG$kk dc = $vdv
    else
      alter VG$kk dc = 0
    end
    let k = k + 1
  end
  alter CX 0
  option reltol=$rtB
  tran 0.1n $tstop0 0 2n
  set tp = $curplot
  let tb = -1
  meas tran tb trig v(clk) val=$vhv rise=1 targ v(tin) val=$vhv fall=1
  set tv = "$&tb"
  setplot $res
  let t0[c] = $tv
  if t0[c] < 0
    let nfail = nfail + 1
    let t0[c] = 280n
  end
  let ts = 40n + 1.05*t0[c]
  set tstop0 = "$&ts"
  destroy $tp
  alter CX 5p
  option reltol=$rtC
  tran 0.1n $tstop5 0 10n
  set tp = $curplot
  let tc = -1
  meas tran tc trig v(clk) val=$vhv rise=1 targ v(tin) val=$vhv fall=1
  set tv = "$&tc"
  setplot $res
  let t5[c] = $tv
  if t5[c] < 0
    let nfail = nfail + 1
    let t5[c] = 680n
  end
  let ts = 40n + t5[c]
  set tstop5 = "$&ts"
  destroy $tp
  let c = c + 1
end

* figures
setplot $res
let fs = t5 - t0
let fst = fs[128]
let dup = toff[255] - toff[128]
let ddn = toff[128] - toff[0]
let offset_range_pct = (dup + ddn - abs(dup - ddn))/2/fst*100
let doff = toff[1,255] - toff[0,254]
let offset_step_pct = vecmax(abs(doff))/fst*100
let gup = fs[0]/fst - 1
let gdn = 1 - fs[255]/fst
let gain_range_pct = (gup + gdn - abs(gup - gdn))/2*100
let dfs = fs[1,255] - fs[0,254]
let gain_step_pct = vecmax(abs(dfs))/fst*100
let fs_t_ns = fst*1e9
let tin0_mid_ns = t0[128]*1e9
let toff_min_ns = vecmin(toff)*1e9
let tin0_min_ns = vecmin(t0)*1e9
let trim_failed_measures = nfail
print offset_range_pct offset_step_pct gain_range_pct gain_step_pct
print fs_t_ns tin0_mid_ns toff_min_ns tin0_min_ns trim_failed_measures
wrdata trim_codes.txt toff t0 t5
.endc
.end
