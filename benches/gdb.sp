* gdb_group stored-time error
.param vdd=1.8
.options reltol=1e-4 chgtol=1e-16
.param tstore=10n
.param tplay=20n
.param tedge=0.2n

.include spice/bias.spice
.include spice/gdb_group.spice

* supplies and reference
VDD VDD 0 {vdd}
VDDG VDDG 0 {vdd}
IREF VDD IREF 20u
RIREF VDD IREF 1meg
CIREF VDD IREF 2p
XBIAS IREF VBP VBPC VDD 0 bias

* control waveforms
* A short EN pulse under the first reset leaves the cascode node as a store one
* cycle earlier would, so both playbacks start from the same state.
.param tp1=1050n
.param tst=1080n
.param tp2={tst+tstore+1u}
VEN ENS 0 pwl(0 0 20n 0 {20n+tedge} {vdd} 35n {vdd} {35n+tedge} 0
+ {tp1} 0 {tp1+tedge} {vdd} {tp1+tplay} {vdd} {tp1+tplay+tedge} 0
+ {tst} 0 {tst+tedge} {vdd} {tst+tstore} {vdd} {tst+tstore+tedge} 0
+ {tp2} 0 {tp2+tedge} {vdd} {tp2+tplay} {vdd} {tp2+tplay+tedge} 0)
VRST RSTS 0 pwl(0 {vdd} 50n {vdd} {50n+tedge} 0
+ 1075n 0 {1075n+tedge} {vdd} 1077n {vdd} {1077n+tedge} 0
+ {tp2+tplay+5n} 0 {tp2+tplay+5n+tedge} {vdd})

* drive each unit through 1 kOhm
REN1 ENS EN1 1k
REN2 ENS EN2 1k
REN3 ENS EN3 1k
RRST1 RSTS RST1 1k
RRST2 RSTS RST2 1k
RRST3 RSTS RST3 1k

* device under test and its loads
XDUT EN1 RST1 OUT1 EN2 RST2 OUT2 EN3 RST3 OUT3 IREF VBPC VDDG 0 gdb_group
COUT1 OUT1 0 10f
COUT2 OUT2 0 10f
COUT3 OUT3 0 10f

.control
save v(vdd) v(en1) v(en2) v(en3) v(out1) v(out2) v(out3) v(rsts) v(xdut.xu2.hold) i(vddg)

* size the store from a zero-store playback
echo "check: zero-store pass"
tran 1n 1075n
meas tran vddv find v(vdd) at=1n
let half = vddv/2
let toffsum = 0
foreach unit 1 2 3
  let tplay0 = -1
  meas tran tplay0 trig v(en$unit) val=$&half rise=2 targ v(out$unit) val=$&half rise=1
  let toffsum = toffsum + tplay0
end
let tstorenew = 0.8*toffsum/3
if tstorenew gt 1n
  set tstoreval = "$&tstorenew"
  echo "check: store set to $tstoreval s"
  alterparam tstore = $tstoreval
  reset
else
  echo "check: zero-store playback failed, store left at its default"
end

* run zero store and 0.8 T_off store, then a store of 0.15 T_off, the shortest that the loop makes
let tshort = 0.15*toffsum/3
set tshortval = "$&tshort"
set prefix = stored
foreach pass 1 2
if $pass eq 2
  echo "check: store set to $tshortval s"
  alterparam tstore = $tshortval
  reset
  set prefix = short
end
echo "check: pass $pass"
tran 1n 2150n
meas tran vddv find v(vdd) at=1n
let half = vddv/2
echo "check: supply $&vddv V"

* measure each unit
foreach unit 1 2 3
  let tstored = -1
  let tplay0 = -1
  let tplays = -1
  let outstore = -1
  let wake = -1
  meas tran tstored trig v(en$unit) val=$&half rise=3 targ v(en$unit) val=$&half fall=3
  meas tran tplay0 trig v(en$unit) val=$&half rise=2 targ v(out$unit) val=$&half rise=1
  meas tran tplays trig v(en$unit) val=$&half rise=4 targ v(out$unit) val=$&half rise=2
  meas tran wake when v(en$unit)=$&half rise=4
  meas tran outstore max v(out$unit) from=1078n to=$&wake
  let good = (tstored gt 1n) & (tplay0 gt 2n) & (tplay0 lt 40n) & (tplays gt 0) & (tplays lt tplay0) & (outstore gt -1) & (outstore lt half)
  if good
    let err = 100*((tplay0 - tplays) - tstored)/tplay0
    let toff = tplay0*1e9
    echo "check: unit $unit stored $&tstored s, play $&tplay0 s and $&tplays s"
    echo "{$prefix}_error{$unit}_pct = $&err"
    if $pass eq 1
      echo "toff{$unit}_ns = $&toff"
    end
  else
    echo "check: unit $unit failed, stored $&tstored play $&tplay0 $&tplays out $&outstore"
  end
end
if $pass eq 1
* check the short reset of unit 2
let hold2end = -1
let outfall = -1
meas tran hold2end find v(xdut.xu2.hold) at=1077.1n
meas tran outfall trig v(rsts) val=$&half rise=1 targ v(out2) val=$&half fall=1
if (hold2end gt -0.1) & (hold2end lt 0.05) & (outfall gt 0)
  let hold2mv = hold2end*1000
  let outfallns = outfall*1e9
  echo "reset_residue2_mv = $&hold2mv"
  echo "reset_out_fall2_ns = $&outfallns"
else
  echo "check: short reset failed, residue $&hold2end V, fall $&outfall s"
end

* group supply current
let igroup = -1
meas tran igroup avg i(vddg) from=0 to=2150n
let igroupua = -igroup*1e6
echo "group_current_ua = $&igroupua"
end
end
.endc
.end
