* dac_weights: trim DAC bit currents against their binary weights, outputs at the preamplifier's common mode

.param vout = 0.43
.param iunit = 13.9n
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param b4 = 0
.param b5 = 0
.param srch = 0
.csparam vhigh = {vdd}

* VBN from diode-connected unit devices at the bias's own current density (1 uA in 72)
ibn 0 vbn {4*iunit}
xd1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* outputs held where the preamplifier holds them
voutp outp 0 {vout}
voutn outn 0 {vout}

* code and SEARCH at VDDA levels, as the level shifters give them
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vt4 t4 0 {b4*vdd}
vt5 t5 0 {b5*vdd}
vt0b t0b 0 {(1 - b0)*vdd}
vt1b t1b 0 {(1 - b1)*vdd}
vt2b t2b 0 {(1 - b2)*vdd}
vt3b t3b 0 {(1 - b3)*vdd}
vt4b t4b 0 {(1 - b4)*vdd}
vt5b t5b 0 {(1 - b5)*vdd}
vse search 0 {srch*vdd}
vseb searchb 0 {(1 - srch)*vdd}

xdac 0 vbn outp outn t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b search searchb trim_dac

.control
set num_threads=1

* Steps 0-5 raise bit k alone, so OUTP carries bit k. Step 6 raises every bit and SEARCH,
* so OUTP carries the full scale and OUTN the SEARCH unit alone.
let fromp = vector(7)*0
let fromn = vector(7)*0
let step = 0
while step lt 7
  let k = 0
  while k lt 6
    let high = (k eq step) | (step eq 6)
    alterparam b$&k = $&high
    let k = k + 1
  end
  let high = step eq 6
  alterparam srch = $&high

  setplot const
  destroy all
  reset
  op
  let sink_p = -i(voutp)
  let sink_n = -i(voutn)
  set got_p = "$&sink_p"
  set got_n = "$&sink_n"
  setplot const
  let value_p = -1e30
  let value_n = -1e30
  let value_p = $got_p
  let value_n = $got_n
  if value_p lt -1e29 | value_n lt -1e29
    echo "dac_weights: no operating point in step $&step"
    quit 1
  end
  let fromp[step] = value_p
  let fromn[step] = value_n
  let step = step + 1
end

* One LSB is the full scale over 63, so the errors are end-point errors
let lsb = fromp[6]/63
if lsb le 1p
  echo "dac_weights: full scale of $&fromp[6] A is no current"
  quit 1
end
let worst = 0
let k = 0
while k lt 6
  let error = fromp[k]/lsb - 2^k
  echo "error_lsb_bit$&k = $&error"
  if abs(error) gt worst
    let worst = abs(error)
  end
  let k = k + 1
end
let error = fromn[6]/lsb - 1
echo "error_lsb_search = $&error"
if abs(error) gt worst
  let worst = abs(error)
end
let lsb_na = lsb*1e9
echo "lsb_na = $&lsb_na"
echo "worst_error_lsb = $&worst"
.endc
.end
