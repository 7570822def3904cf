heal_ota gain: open-loop DC gain over the output range
* ============================================================================
* ota_gain.sp : worst open-loop DC gain of heal_ota over out = 0.25..0.85 V
* ============================================================================
* inp sits at vcm and inn is swept around it, each through 100 ohm; ib
* sinks 10 uA.  The gain is d(out)/d(inp - inn) along the sweep, and
* gain_min_db its smallest magnitude with out in 0.25..0.85 V, ends included.

vdd    vdd   0     {vdd}
vvss   vss   0     0
vcmi   cms   0     {vcm}
rp     cms   inp   100
vd     ins   cms   0
rn     ins   inn   100
ibias  ib    0     10u
cib    ib    0     1p
xota   inp   inn   inp   inn   out  ib  vdd vss vss vdd  vdd  vss  heal_ota   ; chopper straight, crossed pair as in OTA1
cl     out   0     0.5p

.save v(out) v(inp) v(inn)

.control
dc vd -3m 3m 0.5u
let vin = v(inp) - v(inn)
let g = abs(deriv(v(out)) / deriv(vin))
let omx = vecmax(v(out))
let omn = vecmin(v(out))
if omx > 0.85 & omn < 0.25
  let sel = (v(out) ge 0.25) & (v(out) le 0.85)
  let gmin = vecmin(sel * g + (1 - sel) * 1e12)
  meas dc glo find g when v(out)=0.25
  meas dc ghi find g when v(out)=0.85
  if glo < gmin
    let gmin = glo
  end
  if ghi < gmin
    let gmin = ghi
  end
  let gdb = db(gmin)
  echo "gain_min_db = $&gdb"
else
  echo "ota_gain: out does not span 0.25..0.85 V in the sweep; no gain"
end
.endc
.end
