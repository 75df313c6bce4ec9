# gain_stage: PMOS pair in common centroid, tail row, interdigitated loads

# Sizes, as in the schematic
set tail_units 8
set tail_w 2.0
set tail_l 2.0
set pair_w 10.0
set pair_l 1.0
set pair_fingers 4
set load_w 0.35
set load_l 124.0

# Load bars from left to right, with a dummy at each end. N is the OUTN chain and P the
# OUTP chain. The order is its own mirror image with N and P exchanged, and both chains
# have their centroid on the axis.
set bar_order {dummy N P P N P N N P dummy}
set bar_pitch 0.83

# The long load bars put the pair and tail above them. The pair's n-well sits on TAIL and
# the tail's on VDDA, so the two wells are kept 1.5 um apart.
set pair_y 71.0
set tail_y 77.5
set edge 16.0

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

# A row of PMOS fingers on one diffusion. The list alternates contact nets and gates,
# each gate given as {net up|down}. Every contact gets li, a metal1 strap and its net
# recorded; every gate runs up or down to a poly contact. Returns the contact and gate
# centres.
proc fingers {x y width length layout} {
  set pitch [expr {$length + 0.43}]
  set count [expr {([llength $layout] - 1) / 2}]
  set right [expr {$x + 0.06 + $count * $pitch + 0.23}]
  rect pdiff $x $y $right [expr {$y + $width}]
  set contacts {}
  set gates {}
  for {set i 0} {$i <= $count} {incr i} {
    set left [expr {$x + 0.06 + $i * $pitch}]
    rect pdc $left [expr {$y + 0.06}] [expr {$left + 0.17}] [expr {$y + $width - 0.06}]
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

# Gate line: mcon on every listed gate contact and a metal1 line through them
proc gate_line {gates y x1 x2} {
  foreach gate $gates {
    rect mcon [expr {$gate - 0.085}] [expr {$y - 0.085}] [expr {$gate + 0.085}] [expr {$y + 0.085}]
  }
  rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Dummy gate tied to the contact beside it with li
proc tie_dummy {gate contact y} {
  set low [expr {min($gate, $contact) - 0.085}]
  set high [expr {max($gate, $contact) + 0.085}]
  rect li $low [expr {$y - 0.165}] $high [expr {$y + 0.165}]
  rect li [expr {$contact - 0.085}] [expr {$y - 0.165}] [expr {$contact + 0.085}] [expr {$y + 1.0}]
}

# Strap-to-line cuts: metal2 line over the row, via1 on each listed contact
proc strap_line {contacts y x1 x2} {
  foreach contact $contacts { via1 $contact $y }
  rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# N-tap strip beside a row, strapped in metal1
proc ntap {x y1 y2} {
  rect nsd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
  rect nsc [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
  rect li [expr {$x - 0.085}] [expr {$y1 + 0.02}] [expr {$x + 0.085}] [expr {$y2 - 0.02}]
  rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.15}] [expr {$x + 0.085}] [expr {$y2 - 0.15}]
  rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.09}] [expr {$x + 0.145}] [expr {$y2 - 0.09}]
}

# P-tap strip, li and metal1
proc ptap {x1 y1 x2 y2} {
  rect psd $x1 $y1 $x2 $y2
  rect li $x1 $y1 $x2 $y2
  rect m1 $x1 $y1 $x2 $y2
  if {$x2 - $x1 > $y2 - $y1} {
    set middle [expr {($y1 + $y2) / 2}]
    rect psc [expr {$x1 + 0.1}] [expr {$middle - 0.085}] [expr {$x2 - 0.1}] [expr {$middle + 0.085}]
    rect mcon [expr {$x1 + 0.15}] [expr {$middle - 0.085}] [expr {$x2 - 0.15}] [expr {$middle + 0.085}]
  } else {
    set middle [expr {($x1 + $x2) / 2}]
    rect psc [expr {$middle - 0.085}] [expr {$y1 + 0.1}] [expr {$middle + 0.085}] [expr {$y2 - 0.1}]
    rect mcon [expr {$middle - 0.085}] [expr {$y1 + 0.15}] [expr {$middle + 0.085}] [expr {$y2 - 0.15}]
  }
}

file delete -force gain_stage.mag
load gain_stage -force

# Loads: one row of bars from the kit's generator, wired below as two chains
box 0 0 0 0
set parameters [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set parameters w $load_w
dict set parameters l $load_l
dict set parameters nx [llength $bar_order]
dict set parameters guard 0
sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters

set bar_count [llength $bar_order]
set bars {}
for {set i 0} {$i < $bar_count} {incr i} {
  lappend bars [expr {($i - ($bar_count - 1) / 2.0) * $bar_pitch}]
}
set pad_top [expr {$load_l / 2 + 2.05}]
set pad_bottom [expr {-$pad_top}]

proc bar_x {i} { global bars; return [lindex $bars $i] }
proc pad_up {i y} {
  global pad_top
  set x [bar_x $i]
  rect m1 [expr {$x - 0.125}] [expr {$pad_top - 1.0}] [expr {$x + 0.125}] $y
}
proc pad_down {i y} {
  global pad_bottom
  set x [bar_x $i]
  rect m1 [expr {$x - 0.125}] $y [expr {$x + 0.125}] [expr {$pad_bottom + 1.0}]
}
proc pad_via {i y} {
  set x [bar_x $i]
  rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
  via1 $x $y
}

# Chains, N: OUTN 1 NN1 4 NN2 6 NN3 7 VSS, P: OUTP 8 NP1 5 NP2 3 NP3 2 VSS.
# Below the bars the inner jumpers (2-3, 6-7) sit above the outer ones (1-4, 5-8).
foreach {left right level} {2 3 -0.65 6 7 -0.65 1 4 -1.55 5 8 -1.55} {
  set y [expr {$pad_bottom + $level}]
  pad_down $left [expr {$y - 0.15}]
  pad_down $right [expr {$y - 0.15}]
  rect m1 [bar_x $left] [expr {$y - 0.15}] [bar_x $right] [expr {$y + 0.15}]
}

# Above the bars NN2 (4-6) is in metal1 and NP2 (3-5) in metal2, since the two cross.
set y [expr {$pad_top + 0.8}]
pad_up 4 [expr {$y + 0.15}]
pad_up 6 [expr {$y + 0.15}]
rect m1 [bar_x 4] [expr {$y - 0.15}] [bar_x 6] [expr {$y + 0.15}]
set via_y [expr {$pad_top - 1.0}]
pad_via 3 $via_y
pad_via 5 $via_y
set y [expr {$pad_top + 1.6}]
rect m2 [expr {[bar_x 3] - 0.15}] [expr {$via_y - 0.2}] [expr {[bar_x 3] + 0.15}] [expr {$y + 0.15}]
rect m2 [expr {[bar_x 5] - 0.15}] [expr {$via_y - 0.2}] [expr {[bar_x 5] + 0.15}] [expr {$y + 0.15}]
rect m2 [expr {[bar_x 3] - 0.15}] [expr {$y - 0.15}] [expr {[bar_x 5] + 0.15}] [expr {$y + 0.15}]

# VSS ends: bars 0 and 2 on the left, 7 and 9 on the right, and the dummies' lower ends
set vss_y [expr {$pad_top + 0.8}]
foreach {inner outer side} {2 0 -1 7 9 1} {
  pad_up $inner [expr {$vss_y + 0.15}]
  pad_up $outer [expr {$vss_y + 0.15}]
  rect m1 [expr {$side * $edge}] [expr {$vss_y - 0.15}] [bar_x $inner] [expr {$vss_y + 0.15}]
  set y [expr {$pad_bottom - 2.3}]
  pad_down $outer [expr {$y - 0.15}]
  rect m1 [expr {$side * $edge}] [expr {$y - 0.15}] [bar_x $outer] [expr {$y + 0.15}]
}

# Output ends rise in metal2 past the VSS line, then turn outwards in metal3
set out_y [expr {$pad_top + 3.0}]
foreach {bar side} {1 -1 8 1} {
  pad_via $bar $via_y
  set x [bar_x $bar]
  rect m2 [expr {$x - 0.15}] [expr {$via_y - 0.2}] [expr {$x + 0.15}] [expr {$out_y + 0.2}]
  via2 $x $out_y
  rect m3 [expr {min($x, $side * 9.5) - 0.2}] [expr {$out_y - 0.2}] [expr {max($x, $side * 9.5) + 0.2}] [expr {$out_y + 0.2}]
}

# Input pair: D A A B B B B A A D on one diffusion, A is M1 (INP, OUTN), B is M2 (INN, OUTP)
set finger_w [expr {$pair_w / $pair_fingers}]
set half_fingers [expr {$pair_fingers / 2}]
set layout [list TAIL {TAIL down} TAIL]
set sequence {}
for {set i 0} {$i < $half_fingers} {incr i} { lappend sequence A }
for {set i 0} {$i < $pair_fingers} {incr i} { lappend sequence B }
for {set i 0} {$i < $half_fingers} {incr i} { lappend sequence A }
set previous ""
set side 0
foreach device $sequence {
  if {$device eq "A"} { set gate {INP up}; set drain OUTN } else { set gate {INN down}; set drain OUTP }
  if {$device ne $previous} { set side 0 }
  lappend layout $gate [expr {$side % 2 == 0 ? $drain : "TAIL"}]
  incr side
  set previous $device
}
lappend layout {TAIL down} TAIL

set pitch [expr {$pair_l + 0.43}]
set pair_length [expr {0.06 + ([llength $layout] - 1) / 2 * $pitch + 0.23 + 0.06}]
set pair_x [expr {-$pair_length / 2}]
lassign [fingers $pair_x $pair_y $finger_w $pair_l $layout] contacts gates

set nets {}
foreach {net gate} $layout { lappend nets $net }
set pair_right [expr {$pair_x + $pair_length}]
foreach {name y x1 x2} [list \
    TAIL [expr {$pair_y + $finger_w - 0.5}] [expr {$pair_x - 1.2}] [expr {$pair_right + 1.2}] \
    OUTN [expr {$pair_y + $finger_w / 2}] -9.8 [expr {$pair_right - 1.0}] \
    OUTP [expr {$pair_y + 0.5}] [expr {$pair_x + 1.0}] 9.8] {
  set on {}
  foreach net $nets contact $contacts { if {$net eq $name} { lappend on $contact } }
  if {$name eq "TAIL"} { lappend on [expr {$pair_x - 0.9}] [expr {$pair_right + 0.9}] }
  strap_line $on $y $x1 $x2
}
ntap [expr {$pair_x - 0.9}] $pair_y [expr {$pair_y + $finger_w}]
ntap [expr {$pair_right + 0.9}] $pair_y [expr {$pair_y + $finger_w}]
rect nwell [expr {$pair_x - 1.6}] [expr {$pair_y - 1.0}] [expr {$pair_right + 1.6}] [expr {$pair_y + $finger_w + 1.0}]
pin OUTN metal2 -9.8 [expr {$pair_y + $finger_w / 2 - 0.2}] -9.2 [expr {$pair_y + $finger_w / 2 + 0.2}]
pin OUTP metal2 9.2 [expr {$pair_y + 0.3}] 9.8 [expr {$pair_y + 0.7}]

set inp {}
set inn {}
set gate_nets {}
foreach {net gate} $layout { if {$gate ne ""} { lappend gate_nets $gate } }
foreach gate_spec $gate_nets center $gates {
  switch [lindex $gate_spec 0] {
    INP { lappend inp $center }
    INN { lappend inn $center }
  }
}
set up_y [expr {$pair_y + $finger_w + 0.435}]
set down_y [expr {$pair_y - 0.435}]
gate_line $inp $up_y -11.7 [expr {[lindex $inp end] + 0.2}]
gate_line $inn $down_y [expr {[lindex $inn 0] - 0.2}] 11.7
tie_dummy [lindex $gates 0] [lindex $contacts 0] $down_y
tie_dummy [lindex $gates end] [lindex $contacts end] $down_y
pin INP metal1 -11.7 [expr {$up_y - 0.15}] -11.2 [expr {$up_y + 0.15}]
pin INN metal1 11.2 [expr {$down_y - 0.15}] 11.7 [expr {$down_y + 0.15}]

# Outputs up each side in metal3, from the load ends to the pair's strap lines
stack -9.5 [expr {$pair_y + $finger_w / 2}] m2 m3
stack 9.5 [expr {$pair_y + 0.5}] m2 m3
rect m3 -9.75 [expr {$out_y - 0.2}] -9.25 [expr {$pair_y + $finger_w / 2}]
rect m3 9.25 [expr {$out_y - 0.2}] 9.75 [expr {$pair_y + 0.5}]

# Tail: one row of VBP units, a dummy at each end
set layout [list VDDA {VDDA down} VDDA]
for {set i 0} {$i < $tail_units} {incr i} {
  lappend layout {VBP up} [expr {$i % 2 == 0 ? "TAIL" : "VDDA"}]
}
lappend layout {VDDA down} VDDA
set pitch [expr {$tail_l + 0.43}]
set tail_length [expr {0.06 + ([llength $layout] - 1) / 2 * $pitch + 0.23 + 0.06}]
set tail_x [expr {-$tail_length / 2}]
set tail_right [expr {$tail_x + $tail_length}]
lassign [fingers $tail_x $tail_y $tail_w $tail_l $layout] contacts gates
set nets {}
foreach {net gate} $layout { lappend nets $net }
foreach {name y} [list VDDA [expr {$tail_y + 1.5}] TAIL [expr {$tail_y + 0.5}]] {
  set on {}
  foreach net $nets contact $contacts { if {$net eq $name} { lappend on $contact } }
  if {$name eq "VDDA"} { lappend on [expr {$tail_x - 0.9}] [expr {$tail_right + 0.9}] }
  strap_line $on $y [expr {$tail_x - 1.2}] [expr {$tail_right + 1.2}]
}
# The tail row is long, so a tap strip runs under it as well (LU.3)
set tap_y [expr {$tail_y - 1.1}]
ntap [expr {$tail_x - 0.9}] [expr {$tap_y - 0.2}] [expr {$tail_y + $tail_w}]
ntap [expr {$tail_right + 0.9}] [expr {$tap_y - 0.2}] [expr {$tail_y + $tail_w}]
rect nsd [expr {$tail_x - 0.9}] [expr {$tap_y - 0.2}] [expr {$tail_right + 0.9}] [expr {$tap_y + 0.2}]
rect nsc [expr {$tail_x - 0.6}] [expr {$tap_y - 0.085}] [expr {$tail_right + 0.6}] [expr {$tap_y + 0.085}]
rect li [expr {$tail_x - 0.9}] [expr {$tap_y - 0.165}] [expr {$tail_right + 0.9}] [expr {$tap_y + 0.165}]
rect nwell [expr {$tail_x - 1.6}] [expr {$tail_y - 1.5}] [expr {$tail_right + 1.6}] [expr {$tail_y + $tail_w + 1.0}]
set vbp_y [expr {$tail_y + $tail_w + 0.435}]
gate_line [lrange $gates 1 end-1] $vbp_y [expr {[lindex $gates 1] - 0.2}] [expr {[lindex $gates end-1] + 0.2}]
tie_dummy [lindex $gates 0] [lindex $contacts 0] [expr {$tail_y - 0.435}]
tie_dummy [lindex $gates end] [lindex $contacts end] [expr {$tail_y - 0.435}]
pin VDDA metal2 [expr {$tail_x - 1.2}] [expr {$tail_y + 1.3}] [expr {$tail_x - 0.6}] [expr {$tail_y + 1.7}]
pin VBP metal1 [expr {[lindex $gates 1] - 0.2}] [expr {$vbp_y - 0.15}] [lindex $gates 1] [expr {$vbp_y + 0.15}]

# Tail to pair in metal3 on the axis
rect m3 -0.25 [expr {$pair_y + $finger_w - 0.75}] 0.25 [expr {$tail_y + 0.75}]
via2 0 [expr {$pair_y + $finger_w - 0.5}]
via2 0 [expr {$tail_y + 0.5}]

# Substrate ring, metal1 on top, VSS
set bottom [expr {$pad_bottom - 4.0}]
set top [expr {$tail_y + $tail_w + 2.5}]
ptap [expr {-$edge - 0.4}] [expr {$bottom - 0.6}] [expr {$edge + 0.4}] $bottom
ptap [expr {-$edge - 0.4}] $top [expr {$edge + 0.4}] [expr {$top + 0.6}]
ptap [expr {-$edge - 0.4}] $bottom [expr {-$edge + 0.2}] $top
ptap [expr {$edge - 0.2}] $bottom [expr {$edge + 0.4}] $top
pin VSS metal1 [expr {-$edge - 0.4}] [expr {$bottom - 0.6}] [expr {-$edge + 0.2}] $bottom

select top cell
drc check
drc catchup
puts "gain_stage DRC errors: [drc listall count total]"
gds write gain_stage.gds
quit -noprompt
