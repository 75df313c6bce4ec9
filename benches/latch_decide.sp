* latch_decide: the latch, its inputs held by the sampler, decision time at 1 mV
*
* OUTP and OUTN sit 1 mV apart about the second preamplifier stage's 0.49 V output common
* mode, each through that stage's 500 kOhm load with 15 fF, as in the sampler's own bench,
* and the sampler holds SP and SN for the latch as in the macro, with the comparator's wire
* estimates, so the latch's own kickback on them counts. CLK comes at
* VDDA levels with 0.5 ns edges and the sampler makes LCLK from it. OUTP is above OUTN
* for the edge at 1 us and below it for the edge at 2 us. The sources swap at 1.7 us,
* while the switches track, away from the clock's edges. DOUT_A drives 5 fF (the level
* shifter).
*
* Figures:
*   decide_p_ns, decide_n_ns  LCLK rising through VDDA/2 to DECIDED rising through VDDA/2,
*                             at +1 mV and at -1 mV
*   decide_ns                 the longer of the two, judged; printed only when DOUT_A
*                             reads 1 after the first decision and 0 after the second

.param vcm = 0.49
.param vd = 1m
.csparam vhalf = {vdd/2}

vdda vdda 0 {vdd}
vpd pd 0 0

vsp outp_src 0 pwl(0 {vcm + vd/2} 1.7u {vcm + vd/2} 1.701u {vcm - vd/2})
vsn outn_src 0 pwl(0 {vcm - vd/2} 1.7u {vcm - vd/2} 1.701u {vcm + vd/2})
rsp outp_src outp 500k noisy=0
rsn outn_src outn 500k noisy=0
cop outp 0 15f
con outn 0 15f

vclk clk 0 pulse(0 {vdd} 1u 0.5n 0.5n 499.5n 1u)

xsam vdda 0 outp outn sp sn clk decided lclk sampler
xl vdda 0 sp sn lclk pd dout_a decided latch
cdout dout_a 0 5f

* wire estimates, as in the comparator
cw_outp    outp    0 3f
cw_outn    outn    0 3f
cw_sp      sp      0 2f
cw_sn      sn      0 2f
cw_lclk    lclk    0 2f
cw_decided decided 0 2f

.control
set num_threads=1
tran 0.05n 2.3u
let tl1 = -1
let td1 = -1
let tl2 = -1
let td2 = -1
meas tran tl1 when v(lclk)=$&vhalf rise=1
meas tran td1 when v(decided)=$&vhalf rise=1
meas tran tl2 when v(lclk)=$&vhalf rise=2
meas tran td2 when v(decided)=$&vhalf rise=2
meas tran d1 find v(dout_a) at=1.3u
meas tran d2 find v(dout_a) at=2.3u
if tl1 < 0 | td1 < 0 | tl2 < 0 | td2 < 0
  echo "latch_decide: LCLK or DECIDED did not rise through VDDA/2 twice"
else
  let dp = (td1 - tl1) * 1e9
  let dn = (td2 - tl2) * 1e9
  echo "decide_p_ns = $&dp"
  echo "decide_n_ns = $&dn"
  if d1 < vhalf
    echo "latch_decide: DOUT_A low after +1 mV"
  else
    if d2 > vhalf
      echo "latch_decide: DOUT_A high after -1 mV"
    else
      let worst = dp
      if dn > dp
        let worst = dn
      end
      echo "decide_ns = $&worst"
    end
  end
end
.endc

.end
