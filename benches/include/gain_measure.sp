* differential DC gain and output common mode of v(outp) - v(outn) over the parameter vdiff

.control
set num_threads=1

* gain and common mode from two operating points 1 mV either side of zero
let swing = 1m
let outputs = vector(2)*0
let common = 0
let side = 0
while side lt 2
  let input = swing*(2*side - 1)
  alterparam vdiff = $&input
  setplot const
  destroy all
  reset
  op
  let difference = v(outp) - v(outn)
  let middle = (v(outp) + v(outn))/2
  set got_difference = "$&difference"
  set got_middle = "$&middle"
  setplot const
  let value = -1e30
  let value = $got_difference
  if value lt -1e29
    echo "gain: no operating point at $&input V"
    quit 1
  end
  let outputs[side] = value
  let common = common + $got_middle/2
  let side = side + 1
end

let gain = (outputs[1] - outputs[0])/(2*swing)
let output_cm_mv = common*1e3
echo "output_cm_mv = $&output_cm_mv"
echo "gain = $&gain"
.endc
