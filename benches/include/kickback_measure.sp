* kickback figures from kick_p, kick_n, out_p, out_n over the windows in kb_start

.control
if $?kb_levels = 0
  echo "kickback: no window names in kb_levels"
  quit 1
end
let kb_last = time[length(time) - 1]
let kb_peak = 0
let kb_index = 0
foreach kb_level $kb_levels
  if kb_index >= length(kb_start)
    echo "kickback: more names than windows in kb_start"
    quit 1
  end
  let kb_from = kb_start[kb_index]
  let kb_to = kb_from + kb_len
  if kb_to > kb_last
    echo "kickback: window $kb_level ends after the simulation"
    quit 1
  end
  let kb_mask = (time ge kb_from) & (time le kb_to)
  let kb_points = mean(kb_mask) * length(kb_mask)
  if kb_points < 10
    echo "kickback: fewer than 10 points in window $kb_level"
    quit 1
  end

  * source nodes
  let kb_p = -1
  let kb_n = -1
  let kb_p = maximum(abs(kick_p) * kb_mask)
  let kb_n = maximum(abs(kick_n) * kb_mask)
  let kb_window = kb_p
  if kb_n > kb_p
    let kb_window = kb_n
  end
  if kb_p < 0 | kb_n < 0 | kb_window > 1
    echo "kickback: source-node data missing or above 1 V in window $kb_level"
    quit 1
  end
  let kb_window_mv = kb_window * 1e3
  echo "peak_{$kb_level}_mv = $&kb_window_mv"
  if kb_window > kb_peak
    let kb_peak = kb_window
  end

  * preamp outputs, peak to peak
  let kb_outp = -1
  let kb_outn = -1
  let kb_outp = maximum(out_p * kb_mask - 10 * (1 - kb_mask)) - minimum(out_p * kb_mask + 10 * (1 - kb_mask))
  let kb_outn = maximum(out_n * kb_mask - 10 * (1 - kb_mask)) - minimum(out_n * kb_mask + 10 * (1 - kb_mask))
  if kb_outp < 0 | kb_outn < 0 | kb_outp > 5 | kb_outn > 5
    echo "kickback: preamp output data missing or garbled in window $kb_level"
    quit 1
  end
  let kb_outp_mv = kb_outp * 1e3
  let kb_outn_mv = kb_outn * 1e3
  echo "outp_step_{$kb_level}_mv = $&kb_outp_mv"
  echo "outn_step_{$kb_level}_mv = $&kb_outn_mv"

  let kb_index = kb_index + 1
end
if kb_index = 0 | kb_index < length(kb_start)
  echo "kickback: window names and kb_start differ in number"
  quit 1
end
let peak_mv = kb_peak * 1e3
echo "peak_mv = $&peak_mv"
.endc
