* input-referred noise: v(nm_plus, nm_minus) noise over 1 Hz to 1 GHz, divided by the gain from nm_source at 1 kHz

.control
if $?nm_plus = 0 | $?nm_minus = 0 | $?nm_source = 0
  echo "noise: nm_plus, nm_minus and nm_source must be set"
  quit 1
end

* gain at 1 kHz
let gain_1k = -1
ac dec 10 100 1g
let nm_gain_vec = abs(v($nm_plus) - v($nm_minus))
meas ac gain_1k find nm_gain_vec at=1k
if gain_1k le 0 | gain_1k > 1e4
  echo "noise: gain $&gain_1k missing or out of range"
  quit 1
end
echo "gain = $&gain_1k"
* a control variable keeps the gain across plots
set nm_gain = $&gain_1k

* integrated output noise
let out_total = -1
noise v($nm_plus, $nm_minus) $nm_source dec 20 1 1g
let out_total = onoise_total
if out_total le 0 | out_total > 0.1
  echo "noise: output noise $&out_total V rms missing or garbled"
  quit 1
end
let output_mv_rms = out_total * 1e3
let input_mv_rms = -1
let input_mv_rms = output_mv_rms / $nm_gain
if input_mv_rms le 0
  echo "noise: no input-referred figure"
  quit 1
end
echo "output_mv_rms = $&output_mv_rms"
echo "input_mv_rms = $&input_mv_rms"
.endc
