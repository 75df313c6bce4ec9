* trim_search views: RTL through d_cosim and gate level on sky130_fd_sc_hd, one DOUT pattern

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/trim_search_rtl.spice
.include $ROOT/build/logic/trim_search_gl.spice

.param vccd = 1.8
.csparam vccd = {vccd}
.temp 27

* At the default reltol of 1e-3 with the gate-level view alone, ngspice steps over
* flip-flop transitions and the counter skips states, so reltol is tightened as in signoff.
.option reltol=1e-4 klu

* Rising edges at 0.5 us + k us, so falling edge n after the release at 2.25 us is at
* 2 us + n us. The search reads falling edges 23 to 28 and DOUT changes 50 ns after each
* rising edge, so the pattern 1 0 1 1 0 1 gives code 45, and THR = 2 makes it 47.
* Neighbouring decisions are 0, so a search shifted by one clock ends elsewhere.
vclk clk_src 0 pulse(0 {vccd} 0.5u 2n 2n {0.5u-2n} 1u)
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {vccd} 2.25u {vccd} 2.252u 0)
rpd pd_src pd 100
vdout dout_src 0 pwl(0 0 24.55u 0 24.552u {vccd} 25.55u {vccd} 25.552u 0 26.55u 0 26.552u {vccd}
+ 28.55u {vccd} 28.552u 0 29.55u 0 29.552u {vccd} 30.55u {vccd} 30.552u 0)
rdout dout_src dout 100
rthr1 thr1 vccd_rtl 1k
rthr0 thr0 0 1k

* one supply for each view
vccd_rtl vccd_rtl 0 {vccd}
vccd_gl  vccd_gl  0 {vccd}

xrtl clk pd dout thr0 thr1 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 rsearch rready
+ vccd_rtl 0 trim_search_rtl
xgl clk pd dout thr0 thr1 gtrim0 gtrim1 gtrim2 gtrim3 gtrim4 gtrim5 gsearch gready
+ vccd_gl 0 trim_search_gl

* level shifter inputs as loads
crtrim0 rtrim0 0 2f
crtrim1 rtrim1 0 2f
crtrim2 rtrim2 0 2f
crtrim3 rtrim3 0 2f
crtrim4 rtrim4 0 2f
crtrim5 rtrim5 0 2f
crsearch rsearch 0 2f
crready rready 0 2f
cgtrim0 gtrim0 0 2f
cgtrim1 gtrim1 0 2f
cgtrim2 gtrim2 0 2f
cgtrim3 gtrim3 0 2f
cgtrim4 gtrim4 0 2f
cgtrim5 gtrim5 0 2f
cgsearch gsearch 0 2f
cgready gready 0 2f

.control
set num_threads=1
save v(rtrim0) v(rtrim1) v(rtrim2) v(rtrim3) v(rtrim4) v(rtrim5) v(rsearch) v(rready)
+ v(gtrim0) v(gtrim1) v(gtrim2) v(gtrim3) v(gtrim4) v(gtrim5) v(gsearch) v(gready)
+ i(vccd_gl)
tran 10n 33u

let vh = vccd/2
let errors = 0
let ready_expected = 31u
let code_expected = 47

foreach view r g
  * READY: once, on falling edge 29
  let tready = -1
  meas tran tready when v({$view}ready)=vh rise=1
  if tready < 0
    echo "views: $view READY never rose"
    let errors = errors + 1
  else
    let ready_us = tready*1e6
    echo "{$view}_ready_us = $&ready_us"
    if abs(tready - ready_expected) > 20n
      echo "views: $view READY at $&ready_us us, expected 31"
      let errors = errors + 1
    end
  end

  * reset code 32 with SEARCH high, and the final code with SEARCH low
  let code_reset = 0
  let code_final = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    let level = -1
    meas tran level find v({$view}trim{$bit}) at=1.5u
    let code_reset = code_reset + weight*(level gt vh)
    let level = -1
    meas tran level find v({$view}trim{$bit}) at=32.5u
    if level lt -0.5
      echo "views: $view TRIM$bit not measured"
      let errors = errors + 1
    end
    let code_final = code_final + weight*(level gt vh)
    let weight = 2*weight
  end
  echo "{$view}_trim_reset = $&code_reset"
  echo "{$view}_trim = $&code_final"
  if code_reset <> 32
    echo "views: $view TRIM in reset is $&code_reset, expected 32"
    let errors = errors + 1
  end
  if code_final <> code_expected
    echo "views: $view TRIM is $&code_final, expected 47"
    let errors = errors + 1
  end

  let level_search = -1
  meas tran level_search find v({$view}search) at=20u
  let level_data = -1
  meas tran level_data find v({$view}search) at=32.5u
  if level_search lt vh
    echo "views: $view SEARCH low during the search"
    let errors = errors + 1
  end
  if level_data gt vh
    echo "views: $view SEARCH high after the search"
    let errors = errors + 1
  end
end

* gate-level supply current, averaged over the search clocks
meas tran igl avg i(vccd_gl) from=24u to=30u
let ivccd_gl_ua = -igl*1e6
echo "gl_ivccd_search_ua = $&ivccd_gl_ua"

echo "errors = $&errors"
if errors > 0
  quit 1
end
quit 0
.endc
.end
