fulcrum-ladder ladder: extracted ladder core with its switches, code sweep of IOUT current

* ladder core and its next stage
* The switches are the bench's load, taken from their schematic: only the
* ladder core is drawn.
.include $ROOT/ip/fl_switches.sp
Xladder vin iout vout l0 l1 l2 l3 l4 l5 l6 l7 lt 0 fl_ladder
Xswitches l0 l1 l2 l3 l4 l5 l6 l7 lt s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
+ iout vcm vdd 0 fl_switches

* virtual ground, common level and input held ideally
Vdd vdd 0 {vdd}
Viout iout 0 0.35
Vcm vcm 0 0.35
Vin vin 0 0.55

* gate levels of the swept code
.include $ROOT/benches/ladder_gates.inc

.control
set num_threads=1
save i(viout) v(index)

* sweep every code at VCM + 0.2 V, then VCM - 0.2 V
dc vindex 0 255 1
alter vin dc=0.15
dc vindex 0 255 1

* preset failing figures
let inl_lsb = 99
let dnl_lsb = 99
let leg_err_pct = 99
let fs_ua = 0

* check that the ladder is alive over two whole sweeps
let points = length(dc1.i(viout))
if length(dc2.i(viout)) ne points
  let points = 0
end
print points
if points = 256
  * The difference of the two sweeps drops what does not scale with VIN, such
  * as the small current that every on switch adds to IOUT.
  let current = dc1.i(viout) - dc2.i(viout)
  let fs_ua = 1e6*(current[255] - current[0])
  let first = dc1.v(index)[0]
  let last = dc2.v(index)[255]
  if (first ne 0) | (last ne 255) | (fs_ua lt 14) | (fs_ua gt 28)
    echo "note: sweep incomplete or full-scale current out of its window"
    let points = 0
  end
else
  echo "note: the sweeps do not hold all 256 codes"
end
print fs_ua

if points = 256
  * endpoint INL and DNL of the IOUT current swing
  let step = (current[255] - current[0])/255
  let codes = vector(256)
  let inl = abs((current - current[0])/step - codes)
  let dnl = abs((current[1,255] - current[0,254])/step - 1)
  let inl_lsb = maximum(inl)
  let dnl_lsb = maximum(dnl)

  * leg weights against binary
  * Each leg is held against the binary share of the other seven, so that an
  * error in the MSB leg is not halved by its own weight in full scale.
  let full = current[255] - current[0]
  let w = current[1] - current[0]
  let leg0_err_pct = 100*(w*254/(full - w) - 1)
  let w = current[2] - current[0]
  let leg1_err_pct = 100*(w*253/(2*(full - w)) - 1)
  let w = current[4] - current[0]
  let leg2_err_pct = 100*(w*251/(4*(full - w)) - 1)
  let w = current[8] - current[0]
  let leg3_err_pct = 100*(w*247/(8*(full - w)) - 1)
  let w = current[16] - current[0]
  let leg4_err_pct = 100*(w*239/(16*(full - w)) - 1)
  let w = current[32] - current[0]
  let leg5_err_pct = 100*(w*223/(32*(full - w)) - 1)
  let w = current[64] - current[0]
  let leg6_err_pct = 100*(w*191/(64*(full - w)) - 1)
  let w = current[128] - current[0]
  let leg7_err_pct = 100*(w*127/(128*(full - w)) - 1)
  print leg0_err_pct leg1_err_pct leg2_err_pct leg3_err_pct
  print leg4_err_pct leg5_err_pct leg6_err_pct leg7_err_pct
  let errors = abs(vector(8))
  let errors[0] = abs(leg0_err_pct)
  let errors[1] = abs(leg1_err_pct)
  let errors[2] = abs(leg2_err_pct)
  let errors[3] = abs(leg3_err_pct)
  let errors[4] = abs(leg4_err_pct)
  let errors[5] = abs(leg5_err_pct)
  let errors[6] = abs(leg6_err_pct)
  let errors[7] = abs(leg7_err_pct)
  let leg_err_pct = maximum(errors)
end

print inl_lsb dnl_lsb leg_err_pct
.endc
.end
