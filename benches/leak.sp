leakage of a floating holder plate in heal_sw
* ============================================================================
* leak.sp : charge a floating holder loses through the off top switches
* ============================================================================
* C1's top floats at its lowest level (0.05 V, Vcm less the largest share
* signal) and at mid level (0.175 V) with its bottom at Vcm, while C2's top
* sits at Vcm and X at OTA1's virtual ground, so every off switch on the
* plate sees its worst Vds. The charge is read through a 0 V probe between
* the plate and its top switches over the 150 ns that the first holder
* floats in each pass. The charge flows onto the plate from the 0.3 V side,
* so its magnitude is printed.

.include "$ROOT/benches/core_sw.inc"

vdd    vdd   0   {vdd}
vcm0   vcm0  0   {vcm}
vr0    vr0   0   {vr}
vmid   vmid  0   0.55
von    on0   0   {vdd}
ron    on0   on  100
voff   off0  0   0
roff   off0  off 100

.subckt leak_fix c1t vcm0 vr0 vmid on off vdd
xsw    c1s c1b c2t c2b c3b x out vr vcm
+      off off on off off off off off on on off off on off vdd 0 core_sw
vq1    c1s  c1t  0
xc1    c1t  c1b  cap_cmim w=44.72u l=44.72u
xc2    c2t  c2b  cap_cmim w=44.72u l=44.72u
xc3    x    c3b  cap_cmim w=63.25u l=63.25u
rx     vcm0 x    100
rcm    vcm0 vcm  100
rr     vr0  vr   100
rout   vmid out  100
.ends leak_fix

xlow   lowt vcm0 vr0 vmid on off vdd leak_fix
xmid   midt vcm0 vr0 vmid on off vdd leak_fix
.ic v(lowt)=0.05 v(xlow.c1s)=0.05 v(midt)=0.175 v(xmid.c1s)=0.175

.option method=gear reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18
.tran 1n 260n
.save v(lowt) v(midt) i(v.xlow.vq1) i(v.xmid.vq1)

.control
run
let bad = 0
if time[length(time)-1] < 259n
  let bad = 1
end
let qlow = 1e30
let qmid = 1e30
meas tran qlow integ i(v.xlow.vq1) from=100n to=250n > /dev/null
meas tran qmid integ i(v.xmid.vq1) from=100n to=250n > /dev/null
if qlow > 1e29 | qmid > 1e29
  let bad = 1
end
if bad
  echo "error: a measurement failed"
else
  let holder_leak_fc = abs(qlow)*1e15
  let holder_leak_mid_fc = abs(qmid)*1e15
  let holder_leak_na = abs(qlow)/150n*1e9
  echo "holder_leak_fc = $&holder_leak_fc"
  echo "holder_leak_mid_fc = $&holder_leak_mid_fc"
  echo "holder_leak_na = $&holder_leak_na"
end
.endc
.end
