* input-referred noise of v(nm_plus, nm_minus) from 1 Hz to 1 THz over the gain from nm_source at 1 kHz, printed under nm_name

.control
if $?nm_plus = 0 | $?nm_minus = 0 | $?nm_source = 0 | $?nm_name = 0
  echo "noise: nm_plus, nm_minus, nm_source and nm_name must be set"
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
set nm_suffix = _gain
echo "$nm_name$nm_suffix = $&gain_1k"
* a control variable keeps the gain across plots
set nm_gain = $&gain_1k

* integrated output noise
* A sampled node's kT/C sits at the switch pole, several GHz up, so the sweep runs to 1 THz.
let out_total = -1
noise v($nm_plus, $nm_minus) $nm_source dec 20 1 1e12
let out_total = onoise_total
if out_total le 0 | out_total > 0.1
  echo "noise: output noise $&out_total V rms missing or garbled"
  quit 1
end
set nm_out_total = $&out_total

* where the spectrum has fallen 40 dB below its level at 1 MHz
setplot previous
let nm_spectrum = onoise_spectrum
let nm_frequency = frequency
let nm_points = length(nm_frequency)
let nm_reference = -1
let nm_last = -1
let index = 0
while index < nm_points
  if nm_reference < 0 & nm_frequency[index] ge 0.999e6
    let nm_reference = nm_spectrum[index]
  end
  if nm_reference > 0 & nm_spectrum[index] > 0.01 * nm_reference
    let nm_last = index
  end
  let index = index + 1
end
if nm_reference le 0 | nm_last < 0
  echo "noise: no spectrum at 1 MHz"
  quit 1
end
if nm_last ge nm_points - 1
  echo "noise: the spectrum has not fallen 40 dB by 1 THz"
  quit 1
end
let f40_ghz = nm_frequency[nm_last + 1] * 1e-9
set nm_suffix = _f40_ghz
echo "$nm_name$nm_suffix = $&f40_ghz"

let output_mv_rms = $nm_out_total * 1e3
let input_mv_rms = -1
let input_mv_rms = output_mv_rms / $nm_gain
if input_mv_rms le 0
  echo "noise: no input-referred figure"
  quit 1
end
set nm_suffix = _output_mv_rms
echo "$nm_name$nm_suffix = $&output_mv_rms"
set nm_suffix = _mv_rms
echo "$nm_name$nm_suffix = $&input_mv_rms"
.endc
