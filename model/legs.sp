fulcrum-ladder model: leg currents, feedback resistor and capacitances of the ladder with its switches

* ladder core and its switches, ends held at 0.35 V
Xladder vin iout vout l0 l1 l2 l3 l4 l5 l6 l7 lt 0 fl_ladder
Xswitches l0 l1 l2 l3 l4 l5 l6 l7 lt s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
+ iout vcm vdd 0 fl_switches
Vdd vdd 0 {vdd}
Viout iout 0 dc 0.35 ac 0
Vcm vcm 0 0.35
Vin vin 0 0.55
Vout vout 0 dc 0.35 ac 0

* gate levels of the swept code
.include $ROOT/benches/ladder_gates.inc

.control
set num_threads=1
save i(viout) i(vin) i(vout) v(index)

* sweep every code at VCM + 0.2 V, then VCM - 0.2 V
dc vindex 0 255 1
alter vin dc=0.15
dc vindex 0 255 1

* Take each leg from the difference of the two sweeps
* The difference drops what does not scale with VIN, such as the gate current of the on switches.
let points = length(dc1.i(viout)) + length(dc2.i(viout))
echo "points = $&points"
let current = dc1.i(viout) - dc2.i(viout)
let input = dc2.i(vin) - dc1.i(vin)
let k = 0
while k lt 8
  let leg = current[2^k] - current[0]
  echo "leg{$&k}_a = $&leg"
  let k = k + 1
end
let full = current[255] - current[0]
let input_mean = mean(input)
let input_spread = maximum(input) - minimum(input)
echo "full_a = $&full"
echo "input_a = $&input_mean"
echo "input_spread_a = $&input_spread"

* Drive Rfb from VOUT at code 0
alter vin dc=0.35
dc vout 0.15 0.55 0.4
let feedback = i(vout)[0] - i(vout)[1]
echo "feedback_a = $&feedback"

* Take Cf from VOUT to IOUT, then the whole IOUT capacitance, at 1 MHz
alter vout dc=0.35
alter @vout[acmag]=1
ac lin 1 1meg 1meg
let through = imag(i(viout))
echo "through_imag_a = $&through"
alter @vout[acmag]=0
alter @viout[acmag]=1
ac lin 1 1meg 1meg
let total = imag(i(viout))
echo "total_imag_a = $&total"
.endc
.end
