heal_ota open loop for the model: gain over OUT, offsets of OTA1 and OTA2
* ============================================================================
* model_ota.sp : the model's OTA parameters (model/blocks.py reads them)
* ============================================================================
* OTA1 with its chopper, straight then crossed on the same instance, and
* OTA2 with its chopper tied straight as in heal_th, each with inp at vcm
* and inn swept through 100 ohm. Prints the gain at the OUT levels of
* model/blocks.py's OTA_LEVELS and the input offset of each, at OUT = 0.55 V.
* The deck is run by the model through the corner's header and netlist.
vdd    vdd   0  {vdd}
vcmi   cms   0  {vcm}
rp1    cms   inp1 100
vd1    ins1  cms  0
rn1    ins1  inn1 100
ib1    ib1   0  10u
cib1   ib1   0  1p
* OTA1's chopper from DC gates: straight first, then crossed on the same
* instance, so that both offsets come from one mismatch draw
vgcs   gcs   0  {vdd}
vgcsb  gcsb  0  0
vgcx   gcx   0  0
vgcxb  gcxb  0  {vdd}
xota1  inp1  inn1 inp1 inn1 out1 ib1 gcs gcsb gcx gcxb vdd 0 heal_ota
cl1    out1  0  0.5p
rp2    cms   inp2 100
vd2    ins2  cms  0
rn2    ins2  inn2 100
ib2    ib2   0  10u
cib2   ib2   0  1p
xota2  inp2  inn2 inn2 inp2 out2 ib2 vdd 0 0 vdd vdd 0 heal_ota
cl2    out2  0  0.5p
.save v(out1) v(inp1) v(inn1) v(out2) v(inp2) v(inn2)

.control
* Each sweep is coarse over +-15 mV (20 uV steps) to find the input that
* puts OUT at 0.55 V, then fine over +-1 mV around it (1 uV steps): the
* gain and offset figures of a +-15 mV sweep at 1 uV, at a fifteenth of
* its points. vd sits across the inn side: vd = v(inn) - v(inp).
dc vd1 -15m 15m 20u
let sv = v(inn1) - v(inp1)
meas dc c1 find sv when v(out1)=0.55
let lo = c1 - 1m
let hi = c1 + 1m
dc vd1 $&lo $&hi 1u
let vin = v(inp1) - v(inn1)
let g = abs(deriv(v(out1)) / deriv(vin))
let k = 0
foreach lv 0.25 0.35 0.45 0.55 0.65 0.75 0.85
  meas dc gl find g when v(out1)=$lv
  let gdb = db(gl)
  echo "ota_gain_db_{$&k} = $&gdb"
  let k = k + 1
end
meas dc vos1 find vin when v(out1)=0.55
echo "ota1_vos_v = $&vos1"
let supply = @vdd[dc]
alter vgcs dc = 0
alter vgcsb dc = $&supply
alter vgcx dc = $&supply
alter vgcxb dc = 0
dc vd1 -15m 15m 20u
let sv = v(inn1) - v(inp1)
meas dc c2 find sv when v(out1)=0.55
let lo = c2 - 1m
let hi = c2 + 1m
dc vd1 $&lo $&hi 1u
let vinx = v(inp1) - v(inn1)
meas dc vos1x find vinx when v(out1)=0.55
echo "ota1_vos_crossed_v = $&vos1x"
dc vd2 -15m 15m 20u
let sv = v(inn2) - v(inp2)
meas dc c3 find sv when v(out2)=0.55
let lo = c3 - 1m
let hi = c3 + 1m
dc vd2 $&lo $&hi 1u
let vin2 = v(inp2) - v(inn2)
meas dc vos2 find vin2 when v(out2)=0.55
echo "ota2_vos_v = $&vos2"
.endc
.end
