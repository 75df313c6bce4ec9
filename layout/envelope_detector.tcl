# envelope_detector: follower and replica in common centroid, interdigitated gate bias bars, MIM caps in mirrored pairs

# Sizes, as in the schematic, with each 250 um bias resistor drawn as five bars
set follower_w 5.0
set follower_l 2.0
set sink_w 1.5
set sink_l 2.0
set bias_l 50.0
set cap_side 22.2

# Gate bias bars from left to right, a dummy at each end. P bars make the GP chain and N bars
# the GN chain. The order is its own mirror image with P and N exchanged, so the two chains
# see the same neighbours.
set bar_order {dummy P P N N P P N N P P N N P P N N P P N N dummy}
set bar_pitch 0.83

# Rows and columns. The follower row sits at y = 0 between the coupling caps, the bias bars
# below it, the filter caps beside the bars and the sinks across the bottom.
set bars_y -29.9
set cap_x 23.63
set coupling_y 1.0
set filter_y -30.0
set sink_y -62.0
set sink_pitch 3.9
set sink_rows 4
set out_x 10.0
set plate_x 11.0
set edge 36.7
set top 14.0
set bottom -75.8

proc rect {layer x1 y1 x2 y2} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  label $name c $layer
}

proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc via3 {x y} { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# Metal pads and cuts from one layer up to another at (x, y)
proc stack {x y from to} {
  set layers {m1 m2 m3 m4}
  set pads {0.2 0.2 0.25 0.3}
  for {set i [lsearch $layers $from]} {$i <= [lsearch $layers $to]} {incr i} {
    set half [lindex $pads $i]
    rect [lindex $layers $i] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$i < [lsearch $layers $to]} { via[expr {$i + 1}] $x $y }
  }
}

# A row of NMOS fingers on one diffusion of the given kind. The list alternates contact nets
# and gates, each gate given as {net up|down}. Every contact gets li and a metal1 strap; every
# gate runs up or down to a poly contact. Returns the contact and gate centres.
proc fingers {x y width length layout diff contact} {
  set pitch [expr {$length + 0.43}]
  set count [expr {([llength $layout] - 1) / 2}]
  set right [expr {$x + 0.06 + $count * $pitch + 0.23}]
  rect $diff $x $y $right [expr {$y + $width}]
  set contacts {}
  set gates {}
  for {set i 0} {$i <= $count} {incr i} {
    set left [expr {$x + 0.06 + $i * $pitch}]
    rect $contact $left [expr {$y + 0.06}] [expr {$left + 0.17}] [expr {$y + $width - 0.06}]
    rect li $left [expr {$y - 0.02}] [expr {$left + 0.17}] [expr {$y + $width + 0.02}]
    rect mcon $left [expr {$y + 0.15}] [expr {$left + 0.17}] [expr {$y + $width - 0.15}]
    rect m1 [expr {$left - 0.06}] [expr {$y + 0.09}] [expr {$left + 0.23}] [expr {$y + $width - 0.09}]
    lappend contacts [expr {$left + 0.085}]
    if {$i == $count} break
    lassign [lindex $layout [expr {2 * $i + 1}]] net direction
    set gate [expr {$left + 0.3}]
    set middle [expr {$gate + $length / 2.0}]
    lappend gates $middle
    if {$direction eq "up"} {
      rect poly $gate [expr {$y - 0.13}] [expr {$gate + $length}] [expr {$y + $width + 0.6}]
      set contact_y [expr {$y + $width + 0.35}]
    } else {
      rect poly $gate [expr {$y - 0.6}] [expr {$gate + $length}] [expr {$y + $width + 0.13}]
      set contact_y [expr {$y - 0.52}]
    }
    rect pc [expr {$middle - 0.085}] $contact_y [expr {$middle + 0.085}] [expr {$contact_y + 0.17}]
    rect li [expr {$middle - 0.085}] [expr {$contact_y - 0.08}] [expr {$middle + 0.085}] [expr {$contact_y + 0.25}]
  }
  return [list $contacts $gates]
}

# Contacts of one net, from the row's list
proc on_net {layout contacts name} {
  set on {}
  foreach {net gate} $layout contact $contacts { if {$net eq $name} { lappend on $contact } }
  return $on
}

# Gate line: mcon on every listed gate contact and a metal1 line through them
proc gate_line {gates y x1 x2} {
  foreach gate $gates {
    rect mcon [expr {$gate - 0.085}] [expr {$y - 0.085}] [expr {$gate + 0.085}] [expr {$y + 0.085}]
  }
  rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Dummy gate tied with li to the contact beside it, the tie at y and the contact strip
# reaching it from the row edge at reach
proc tie_dummy {gate contact y reach} {
  set low [expr {min($gate, $contact) - 0.085}]
  set high [expr {max($gate, $contact) + 0.085}]
  rect li $low [expr {$y - 0.165}] $high [expr {$y + 0.165}]
  rect li [expr {$contact - 0.085}] [expr {min($y, $reach)}] [expr {$contact + 0.085}] [expr {max($y, $reach)}]
}

# Strap-to-line cuts: metal2 line over a row, via1 on each listed contact
proc strap_line {contacts y x1 x2} {
  foreach contact $contacts { via1 $contact $y }
  rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# P-tap strip of the given kinds, li and metal1
proc ptap {x1 y1 x2 y2 {diff psd} {contact psc}} {
  rect $diff $x1 $y1 $x2 $y2
  rect li $x1 $y1 $x2 $y2
  rect m1 $x1 $y1 $x2 $y2
  if {$x2 - $x1 > $y2 - $y1} {
    set middle [expr {($y1 + $y2) / 2}]
    rect $contact [expr {$x1 + 0.1}] [expr {$middle - 0.085}] [expr {$x2 - 0.1}] [expr {$middle + 0.085}]
    rect mcon [expr {$x1 + 0.15}] [expr {$middle - 0.085}] [expr {$x2 - 0.15}] [expr {$middle + 0.085}]
  } else {
    set middle [expr {($x1 + $x2) / 2}]
    rect $contact [expr {$middle - 0.085}] [expr {$y1 + 0.1}] [expr {$middle + 0.085}] [expr {$y2 - 0.1}]
    rect mcon [expr {$middle - 0.085}] [expr {$y1 + 0.15}] [expr {$middle + 0.085}] [expr {$y2 - 0.15}]
  }
}

# One MIM capacitor in its own cell, so that two of the four can be mirror images
proc mim_cell {name size} {
  file delete -force $name.mag
  load $name -force
  box 0 0 0 0
  set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
  dict set parameters w $size
  dict set parameters l $size
  sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
}

mim_cell envelope_detector_cap $cap_side

# Gate bias bars: one row from the kit's generator in its own cell, wired in the top cell
file delete -force envelope_detector_bars.mag
load envelope_detector_bars -force
box 0 0 0 0
set parameters [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set parameters w 0.35
dict set parameters l $bias_l
dict set parameters nx [llength $bar_order]
dict set parameters guard 0
sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters

file delete -force envelope_detector.mag
load envelope_detector -force

# Follower row, thick oxide: D A B B A D, A is MDP (GP, INP) and B is MDN (GN, INN). The
# drains are shared on VDDA, and the end dummies are shorted to INP.
set layout {INP {INP down} INP {GP up} VDDA {GN down} INN {GN down} VDDA {GP up} INP {INP down} INP}
set pitch [expr {$follower_l + 0.43}]
set row_length [expr {0.06 + ([llength $layout] - 1) / 2 * $pitch + 0.23}]
set row_x [expr {-$row_length / 2}]
lassign [fingers $row_x 0 $follower_w $follower_l $layout mvndiff mvndc] contacts gates

set gp {}
set gn {}
foreach {net gate} $layout center [concat $gates {{}}] {
  if {$gate eq ""} continue
  switch [lindex $gate 0] {
    GP { lappend gp $center }
    GN { lappend gn $center }
  }
}
set up_y [expr {$follower_w + 0.435}]
set down_y -0.435
gate_line $gp $up_y -[expr {$plate_x + 0.2}] [expr {[lindex $gp end] + 0.2}]
gate_line $gn $down_y [expr {[lindex $gn 0] - 0.2}] [expr {$plate_x + 0.2}]
tie_dummy [lindex $gates 0] [lindex $contacts 0] $down_y 0
tie_dummy [lindex $gates end] [lindex $contacts end] $down_y 0

# Source and drain lines: INP out to the left, INN to the right, VDDA up the axis
strap_line [on_net $layout $contacts INP] 4.3 -[expr {$out_x + 0.2}] [expr {[lindex $contacts end] + 0.2}]
strap_line [on_net $layout $contacts VDDA] 2.5 [expr {[lindex $contacts 2] - 0.2}] [expr {[lindex $contacts 4] + 0.2}]
strap_line [on_net $layout $contacts INN] 0.7 [expr {[lindex $contacts 3] - 0.2}] [expr {$out_x + 0.2}]
via2 -$out_x 4.3
via2 $out_x 0.7
via2 0 2.5
rect m3 -0.25 2.25 0.25 $top

# Thick-oxide taps above and below the row, metal1 on VSS
ptap -9.0 6.1 9.0 6.6 mvpsd mvpsc
ptap -9.0 -1.6 9.0 -1.1 mvpsd mvpsc
foreach x {-5.5 5.5} { rect m1 [expr {$x - 0.15}] 6.4 [expr {$x + 0.15}] [expr {$top - 0.3}] }

# Gate bias bars, wired below as two chains
box values 0 0 0 0
getcell envelope_detector_bars child 0 0 parent 0um ${bars_y}um

set bar_count [llength $bar_order]
set bars {}
for {set i 0} {$i < $bar_count} {incr i} {
  lappend bars [expr {($i - ($bar_count - 1) / 2.0) * $bar_pitch}]
}
set pad_top [expr {$bars_y + $bias_l / 2 + 2.05}]
set pad_bottom [expr {$bars_y - $bias_l / 2 - 2.05}]
set via_top [expr {$pad_top - 1.0}]
set via_bottom [expr {$pad_bottom + 1.0}]

proc bar_x {i} { global bars; return [lindex $bars $i] }
proc pad_up {i y} {
  global via_top
  set x [bar_x $i]
  rect m1 [expr {$x - 0.125}] $via_top [expr {$x + 0.125}] $y
}
proc pad_down {i y} {
  global via_bottom
  set x [bar_x $i]
  rect m1 [expr {$x - 0.125}] $y [expr {$x + 0.125}] $via_bottom
}
proc pad_via {i y} {
  set x [bar_x $i]
  rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
  via1 $x $y
}

# Chains, P: VB 18 17 14 13 10 | RP | 9 6 5 2 1 GP, N: VB 3 4 7 8 11 | RN | 12 15 16 19 20 GN.
# Below the bars every jumper joins neighbours. Above them the P jumpers are in metal1 and
# the N jumpers in metal2, since each pair of them overlaps.
foreach {left right} {1 2 5 6 9 10 13 14 17 18 3 4 7 8 11 12 15 16 19 20} {
  set y [expr {$pad_bottom - 0.8}]
  pad_down $left [expr {$y - 0.15}]
  pad_down $right [expr {$y - 0.15}]
  rect m1 [bar_x $left] [expr {$y - 0.15}] [bar_x $right] [expr {$y + 0.15}]
}
set hop_y [expr {$pad_top + 0.8}]
foreach {left right} {2 5 6 9 10 13 14 17} {
  pad_up $left [expr {$hop_y + 0.15}]
  pad_up $right [expr {$hop_y + 0.15}]
  rect m1 [bar_x $left] [expr {$hop_y - 0.15}] [bar_x $right] [expr {$hop_y + 0.15}]
}
foreach {left right} {4 7 8 11 12 15 16 19} {
  pad_via $left $via_top
  pad_via $right $via_top
  foreach i [list $left $right] {
    rect m2 [expr {[bar_x $i] - 0.15}] [expr {$via_top - 0.2}] [expr {[bar_x $i] + 0.15}] [expr {$hop_y + 0.15}]
  }
  rect m2 [bar_x $left] [expr {$hop_y - 0.15}] [bar_x $right] [expr {$hop_y + 0.15}]
}

# VB to the chain heads in metal3, then down the axis
foreach i {3 18} {
  pad_via $i $via_top
  stack [bar_x $i] $via_top m2 m3
}
rect m3 [bar_x 3] [expr {$via_top - 0.15}] [bar_x 18] [expr {$via_top + 0.15}]
rect m3 -0.25 $bottom 0.25 [expr {$via_top + 0.15}]

# Chain ends out to the coupling caps' bottom plates in metal2
foreach {bar side} {1 -1 20 1} {
  pad_via $bar $via_top
  set x [bar_x $bar]
  rect m2 [expr {min($x, $side * $plate_x) - 0.2}] [expr {$via_top - 0.2}] [expr {max($x, $side * $plate_x) + 0.2}] [expr {$via_top + 0.2}]
  stack [expr {$side * $plate_x}] $via_top m2 m3
}

# Dummy bars: upper ends to the follower's lower tap, lower ends to a VSS line across the block
set vss_y [expr {$pad_bottom - 2.0}]
foreach bar [list 0 [expr {$bar_count - 1}]] {
  pad_up $bar -1.2
  pad_down $bar [expr {$vss_y - 0.15}]
}
rect m1 -$edge [expr {$vss_y - 0.15}] $edge [expr {$vss_y + 0.15}]

# Gate lines out to the coupling caps
stack -$plate_x $up_y m1 m3
stack $plate_x $down_y m1 m3

# Capacitors by centre: coupling caps beside the follower with their bottom-plate strips
# facing the axis, filter caps beside the bars with theirs facing out
foreach {x y orientation} [list \
    -$cap_x $coupling_y 0 \
    $cap_x $coupling_y h \
    -$cap_x $filter_y h \
    $cap_x $filter_y 0] {
  box values 0 0 0 0
  getcell envelope_detector_cap $orientation child 0 0 parent ${x}um ${y}um
}
set plate_inner [expr {$cap_x - 12.03}]

# Coupling caps: bottom plates (GP, GN) reach the gate stacks in metal3
foreach {side gate_y} [list -1 $up_y 1 $down_y] {
  foreach y [list $gate_y $via_top] {
    rect m3 [expr {min($side * $plate_inner, $side * $plate_x) - 0.25}] [expr {$y - 0.25}] \
      [expr {max($side * $plate_inner, $side * $plate_x) + 0.25}] [expr {$y + 0.25}]
  }
}

# RF_IN leaves the left top plate straight up, and the right top plate goes the same way to VSS
set plate_top [expr {$coupling_y + 10.9}]
rect m4 [expr {-$cap_x - 1.0}] [expr {$plate_top - 1.0}] [expr {-$cap_x + 1.0}] $top
rect m4 [expr {$cap_x - 1.0}] [expr {$plate_top - 1.0}] [expr {$cap_x + 1.0}] [expr {$top - 0.3}]
stack $cap_x [expr {$top - 0.3}] m1 m4

# Filter caps: top plates to the INP and INN verticals through metal4, bottom plates to VSS
foreach side {-1 1} {
  set inner [expr {$side * ($plate_inner + 2.0)}]
  rect m4 [expr {min($inner, $side * $out_x) - 0.3}] [expr {$filter_y - 1.0}] \
    [expr {max($inner, $side * $out_x) + 0.3}] [expr {$filter_y + 1.0}]
  via3 [expr {$side * $out_x}] $filter_y
  set outer [expr {$side * ($cap_x + 12.03)}]
  rect m3 [expr {min($outer, $side * $edge) - 0.2}] [expr {$filter_y - 0.4}] \
    [expr {max($outer, $side * $edge) + 0.2}] [expr {$filter_y + 0.4}]
  stack [expr {$side * $edge}] $filter_y m1 m3
}

# Outputs down each side in metal3, to the sinks and the lower edge
rect m3 [expr {-$out_x - 0.25}] $bottom [expr {-$out_x + 0.25}] 4.55
rect m3 [expr {$out_x - 0.25}] $bottom [expr {$out_x + 0.25}] 0.95

# Sinks: 24 VBN units a row with a dummy at each end, drains alternating between INP and INN.
# Rows 0 and 3 start with INP and rows 1 and 2 with INN, so both sides share one centroid.
set pitch [expr {$sink_l + 0.43}]
set vbn_x -33.0
for {set row 0} {$row < $sink_rows} {incr row} {
  set y [expr {$sink_y - $row * $sink_pitch}]
  set first [expr {$row == 0 || $row == $sink_rows - 1 ? "INP" : "INN"}]
  set second [expr {$first eq "INP" ? "INN" : "INP"}]
  set layout {VSS {VSS up} VSS}
  for {set unit 0} {$unit < 12} {incr unit} {
    lappend layout {VBN up} [expr {$unit % 2 == 0 ? $first : $second}] {VBN up} VSS
  }
  lappend layout {VSS up} VSS
  set row_length [expr {0.06 + ([llength $layout] - 1) / 2 * $pitch + 0.23}]
  set row_x [expr {-$row_length / 2}]
  lassign [fingers $row_x $y $sink_w $sink_l $layout ndiff ndc] contacts gates

  set line_y [expr {$y + $sink_w + 0.435}]
  gate_line [lrange $gates 1 end-1] $line_y [expr {$vbn_x - 0.2}] [expr {[lindex $gates end-1] + 0.2}]
  tie_dummy [lindex $gates 0] [lindex $contacts 0] $line_y [expr {$y + $sink_w}]
  tie_dummy [lindex $gates end] [lindex $contacts end] $line_y [expr {$y + $sink_w}]
  via1 $vbn_x $line_y

  strap_line [on_net $layout $contacts INP] [expr {$y + 0.45}] [expr {[lindex $contacts 0] - 0.2}] [expr {[lindex $contacts end] + 0.2}]
  strap_line [on_net $layout $contacts INN] [expr {$y + 1.05}] [expr {[lindex $contacts 0] - 0.2}] [expr {[lindex $contacts end] + 0.2}]
  via2 -$out_x [expr {$y + 0.45}]
  via2 $out_x [expr {$y + 1.05}]

  # VSS strips run down into a tap rail under the row
  foreach contact [on_net $layout $contacts VSS] {
    rect m1 [expr {$contact - 0.145}] [expr {$y - 0.6}] [expr {$contact + 0.145}] [expr {$y + 0.3}]
  }
  ptap [expr {$row_x - 0.3}] [expr {$y - 0.95}] [expr {$row_x + $row_length + 0.3}] [expr {$y - 0.35}]
  rect m1 -$edge [expr {$y - 0.8}] $edge [expr {$y - 0.5}]
}
rect m2 [expr {$vbn_x - 0.2}] $bottom [expr {$vbn_x + 0.2}] [expr {$sink_y + $sink_w + 0.635}]

# Substrate ring, metal1 on top, VSS
ptap [expr {-$edge - 0.3}] [expr {$bottom}] [expr {$edge + 0.3}] [expr {$bottom + 0.6}]
ptap [expr {-$edge - 0.3}] [expr {$top - 0.6}] [expr {$edge + 0.3}] $top
ptap [expr {-$edge - 0.3}] $bottom [expr {-$edge + 0.3}] $top
ptap [expr {$edge - 0.3}] $bottom [expr {$edge + 0.3}] $top

# Ports
pin RF_IN metal4 [expr {-$cap_x - 1.0}] [expr {$top - 0.6}] [expr {-$cap_x + 1.0}] $top
pin VDDA metal3 -0.25 [expr {$top - 0.6}] 0.25 $top
pin VSS metal1 [expr {-$edge - 0.3}] $bottom [expr {-$edge + 0.3}] [expr {$bottom + 0.6}]
pin VB metal3 -0.25 $bottom 0.25 [expr {$bottom + 0.6}]
pin VBN metal2 [expr {$vbn_x - 0.2}] $bottom [expr {$vbn_x + 0.2}] [expr {$bottom + 0.6}]
pin INP metal3 [expr {-$out_x - 0.25}] $bottom [expr {-$out_x + 0.25}] [expr {$bottom + 0.6}]
pin INN metal3 [expr {$out_x - 0.25}] $bottom [expr {$out_x + 0.25}] [expr {$bottom + 0.6}]

select top cell
drc check
drc catchup
puts "envelope_detector DRC errors: [drc listall count total]"
gds write envelope_detector.gds
quit -noprompt
