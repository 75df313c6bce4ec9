* kickback measure, known answer: 0.7 mV on INP in the second window wins over 0.4 mV on INN

vsrcp srcp 0 0.28
vsrcn srcn 0 0.28
* INP: 0.7 mV up in window m300, 5 mV between windows that must not count
vkp inp srcp pwl(0 0 2.5u 0 2.6u 5m 2.7u 0 4.2u 0 4.3u 0.7m 4.4u 0 10u 0)
* INN: 0.4 mV down in window p300
vkn inn srcn pwl(0 0 1.2u 0 1.3u -0.4m 1.4u 0 10u 0)
* outputs: 30 mV pulse on OUTP in window p1, 12 mV dip on OUTN in window m300
vop outp 0 pwl(0 0.4 6.2u 0.4 6.3u 0.43 6.4u 0.4 10u 0.4)
von outn 0 pwl(0 0.4 4.6u 0.4 4.7u 0.388 4.8u 0.4 10u 0.4)
rp inp 0 1meg
rn inn 0 1meg

.control
set num_threads=1
tran 10n 8u
let kick_p = v(inp) - v(srcp)
let kick_n = v(inn) - v(srcn)
let out_p = v(outp)
let out_n = v(outn)
compose kb_start values 1u 4u 6u
let kb_len = 1.5u
set kb_levels = ( p300 m300 p1 )
.endc

.include benches/include/kickback_measure.sp

.control
let expect = 0.7
if abs(peak_mv - expect) > 0.01
  echo "FAIL: peak_mv $&peak_mv, expected $&expect"
  quit 1
end
if abs(kb_window_mv - 0) > 0.001
  echo "FAIL: window p1 should see no kick, got $&kb_window_mv"
  quit 1
end
if abs(kb_outp_mv - 30) > 0.1 | abs(kb_outn_mv) > 0.001
  echo "FAIL: p1 output steps $&kb_outp_mv $&kb_outn_mv, expected 30 and 0"
  quit 1
end
echo "PASS comp_kickback_known"
quit 0
.endc
.end
