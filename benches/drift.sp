* drift: a trim code found at 0 C against +7.6 mV of input offset, then applied at 10 C

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/crossings.spice

* Trials as in the offset bench. The temperature is set by the deck, not by the corner, and
* the trim step follows n kT/q while the offset does not, so the residual moves by about
* 7.6 mV x 10/273 between the two bisections.
.param vdiff = 0
.param input_offset = 7.6m
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param b4 = 0
.param b5 = 1
.param srch = 1
.csparam vdda = {vdd}

* 100 kOhm sources about the common mode, +7.6 mV held between them
.param vcm = 0.28
vsp src_p 0 {vcm + (vdiff + input_offset)/2}
vsn src_n 0 {vcm - (vdiff + input_offset)/2}
rsp src_p inp 100k
rsn src_n inn 100k

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* clock, PD low, trim code at logic levels
vclk clk_src 0 pulse(0 {vccd} 0.2u 2n 2n {0.5u-2n} 1u)
rclk clk_src clk 100
vpd pd 0 0
vt0 trim0 0 {b0*vccd}
vt1 trim1 0 {b1*vccd}
vt2 trim2 0 {b2*vccd}
vt3 trim3 0 {b3*vccd}
vt4 trim4 0 {b4*vccd}
vt5 trim5 0 {b5*vccd}
vse search 0 {srch*vccd}

xio clk pd trim0 trim1 trim2 trim3 trim4 trim5 search dout
+ clk_a pd_a pdb_a t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b search_a searchb_a dout_a
+ vdda vccd 0 crossings
xbias vdda 0 pd_a pdb_a vbp vbn vb bias
xcomp vdda 0 inp inn vbp vbn clk_a pd_a
+ t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b search_a searchb_a
+ dout_a decided comparator

.control
set num_threads=1
save v(dout_a)
let vh = vdda/2

* trials 0-5: successive approximation at 0 C, then SEARCH low and two bisections of the
* trip point with that code, at 0 C (trials 6-15) and at 10 C (trials 16-25)
let code = 0
let trial = 0
let lo = -5m
let hi = 5m
let n = 0
while n lt 26
  if n lt 6
    let trial = code + 2^(5 - n)
    let k = 0
    while k lt 6
      let bitk = floor(trial/2^k) - 2*floor(trial/2^(k+1))
      alterparam b$&k = $&bitk
      let k = k + 1
    end
  end
  if n eq 6
    let k = 0
    while k lt 6
      let bitk = floor(code/2^k) - 2*floor(code/2^(k+1))
      alterparam b$&k = $&bitk
      let k = k + 1
    end
    alterparam srch = 0
    echo "trim_code = $&code"
  end
  if n eq 16
    if hi ge 5m | lo le -5m
      echo "drift: trip point at 0 C beyond +-5 mV"
      quit 1
    end
    let residual_0c_mv = (lo + hi)/2*1e3
    let lo = -5m
    let hi = 5m
  end
  if n ge 6
    let mid = (lo + hi)/2
    alterparam vdiff = $&mid
  end

  reset
  if n lt 16
    option temp=0
  else
    option temp=10
  end
  tran 5n 0.35u
  let bit = -1e30
  meas tran bit find v(dout_a) at=0.3u
  set bits = "$&bit"
  setplot const
  let decision = $bits
  if decision lt -1e29
    echo "drift: no decision in trial $&n"
    quit 1
  end
  let one = decision gt vh

  if n lt 6
    if one
      let code = trial
    end
  else
    if one
      let hi = mid
    else
      let lo = mid
    end
  end
  let n = n + 1
end
if hi ge 5m | lo le -5m
  echo "drift: trip point at 10 C beyond +-5 mV"
  quit 1
end
let residual_10c_mv = (lo + hi)/2*1e3
echo "residual_0c_mv = $&residual_0c_mv"
echo "residual_10c_mv = $&residual_10c_mv"
.endc
.end
