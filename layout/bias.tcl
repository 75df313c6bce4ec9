# bias: K = 4 beta multiplier with an interdigitated core, mirror row in common centroid,
# interleaved resistor bars, VBN diode rows, start-up and power-down switches

# Sizes, as in the schematic
set core_w 4.0
set core_l 2.0
set mirror_w 2.0
set mirror_l 2.0
set diode_w 1.5
set diode_l 6.0
set diode_rows 6
set diode_gates 12
set core_res 95.0
set vb_res 72.5

# Core islands of two fingers each, a dummy island at each end. A is MN1 and B is MN2.
# The two A islands sit at the same distance either side of the axis, so MN1 and MN2 share
# one centroid, and every finger has the same diffusion around it.
set core_order {D B B A B B B B A B B D}

# Resistor bars from the bottom: the two R1 bars in the middle, the R2 bars around them and
# a dummy at each end, all centred on one axis
set bar_order {dummy R2 R2 R1 R1 R2 R2 dummy}
set bar_pitch 0.83
set bar_y 2.0

set left 12.0
set gap 0.6
set edge 112.0
set line_pitch 0.6

# Vertical metal3 trunks left of the rows, one per net; VSS is the ring
set trunk_nets {VDDA PDB PD VBP VBNC XS VBN VB NS NR}
set ports {VDDA PDB PD VBP VBN VB}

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

proc trunk_x {net} {
  global trunk_nets
  return [expr {1.6 + 0.8 * [lsearch $trunk_nets $net]}]
}

# Metal2 line from the net's trunk (VSS: from the ring) to x2
proc line {net y x2} {
  global joins
  if {$net eq "VSS"} {
    set x1 0.1
    via1 0.3 $y
  } else {
    set x1 [expr {[trunk_x $net] - 0.25}]
    lappend joins($net) $y
  }
  rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Metal1 drop from y1 to a line at y2, with the cut on the line
proc drop {x y1 y2 {half 0.145}} {
  if {$y2 < $y1} {
    rect m1 [expr {$x - $half}] [expr {$y2 - 0.2}] [expr {$x + $half}] $y1
  } else {
    rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y2 + 0.2}]
  }
  via1 $x $y2
}

# Line positions of a row: below(net) under the diffusion, above(net) over it
proc row_lines {y width below_nets above_nets} {
  global below above line_pitch
  array unset below
  array unset above
  set i 0
  foreach net $below_nets {
    set below($net) [expr {$y - 1.0 - $i * $line_pitch}]
    incr i
  }
  set i 0
  foreach net $above_nets {
    set above($net) [expr {$y + $width + 1.0 + $i * $line_pitch}]
    incr i
  }
}

proc draw_lines {x2} {
  global below above
  foreach net [array names below] { line $net $below($net) $x2 }
  foreach net [array names above] { line $net $above($net) $x2 }
}

# One island of fingers on one diffusion. The list alternates contacts and gates, each
# given as {net direction}. A contact goes down to its net's line below (the default), up
# to the line above, or nowhere (none). A gate goes up to its line, or is an end dummy
# (tie) whose gate is tied in li to the outer contact. Returns the island's right edge.
proc island {type x y width length layout} {
  global below above
  if {$type eq "n"} { set diffusion ndiff; set contact ndc } else { set diffusion pdiff; set contact pdc }
  set pitch [expr {$length + 0.43}]
  set count [expr {([llength $layout] - 1) / 2}]
  set right [expr {$x + 0.06 + $count * $pitch + 0.23}]
  rect $diffusion $x $y $right [expr {$y + $width}]
  for {set i 0} {$i <= $count} {incr i} {
    set start [expr {$x + 0.06 + $i * $pitch}]
    set middle [expr {$start + 0.085}]
    rect $contact $start [expr {$y + 0.06}] [expr {$start + 0.17}] [expr {$y + $width - 0.06}]
    rect li $start [expr {$y - 0.02}] [expr {$start + 0.17}] [expr {$y + $width + 0.02}]
    rect mcon $start [expr {$y + 0.15}] [expr {$start + 0.17}] [expr {$y + $width - 0.15}]
    rect m1 [expr {$start - 0.06}] [expr {$y + 0.09}] [expr {$start + 0.23}] [expr {$y + $width - 0.09}]
    lassign [lindex $layout [expr {2 * $i}]] net direction
    switch -- $direction {
      up { drop $middle [expr {$y + $width - 0.09}] $above($net) }
      none {}
      default { drop $middle [expr {$y + 0.09}] $below($net) }
    }
    if {$i == $count} break

    lassign [lindex $layout [expr {2 * $i + 1}]] net direction
    set gate [expr {$start + 0.3}]
    set center [expr {$gate + $length / 2.0}]
    if {$direction eq "up"} {
      rect poly $gate [expr {$y - 0.13}] [expr {$gate + $length}] [expr {$y + $width + 0.6}]
      set pad [expr {$y + $width + 0.35}]
      rect mcon [expr {$center - 0.085}] $pad [expr {$center + 0.085}] [expr {$pad + 0.17}]
      drop $center [expr {$pad - 0.06}] $above($net) 0.13
    } else {
      rect poly $gate [expr {$y - 0.6}] [expr {$gate + $length}] [expr {$y + $width + 0.13}]
      set pad [expr {$y - 0.52}]
      set outer [expr {$i == 0 ? $middle : $start + $pitch + 0.085}]
      set tie [expr {$y - 0.435}]
      rect li [expr {min($center, $outer) - 0.085}] [expr {$tie - 0.165}] [expr {max($center, $outer) + 0.085}] [expr {$tie + 0.165}]
      rect li [expr {$outer - 0.085}] [expr {$tie - 0.165}] [expr {$outer + 0.085}] [expr {$y + 0.2}]
    }
    rect pc [expr {$center - 0.085}] $pad [expr {$center + 0.085}] [expr {$pad + 0.17}]
    rect li [expr {$center - 0.085}] [expr {$pad - 0.08}] [expr {$center + 0.085}] [expr {$pad + 0.25}]
  }
  return $right
}

# Islands of one row from x on, gap apart; each is {width length layout}. Returns the right end.
proc islands {type x y list} {
  global gap
  foreach item $list {
    lassign $item width length layout
    set x [expr {[island $type $x $y $width $length $layout] + $gap}]
  }
  return [expr {$x - $gap}]
}

# Tap strip beside a row, down to the VSS line (p) or the VDDA line (n)
proc tap {type x y1 y2} {
  global below
  if {$type eq "p"} { set diffusion psd; set contact psc; set net VSS } else { set diffusion nsd; set contact nsc; set net VDDA }
  rect $diffusion [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
  rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
  rect li [expr {$x - 0.085}] [expr {$y1 + 0.02}] [expr {$x + 0.085}] [expr {$y2 - 0.02}]
  rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.15}] [expr {$x + 0.085}] [expr {$y2 - 0.15}]
  rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.09}] [expr {$x + 0.145}] [expr {$y2 - 0.09}]
  drop $x [expr {$y1 + 0.09}] $below($net)
}

# End taps of a row and a tap strip under it in li, joined to the end taps, so that no
# diffusion is more than 15 um from a tap (LU.2, LU.3)
proc row_taps {type x1 x2 y width} {
  if {$type eq "p"} { set diffusion psd; set contact psc } else { set diffusion nsd; set contact nsc }
  set strip [expr {$y - 1.1}]
  tap $type $x1 [expr {$strip - 0.2}] [expr {$y + $width}]
  tap $type $x2 [expr {$strip - 0.2}] [expr {$y + $width}]
  rect $diffusion $x1 [expr {$strip - 0.2}] $x2 [expr {$strip + 0.2}]
  rect $contact [expr {$x1 + 0.3}] [expr {$strip - 0.085}] [expr {$x2 - 0.3}] [expr {$strip + 0.085}]
  rect li $x1 [expr {$strip - 0.165}] $x2 [expr {$strip + 0.165}]
}

# P-tap strip for the ring, li and metal1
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

# Horizontal high-resistance poly bar centred on xc, heads as the kit's generator draws
# them. Returns the centres of the two heads.
proc bar {xc y length} {
  set body [expr {$length / 2.0 - 0.08}]
  rect ppolyres [expr {$xc - $body}] [expr {$y - 0.175}] [expr {$xc + $body}] [expr {$y + 0.175}]
  set heads {}
  foreach side {-1 1} {
    set inner [expr {$xc + $side * $body}]
    set outer [expr {$xc + $side * ($body + 2.16)}]
    rect xpolycontact [expr {min($inner, $outer)}] [expr {$y - 0.175}] [expr {max($inner, $outer)}] [expr {$y + 0.175}]
    set a [expr {$inner + $side * 0.085}]
    set b [expr {$outer - $side * 0.09}]
    rect viali [expr {min($a, $b)}] [expr {$y - 0.095}] [expr {max($a, $b)}] [expr {$y + 0.095}]
    set a [expr {$inner + $side * 0.025}]
    set b [expr {$outer - $side * 0.03}]
    rect m1 [expr {min($a, $b)}] [expr {$y - 0.125}] [expr {max($a, $b)}] [expr {$y + 0.125}]
    lappend heads [expr {$xc + $side * ($body + 1.08)}]
  }
  return $heads
}

proc jumper {x y1 y2} { rect m1 [expr {$x - 0.125}] $y1 [expr {$x + 0.125}] $y2 }

file delete -force bias.mag
file delete -force bias_cs.mag
load bias_cs -force
box 0 0 0 0
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set parameters w 10
dict set parameters l 10
sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
select top cell
lassign [box values] x1 y1 x2 y2
set cap_width [expr {($x2 - $x1) * 0.005}]
set cap_height [expr {($y2 - $y1) * 0.005}]

load bias -force

# Row heights, from the resistor bars up
set small_y 13.4
set diode_y 23.4
set diode_pitch 4.1
set core_y 49.2
set mirror_y 58.2
set top [expr {$mirror_y + $mirror_w + 3.0 + $line_pitch + 1.2}]

# Resistors: R1 (NR to VSS) is bars 3 and 4, R2 (NS to VSS) bars 1, 2, 5 and 6
set xc [expr {$left + $core_res / 2.0 + 2.08}]
set i 0
foreach kind $bar_order {
  set level($i) [expr {$bar_y + $i * $bar_pitch}]
  set length [expr {$kind eq "R1" ? $core_res : $vb_res}]
  lassign [bar $xc $level($i) $length] head_left($i) head_right($i)
  incr i
}
foreach {a b side} {1 2 right 5 6 right 3 4 right 2 5 left} {
  set x [set head_${side}($a)]
  jumper $x $level($a) $level($b)
}
foreach {i net} {3 NR 1 NS} {
  rect m1 [expr {$head_left($i) - 0.2}] [expr {$level($i) - 0.2}] [expr {$head_left($i) + 0.2}] [expr {$level($i) + 0.2}]
  via1 $head_left($i) $level($i)
  line $net $level($i) [expr {$head_left($i) + 0.25}]
}
# VSS ends and the dummies out to the ring in metal1
foreach i {0 4 6 7} {
  rect m1 0.1 [expr {$level($i) - 0.125}] $head_left($i) [expr {$level($i) + 0.125}]
}
foreach i {0 7} {
  rect m1 $head_right($i) [expr {$level($i) - 0.125}] [expr {$edge + 0.5}] [expr {$level($i) + 0.125}]
}

# Start-up and power-down nfets, then MN4 (thick oxide, from the kit's generator)
row_lines $small_y 5.0 {VBP VBNC VSS VBN VB XS NS} {XS PDB PD VBNC VB}
set x [islands n $left $small_y {
  {1.0 1.0 {VBP {XS up} {NST none} {PDB up} VBNC}}
  {1.0 0.5 {VBNC {PD up} VSS {PD up} VBN}}
  {1.0 0.5 {VB {PD up} VSS}}
  {4.0 1.0 {XS {VBNC up} VSS}}
}]
tap p [expr {$left - 0.9}] $small_y [expr {$small_y + 4.0}]

# The generator's cell has its corner 2.435 um left of the middle contact and 0.13 um below
# the channel; the outer contacts sit 2.29 um out, and the gate pads 5.16 to 5.39 um up.
set mn4 [expr {$x + 3.5 + 2.435}]
box values [expr {$mn4 - 2.435}]um [expr {$small_y - 0.13}]um [expr {$mn4 - 2.435}]um [expr {$small_y - 0.13}]um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 MN4 w 5 l 2 nf 2 guard 0 topc 1 botc 0
foreach side {-1 1} {
  drop [expr {$mn4 + $side * 2.29}] [expr {$small_y + 0.1}] $below(NS)
}
rect m1 [expr {$mn4 - 2.125}] [expr {$small_y + 5.16}] [expr {$mn4 + 2.125}] [expr {$small_y + 5.39}]
rect m1 [expr {$mn4 - 0.115}] [expr {$small_y + 4.9}] [expr {$mn4 + 0.115}] [expr {$small_y + 5.3}]
drop $mn4 [expr {$small_y + 5.3}] $above(VB)
set x [expr {$mn4 + 2.435 + 3.0}]
tap p $x $small_y [expr {$small_y + 5.0}]
draw_lines [expr {$x + 0.3}]

# VBN diode: 72 gates in rows of twelve, a tied dummy at each end
set layout [list VSS {VSS tie} VSS]
for {set i 0} {$i < $diode_gates} {incr i} {
  if {$i % 2 == 0} { lappend layout {VBN up} {VBN up} } else { lappend layout {VBN up} VSS }
}
lappend layout {VSS tie} VSS
for {set row 0} {$row < $diode_rows} {incr row} {
  set y [expr {$diode_y + $row * $diode_pitch}]
  row_lines $y $diode_w {VSS} {VBN}
  set x [island n $left $y $diode_w $diode_l $layout]
  row_taps p [expr {$left - 0.9}] [expr {$x + 0.9}] $y $diode_w
  draw_lines [expr {$x + 1.2}]
}

# Core: MN1 and MN2 on one row, gates and MN1's drains up to VBNC
row_lines $core_y $core_w {NR VBP VSS} {VBNC}
set core {}
foreach kind $core_order {
  switch $kind {
    D { set layout {VSS {VSS tie} VSS {VSS tie} VSS} }
    A { set layout {VSS {VBNC up} {VBNC up} {VBNC up} VSS} }
    B { set layout {NR {VBNC up} VBP {VBNC up} NR} }
  }
  lappend core [list $core_w $core_l $layout]
}
set x [islands n $left $core_y $core]
row_taps p [expr {$left - 0.9}] [expr {$x + 0.9}] $core_y $core_w
draw_lines [expr {$x + 1.2}]

# PMOS row: E is MP4 (VB), C is MP3 (VBN), D is MP1 (VBNC) and R is MP2, the diode.
# E E C C | D R | C C E E puts every output's centroid between MP1 and MP2.
# MD1 and MS4 follow in the same well.
row_lines $mirror_y $mirror_w {VDDA VBNC VBN VB XS} {VBP PDB}
set side {VDDA {VDDA tie} VDDA {VBP up} VB {VBP up} VDDA {VBP up} VBN {VBP up} VDDA {VDDA tie} VDDA}
set mirrored [lreplace [lreplace $side 4 4 VBN] 8 8 VB]
set x [islands p $left $mirror_y [list \
    [list $mirror_w $mirror_l $side] \
    [list $mirror_w $mirror_l {VBNC {VBNC tie} VBNC {VBP up} VDDA {VBP up} {VBP up} {VBP tie} {VBP up}}] \
    [list $mirror_w $mirror_l $mirrored] \
    {1.0 0.5 {{VBP up} {PDB up} VDDA}} \
    {1.0 1.0 {VDDA {PDB up} XS}}]]
row_taps n [expr {$left - 0.9}] [expr {$x + 0.9}] $mirror_y $mirror_w
rect nwell [expr {$left - 1.6}] [expr {$mirror_y - 1.6}] [expr {$x + 1.6}] [expr {$mirror_y + $mirror_w + 1.0}]
set mirror_right [expr {$x + 1.2}]
foreach net {VBNC VBN VB VBP PDB} {
  if {[info exists below($net)]} { line $net $below($net) $mirror_right } else { line $net $above($net) $mirror_right }
}

# Start-up capacitor right of the core row: top plate (VDDA) over metal4 to a stack on the
# VDDA line, bottom plate (XS) down to the XS line
set cap_x 92.0
set cap_y 54.0
set x [expr {$cap_x - $cap_width / 2}]
set y [expr {$cap_y - $cap_height / 2}]
box values ${x}um ${y}um ${x}um ${y}um
getcell bias_cs
set stack_x [expr {$cap_x - 7.5}]
line VDDA $below(VDDA) [expr {$stack_x + 0.2}]
stack $stack_x $below(VDDA) m2 m4
rect m4 [expr {$stack_x - 0.3}] [expr {$below(VDDA) - 0.3}] [expr {$cap_x - 3.0}] [expr {$below(VDDA) + 0.3}]
line XS $below(XS) [expr {$cap_x - 6.4}]
via2 [expr {$cap_x - 6.7}] $below(XS)
rect m3 [expr {$cap_x - 7.0}] [expr {$below(XS) - 0.25}] [expr {$cap_x - 5.9}] [expr {$below(XS) + 0.25}]

# Trunks, with the ports at their tops
foreach net $trunk_nets {
  set x [trunk_x $net]
  set ys [lsort -real $joins($net)]
  foreach y $ys { via2 $x $y }
  set high [expr {[lsearch $ports $net] >= 0 ? $top - 1.0 : [lindex $ys end] + 0.2}]
  rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] $high
  if {[lsearch $ports $net] >= 0} {
    pin $net metal3 [expr {$x - 0.2}] [expr {$high - 0.6}] [expr {$x + 0.2}] $high
  }
}

# Substrate ring, metal1 on top, VSS
ptap 0 0 [expr {$edge + 0.6}] 0.6
ptap 0 $top [expr {$edge + 0.6}] [expr {$top + 0.6}]
ptap 0 0 0.6 $top
ptap $edge 0 [expr {$edge + 0.6}] $top
pin VSS metal1 0 0 0.6 0.6

select top cell
drc check
drc catchup
puts "bias DRC errors: [drc listall count total]"
gds write bias.gds
quit -noprompt
