* kickback measure, must fail: a 3 V excursion on INP is no kickback, the input is garbled

vsrcp srcp 0 0.28
vkp inp srcp pwl(0 0 1.2u 0 1.3u 3 1.4u 0 10u 0)
vop outp 0 0.4
rp inp 0 1meg

.control
set num_threads=1
tran 10n 8u
let kick_p = v(inp) - v(srcp)
let kick_n = 0 * kick_p
let out_p = v(outp)
let out_n = v(outp)
compose kb_start values 1u 4u 6u
let kb_len = 1.5u
set kb_levels = ( p300 m300 p1 )
.endc

.include benches/include/kickback_measure.sp

.control
echo "peak_mv was printed for a garbled input"
quit 0
.endc
.end
