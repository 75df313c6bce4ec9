* model bench: preamplifier gain, pole and offset, trim DAC step, on the detector's outputs

Vdda vdda 0 {vdd}
* Power-down is low for the operating points, then the transient pulses it for the wake-up.
Vpd pd 0 pwl(0 0 0.2u 0 0.202u {vdd} 3u {vdd} 3.002u 0)
Vpdb pdb 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0 3u 0 3.002u {vdd})
Rsource rfin 0 50
Xbias vdda 0 pd pdb vbp vbn vb bias
Xdetector vdda 0 rfin vb vbn det_p inn envelope_detector

* differential test input in series with the detector's INP
Vdiff det_p inp dc 0 ac 1
Xpreamp vdda 0 inp inn outp outn vbp preamp

* trim code and SEARCH as levels in the VDDA domain
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {vdd}
Vt0b t0b 0 {vdd}
Vt1b t1b 0 {vdd}
Vt2b t2b 0 {vdd}
Vt3b t3b 0 {vdd}
Vt4b t4b 0 {vdd}
Vt5b t5b 0 0
Vsearch search 0 {vdd}
Vsearchb searchb 0 0
Xdac 0 vbn outp outn t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b search searchb trim_dac

.csparam vdd={vdd}

.nodeset v(xbias.vbnc)=0.47 v(xbias.vbp)=0.75 v(xbias.xs)=0

.control
set num_threads=1
set high = "$&vdd"

* output difference at each test input and trim code, by operating points
* Each result is kept as text because every op starts a plot of its own.
set out_zero = 1e30
set out_plus = 1e30
set out_minus = 1e30
set out_code0 = 1e30
set out_code63 = 1e30
set out_no_search = 1e30

op
let difference = v(outp) - v(outn)
set out_zero = "$&difference"
alter vdiff dc = -1m
op
let difference = v(outp) - v(outn)
set out_plus = "$&difference"
alter vdiff dc = 1m
op
let difference = v(outp) - v(outn)
set out_minus = "$&difference"
alter vdiff dc = 0

* code 32 with SEARCH low
alter vsearch dc = 0
alter vsearchb dc = $high
op
let difference = v(outp) - v(outn)
set out_no_search = "$&difference"
alter vsearch dc = $high
alter vsearchb dc = 0

* code 0
alter vt5 dc = 0
alter vt5b dc = $high
op
let difference = v(outp) - v(outn)
set out_code0 = "$&difference"

* code 63
alter vt0 dc = $high
alter vt1 dc = $high
alter vt2 dc = $high
alter vt3 dc = $high
alter vt4 dc = $high
alter vt5 dc = $high
alter vt0b dc = 0
alter vt1b dc = 0
alter vt2b dc = 0
alter vt3b dc = 0
alter vt4b dc = 0
alter vt5b dc = 0
op
let difference = v(outp) - v(outn)
set out_code63 = "$&difference"

setplot const
let out_zero = $out_zero
let out_plus = $out_plus
let out_minus = $out_minus
let out_code0 = $out_code0
let out_code63 = $out_code63
let out_no_search = $out_no_search
if out_zero > 1e29 | out_plus > 1e29 | out_minus > 1e29 | out_code0 > 1e29 | out_code63 > 1e29 | out_no_search > 1e29
  echo "model preamp: an operating point failed"
  quit 1
end

* back to code 32, SEARCH high
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt0b dc = $high
alter vt1b dc = $high
alter vt2b dc = $high
alter vt3b dc = $high
alter vt4b dc = $high

* The test source drives INP through VDIFF's minus side, so +1 mV at VDIFF is -1 mV at INP.
let gain = (out_plus - out_minus) / 2m
if gain < 1
  echo "model preamp: no gain"
  quit 1
end
let offset_mv = 1e3 * out_zero / gain
let step_mv = 1e3 * (out_code0 - out_code63) / (63 * gain)
let search_mv = 1e3 * (out_no_search - out_zero) / gain
if step_mv <= 0 | search_mv >= 0
  echo "model preamp: the trim DAC acts the wrong way"
  quit 1
end

* pole from the preamplifier's own transfer, input taken at its pins
ac dec 40 1k 10g
let transfer = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
let pole_level = transfer[0] / sqrt(2)
let f_pole = -1
meas ac f_pole when transfer=$&pole_level fall=1
if f_pole < 0
  echo "model preamp: no pole below 10 GHz"
  quit 1
end
let pole_ns = 1e9 / (2 * pi * f_pole)
set pole_ns = "$&pole_ns"

setplot const
let pole_ns = $pole_ns

* wake-up: the last time VBN or the preamplifier's output common mode leaves a 2% band
* about its final value, from either side
set wake_ns = 1e30
tran 10n 15u
let common = (v(outp) + v(outn)) / 2
let vbn_final = v(vbn)[length(v(vbn)) - 1]
let common_final = common[length(common) - 1]
let vbn_low = 0.98 * vbn_final
let vbn_high = 1.02 * vbn_final
let common_low = 0.98 * common_final
let common_high = 1.02 * common_final
let t_vbn_low = -1
let t_vbn_high = -1
let t_common_low = -1
let t_common_high = -1
meas tran t_vbn_low when v(vbn)=$&vbn_low cross=last
meas tran t_vbn_high when v(vbn)=$&vbn_high cross=last
meas tran t_common_low when common=$&common_low cross=last
meas tran t_common_high when common=$&common_high cross=last
let wake = t_vbn_low
if t_vbn_high > wake
  let wake = t_vbn_high
end
if t_common_low > wake
  let wake = t_common_low
end
if t_common_high > wake
  let wake = t_common_high
end
if wake < 3u
  echo "model preamp: no wake-up after the release at 3 us"
  quit 1
end
let wake = (wake - 3.002u) * 1e9
set wake_ns = "$&wake"
setplot const
let wake_ns = $wake_ns

echo "gain = $&gain"
echo "offset_mv = $&offset_mv"
echo "step_mv = $&step_mv"
echo "search_mv = $&search_mv"
echo "pole_ns = $&pole_ns"
echo "wake_ns = $&wake_ns"
.endc
