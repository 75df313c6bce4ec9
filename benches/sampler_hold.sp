* sampler_hold: the sampler alone, hold error when the switches open
*
* OUTP and OUTN sit 8 mV apart about the second preamplifier stage's output common mode of
* 0.49 V, each through that stage's 500 kOhm load with 15 fF (about what its drains, load
* bars and wires hold). 8 mV is what 0.125 mV at the comparator input gives behind the two
* stages' gain of about 64, the level of the calibration's last decisions. A larger
* difference adds mostly a gain error of about 1.5% here, which cannot change a decision's
* sign. 8 fF on SP and SN stands for the latch's input gate. CLK is at VDDA
* levels, as out of the level shifter; DECIDED, the latch's flag, rises 20 ns after CLK,
* so EQ shorts SP and SN once a cycle and the sample at 3 us starts from an equalised pair.
*
* Figures, from the rising CLK edge at 3 us:
*   step_sp_mv, step_sn_mv  change on SP and SN from 1 ns before the edge to 5 ns after it,
*                           when the switches are open and LCLK fires
*   hold_error_mv           (SP - SN) held, minus (OUTP - OUTN) before the edge: the
*                           sampler's own differential error, judged
*   lclk_delay_ns           PHI falling to LCLK rising, each through VDDA/2, at the same edge
*                           (printed: the delay line's margin for the latch)
* A pair that did not track OUTP and OUTN before the edge (within 1 mV), or that follows their
* 50 mV move at 3.008 us by more than 2 mV before EQ fires at 3.02 us, prints no hold_error_mv.

.param vcm = 0.49
.param vd = 8m
.param tedge = 3u
.csparam vhalf = {vdd/2}

vdda vdda 0 {vdd}

* second stage's outputs; OUTP and OUTN both move by 50 mV at 3.008 us, when the switches must be open
vop op 0 pwl(0 {vcm + vd/2} {tedge + 8n} {vcm + vd/2} {tedge + 9n} {vcm + vd/2 + 0.05})
von on 0 pwl(0 {vcm - vd/2} {tedge + 8n} {vcm - vd/2} {tedge + 9n} {vcm - vd/2 + 0.05})
rop op outp 500k
ron on outn 500k
cop outp 0 15f
con outn 0 15f

* the latch's input gates
csp sp 0 8f
csn sn 0 8f

* clock, 1 MHz, rising edges at 2 us and 3 us; DECIDED 20 ns after each rising edge
vclk clk 0 pulse(0 {vdd} 2u 1n 1n 499n 1u)
vdec decided 0 pulse(0 {vdd} 2.02u 1n 1n 479n 1u)

xs vdda 0 outp outn sp sn clk decided lclk sampler

.control
set num_threads=1
tran 0.1n 3.1u
let tb = 3u - 1n
let ta = 3u + 5n
let tc = 3u + 18n
meas tran sp_b find v(sp) at=tb
meas tran sn_b find v(sn) at=tb
meas tran op_b find v(outp) at=tb
meas tran on_b find v(outn) at=tb
meas tran sp_a find v(sp) at=ta
meas tran sn_a find v(sn) at=ta
meas tran sp_c find v(sp) at=tc
meas tran sn_c find v(sn) at=tc
let tphi = -1
let tlclk = -1
meas tran tphi when v(xs.phi)=$&vhalf fall=2
meas tran tlclk when v(lclk)=$&vhalf rise=2
if tphi > 0 & tlclk > 0
  let lclk_delay = (tlclk - tphi) * 1e9
  echo "lclk_delay_ns = $&lclk_delay"
else
  echo "sampler_hold: PHI did not fall or LCLK did not rise at the edge"
end
let track = max(abs(sp_b - op_b), abs(sn_b - on_b))
let follow = max(abs(sp_c - sp_a), abs(sn_c - sn_a))
let step_sp = (sp_a - sp_b) * 1e3
let step_sn = (sn_a - sn_b) * 1e3
echo "step_sp_mv = $&step_sp"
echo "step_sn_mv = $&step_sn"
if track > 1m
  echo "sampler_hold: SP or SN off OUTP or OUTN by more than 1 mV before the edge"
else
  if follow > 2m
    echo "sampler_hold: SP or SN follows the outputs after the edge, the switches did not open"
  else
    let hold_error = ((sp_a - sn_a) - (op_b - on_b)) * 1e3
    echo "hold_error_mv = $&hold_error"
  end
end
.endc

.end
