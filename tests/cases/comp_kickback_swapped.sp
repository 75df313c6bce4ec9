* kickback measure, known answer with the worst on INN: 0.7 mV down on INN beats 0.4 mV up on INP

vsrcp srcp 0 0.28
vsrcn srcn 0 0.28
* INP: 0.4 mV up in window p300
vkp inp srcp pwl(0 0 1.2u 0 1.3u 0.4m 1.4u 0 10u 0)
* INN: 0.7 mV down in window m300, 5 mV between windows that must not count
vkn inn srcn pwl(0 0 2.5u 0 2.6u -5m 2.7u 0 4.2u 0 4.3u -0.7m 4.4u 0 10u 0)
vop outp 0 0.4
von outn 0 0.4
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
if abs(peak_mv - 0.7) > 0.01
  echo "FAIL: peak_mv $&peak_mv, expected 0.7"
  quit 1
end
echo "PASS comp_kickback_swapped"
quit 0
.endc
.end
