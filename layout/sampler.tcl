# sampler: sampling switches, equaliser, their phase logic and the LCLK delay line.
# Magic script: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# layout/sampler.tcl, run in build/layout, writes sampler.gds there.
#
# Floorplan (y up):
#   MIM caps CD1, CD2 (delay line), VSS plates strapped down the left side
#   VDDA rail and n-tap
#   pfet row, gates down: G1 delay L=1 | G2 delay | G3 nand | G3b | G4 nor3 | G5 | G6
#   gate channel: four M2 tracks, outputs come down on M3 at their drains
#   nfet row, gates up
#   VSS rail and p-tap
#   switch section, mirrored about x = 0:  XMSP XMDP XMEQ XMDN XMSN,
#     buses from the rail down: PHIB, PHI, EQ, SP|SN, devices, OUTP|OUTN, VSS rail
#   room for the optional MIM caps SP-VSS and SN-VSS on either side (x beyond +-sw_room)
# All geometry in um; the manufacturing grid is 0.005 um.

# ---------------------------------------------------------------- geometry
set YN      0.0     ;# nfet channel top (logic)
set YP      3.05    ;# pfet channel bottom (logic)
set TRK0    0.74    ;# first gate-channel track
set TRKP    0.5     ;# gate-channel track pitch
set GAP     1.0     ;# drain strip to drain strip between unshared groups
set YRV    -1.16    ;# logic VSS rail centre
set YRD     4.79    ;# VDDA rail centre
set RAILH   0.48    ;# rail height (M1)
# switch section
set yPHIB  -2.0     ;# PHIB bus (M2), fed off the axis, so far from SP and SN
set yPHI   -2.5     ;# PHI bus (M2), fed on the axis, kept 1 um from SP and SN
set yEQ    -3.0     ;# EQ bus (M2), static while the switches open, mirrored
set ySP    -3.5     ;# SP | SN buses (M2)
set yDt    -4.1     ;# switch channel top
set yOUT   -5.3     ;# OUTP | OUTN buses (M2)
set yLOOP  -5.9     ;# PHI return under the switch (M1)
set yRB    -6.6     ;# bottom VSS rail
set xs      2.6     ;# switch centre |x| (nf=2, SP in the middle)
set xd      1.3     ;# dummy centre |x|
set xloop   3.6     ;# PHI return |x|
set xstrap  4.4     ;# VSS straps |x|
set sw_room 5.7     ;# |x| from which the optional SP/SN caps sit (their bottom plates)
# optional sampling caps SP-VSS and SN-VSS (cap_mim_m3_1, top plate on SP or SN): side of
# the square in um, 0 = none. About 25 fF at 3.4 and 40 fF at 4.3; with a size here, add
# XCSP (SP VSS) and XCSN (SN VSS) of the same W = L to xschem/sampler.sch.
set cs_side 0
set ycs    -4.4     ;# their centre y
# delay-line caps (as in the schematic, W = L = 3.3)
set cd_side 3.3

# ---------------------------------------------------------------- helpers
proc iu {v} { return [expr {int(round($v * 200.0))}] }
proc R {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
  paint $layer
}
# wires: horizontal at y from x1 to x2, vertical at x from y1 to y2, width w
proc H {layer y x1 x2 w} { R $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc V {layer x y1 y2 w} { R $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
# vias with their metal pads; d2 = direction in which the upper pad is stretched (x or y)
proc via1 {x y {d2 x}} {
  R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
  R metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  if {$d2 eq "x"} {
    R metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
  } else {
    R metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  }
}
proc via2 {x y} {
  R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
  R metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
  R metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}
proc via3 {x y} {
  R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  R metal3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
  R metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc stack12 {x y} { via1 $x $y; via2 $x $y }
# substrate (p) or well (n) tap strip under a metal1 rail
proc rail {kind y x1 x2} {
  global RAILH
  if {$kind eq "p"} { set d psubdiff; set c psubdiffcont } else { set d nsubdiff; set c nsubdiffcont }
  R $d $x1 [expr {$y-0.205}] $x2 [expr {$y+0.205}]
  R $c [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
  R locali [expr {$x1+0.1}] [expr {$y-0.17}] [expr {$x2-0.1}] [expr {$y+0.17}]
  R viali [expr {$x1+0.25}] [expr {$y-0.085}] [expr {$x2-0.25}] [expr {$y+0.085}]
  H metal1 $y $x1 $x2 $RAILH
}
# label a port on metal at a point
proc pin {name layer x y} {
  box values [iu [expr {$x-0.05}]] [iu [expr {$y-0.05}]] [iu [expr {$x+0.05}]] [iu [expr {$y+0.05}]]
  label $name c $layer
  port make
}

# A kit device placed by its channel: (xc, yc) is the channel centre.
# gate: t (contact above the channel) or b (below); below L = 0.26 the kit alternates them.
# Offsets of the channel from the cell origin, measured on the kit's generator.
proc dev {name model w l nf xc yc gate {flip 0}} {
  set tc [expr {$gate eq "t"}]
  set bc [expr {$gate eq "b"}]
  box values 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 topc $tc botc $bc
  set cell [instance list celldef $name]
  pushstack $cell
  select top cell
  set lb [box values]
  popstack
  if {$nf > 1 && $l < 0.26} {
    set off 0.0
  } elseif {[string match nfet* $model]} {
    set off [expr {$tc ? -0.155 : 0.155}]
  } else {
    set off [expr {$bc ? 0.18 : -0.18}]
  }
  select cell $name
  if {$flip} { sideways }
  move to [expr {[iu $xc] + [lindex $lb 0]}] [expr {[iu [expr {$yc - $off}]] + [lindex $lb 1]}]
  select clear
}
# S/D strip x of an nf=1 device with gate at x
proc sd {x l side} { return [expr {$side eq "l" ? $x - ($l/2.0 + 0.145) : $x + ($l/2.0 + 0.145)}] }

# ---------------------------------------------------------------- cell
snap internal
load sampler -force
select top cell
box values 0 0 0 0

# ---------------------------------------------------------------- logic rows
# groups: name L {columns: {pname nname pW nW gate-net}} {p strip nets} {n strip nets}
set groups {
  G1  1.0 {{MD1P MD1N 1.0 0.42 CLK} {MD2P MD2N 1.0 0.42 DA}}
          {DA VDDA DB} {DA VSS DB}
  G2  0.5 {{MD3P MD3N 0.84 0.42 DB} {MD4P MD4N 0.84 0.42 CLKDB}}
          {CLKDB VDDA CLKD} {CLKDB VSS CLKD}
  G3  0.5 {{MA1P MA1N 0.84 0.42 CLK} {MA2P MA2N 0.84 0.42 CLKD}}
          {NL VDDA NL} {NL NA VSS}
  G3b 0.5 {{MLP MLN 0.84 0.42 NL}}
          {VDDA LCLK} {VSS LCLK}
  G4  0.5 {{MP1 MN1 0.84 0.42 CLK} {MP2 MN2 0.84 0.42 CLKD} {MP3 MN3 0.84 0.42 EQ}}
          {VDDA NP1 NP2 PHI} {VSS PHI VSS PHI}
  G5  0.5 {{MBP MBN 0.84 0.42 PHI} {ME1P ME1N 0.84 0.42 DECIDED}}
          {PHIB VDDA EQB} {PHIB VSS EQB}
  G6  0.5 {{ME2P ME2N 0.84 0.42 EQB}}
          {EQ VDDA} {EQ VSS}
}
# first pass: strip positions, then shift so that PHI's drain (G4, last strip) sits on the axis
set x 0.0
foreach {g l cols pn nn} $groups {
  set pitch [expr {$l + 0.29}]
  set S($g) {}
  for {set i 0} {$i <= [llength $cols]} {incr i} { lappend S($g) [expr {$x + $i*$pitch}] }
  set x [expr {[lindex $S($g) end] + $GAP}]
}
set shift [lindex $S(G4) end]
foreach {g l cols pn nn} $groups {
  set S($g) [lmap v $S($g) {expr {$v - $shift}}]
}
set xL [expr {[lindex $S(G1) 0]}]
set xRt [expr {[lindex $S(G6) end]}]

# devices, gate links, supply stubs
set pW 0.84
foreach {g l cols pn nn} $groups {
  set pitch [expr {$l + 0.29}]
  set i 0
  foreach c $cols {
    lassign $c pname nname pw nw net
    set xg [expr {[lindex $S($g) $i] + $pitch/2.0}]
    dev $pname pfet_01v8 $pw $l 1 $xg [expr {$YP + $pw/2.0}] b
    dev $nname nfet_01v8 $nw $l 1 $xg [expr {$YN - $nw/2.0}] t
    lappend GATES($net) $xg
    set hw [expr {max($l/2.0 - 0.02, 0.145)}]
    R metal1 [expr {$xg-$hw}] [expr {$YN+0.16}] [expr {$xg+$hw}] [expr {$YP-0.205}]
    set PWG($g) $pw
    incr i
  }
  set pw $PWG($g)
  foreach xs_ $S($g) n $pn {
    set PS($n,$g) $xs_
    if {$n eq "VDDA"} { V metal1 $xs_ [expr {$YP + $pw}] [expr {$YRD - 0.2}] 0.23 }
    lappend PSTRIP($n) [list $xs_ [expr {$YP + $pw/2.0}]]
  }
  foreach xs_ $S($g) n $nn {
    if {$n eq "VSS"} { V metal1 $xs_ [expr {$YRV + 0.2}] [expr {$YN - 0.42}] 0.23 }
    lappend NSTRIP($n) [list $xs_ [expr {$YN - 0.21}]]
  }
}

# outputs: a via stack on the drain strips and an M3 column between them
proc col {net x ytop ybot} {
  V metal3 $x $ybot $ytop 0.33
}
set ypc [expr {$YP + $pW/2.0}]
set ync [expr {$YN - 0.21}]
# column of each output at its p drain strip; extra strips join on M2 in their row
foreach {net g i ytop ybot} [list \
    DA    G1  0 5.39 $ync \
    DB    G1  2 5.39 $ync \
    CLKDB G2  0 $ypc $ync \
    CLKD  G2  2 $ypc $ync \
    NL    G3  0 $ypc $ync \
    LCLK  G3b 1 $ypc $ync \
    PHI   G4  3 $ypc $yPHI \
    PHIB  G5  0 $ypc $yPHIB \
    EQB   G5  2 $ypc $ync \
    EQ    G6  0 $ypc $yEQ ] {
  set xc [lindex $S($g) $i]
  set COL($net) $xc
  set yp [expr {$YP + $PWG($g)/2.0}]
  if {$ytop > $yp} { set yt $ytop } else { set yt $yp }
  stack12 $xc $yp
  stack12 $xc $ync
  col $net $xc $yt $ybot
}
# NL: second p strip of the nand; PHI: second n strip of the nor
via1 [lindex $S(G3) 2] $ypc
H metal2 $ypc [lindex $S(G3) 0] [lindex $S(G3) 2] 0.26
via1 [lindex $S(G4) 1] $ync
H metal2 $ync [lindex $S(G4) 1] [lindex $S(G4) 3] 0.26

# gate channel tracks: net track {points: c=M3 column (via2), g=gate link (via1)}
proc trk {k} { global TRK0 TRKP YN; return [expr {$YN + $TRK0 + $k*$TRKP}] }
proc track {k pts} {
  set y [trk $k]
  set xs_ {}
  foreach {kind x} $pts {
    if {$kind eq "c"} { via2 $x $y } elseif {$kind eq "g"} { via1 $x $y } else { }
    lappend xs_ $x
    if {$kind eq "p"} { lappend xs_ [expr {$x - 0.2}] [expr {$x + 0.2}] }
  }
  H metal2 $y [tcl::mathfunc::min {*}$xs_] [tcl::mathfunc::max {*}$xs_] 0.26
}
set xCLKpin [expr {$xL - 0.8}]
set xDECpin [expr {$xRt + 0.9}]
track 0 [list p $xCLKpin g [lindex $GATES(CLK) 0] g [lindex $GATES(CLK) 1] g [lindex $GATES(CLK) 2]]
track 0 [list c $COL(EQB) g [lindex $GATES(EQB) 0]]
track 1 [list c $COL(DA) g [lindex $GATES(DA) 0]]
track 1 [list c $COL(CLKDB) g [lindex $GATES(CLKDB) 0]]
track 1 [list c $COL(NL) g [lindex $GATES(NL) 0]]
track 1 [list c $COL(PHI) g [lindex $GATES(PHI) 0]]
track 2 [list c $COL(DB) g [lindex $GATES(DB) 0]]
track 2 [list c $COL(CLKD) g [lindex $GATES(CLKD) 0] g [lindex $GATES(CLKD) 1]]
track 2 [list g [lindex $GATES(DECIDED) 0] p $xDECpin]
track 3 [list g [lindex $GATES(EQ) 0] c $COL(EQ)]

# rails, wells, taps
set xVL [expr {$xL - 4.5}]
rail p $YRV $xVL [expr {$xRt + 1.2}]
rail n $YRD [expr {$xL - 0.9}] [expr {$xRt + 0.9}]
R nwell [expr {$xL - 1.3}] [expr {$YP - 0.55}] [expr {$xRt + 1.3}] [expr {$YRD + 0.5}]

# ---------------------------------------------------------------- delay-line MIM caps
# top plate (first terminal) on the delay node, bottom plate on VSS
set ycap 8.7
proc cap {name side xo yo {flip 0}} {
  box values 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
  set cell [instance list celldef $name]
  pushstack $cell
  select top cell
  set lb [box values]
  popstack
  select cell $name
  if {$flip} { sideways }
  move to [expr {[iu $xo] + [lindex $lb 0]}] [expr {[iu $yo] + [lindex $lb 1]}]
  select clear
  return $lb
}
set xcd1 [expr {$xL - 1.2}]
set xcd2 [expr {$xL + 5.4}]
set lb [cap CD1 $cd_side $xcd1 $ycap]
cap CD2 $cd_side $xcd2 $ycap
set cw [expr {([lindex $lb 2] - [lindex $lb 0]) / 200.0}]
set ch [expr {([lindex $lb 3] - [lindex $lb 1]) / 200.0}]
# bottom plates (the generator's via3 strip on each cap's right) joined on M4 above the
# caps and taken down the left side to the VSS rail
set xb1 [expr {$xcd1 + 2.32}]
set xb2 [expr {$xcd2 + 2.32}]
set ytopv [expr {$ycap + $ch/2.0 + 0.65}]
set xvs [expr {$xL - 4.2}]
V metal4 $xb1 [expr {$ycap + 1.6}] $ytopv 0.4
V metal4 $xb2 [expr {$ycap + 1.6}] $ytopv 0.4
H metal4 $ytopv [expr {$xvs - 0.2}] [expr {$xb2 + 0.2}] 0.4
V metal4 $xvs 5.3 $ytopv 0.4
via3 $xvs 5.3
V metal3 $xvs $YRV 5.3 0.4
stack12 $xvs $YRV
# top plates to DA and DB through via3 and M4
via3 $COL(DA) 5.39
H metal4 5.39 [expr {$COL(DA) - 1.4}] $COL(DA) 0.4
V metal4 [expr {$COL(DA) - 1.4}] 5.39 [expr {$ycap - 0.5}] 0.6
via3 $COL(DB) 5.39
H metal4 5.39 $COL(DB) [expr {$COL(DB) + 1.1}] 0.4
V metal4 [expr {$COL(DB) + 1.1}] 5.39 [expr {$ycap - 0.5}] 0.6

# ---------------------------------------------------------------- switches
set yDc [expr {$yDt - 0.21}]
set yDb [expr {$yDt - 0.42}]
dev XMSP nfet_01v8 0.42 0.15 2 [expr {-$xs}] $yDc t
dev XMSN nfet_01v8 0.42 0.15 2 $xs $yDc t 1
dev XMDP nfet_01v8 0.42 0.15 1 [expr {-$xd}] $yDc t
dev XMDN nfet_01v8 0.42 0.15 1 $xd $yDc t
dev XMEQ nfet_01v8 0.42 0.15 1 0 $yDc t

foreach s {-1 1} {
  # SP (s = -1) or SN (s = 1): switch middle strip, both dummy strips, equaliser strip
  set pts [list [expr {$s*$xs}] [expr {$s*($xd-0.22)}] [expr {$s*($xd+0.22)}]]
  foreach x $pts {
    via1 $x $yDc y
    V metal2 $x $yDc $ySP 0.26
  }
  via1 [expr {$s*0.22}] $yDc y
  V metal2 [expr {$s*0.22}] $yDc $ySP 0.26
  H metal2 $ySP [expr {$s*$xs}] [expr {$s*0.22}] 0.26
  R metal2 [expr {$s*0.22 - 0.13}] [expr {$ySP-0.13}] [expr {$s*0.22 + 0.13}] [expr {$ySP+0.13}]
  # OUTP (s = -1) or OUTN: outer strips down to their bus
  foreach x [list [expr {$s*($xs+0.48)}] [expr {$s*($xs-0.48)}]] {
    via1 $x $yDc y
    V metal2 $x $yDc $yOUT 0.26
  }
  H metal2 $yOUT [expr {$s*($xs+0.48)}] [expr {$s*($xs-0.48)}] 0.26
  # PHI: inner finger's contact above, outer finger's below and round the outside
  set xi [expr {$s*($xs-0.24)}]
  set xo [expr {$s*($xs+0.24)}]
  V metal1 $xi [expr {$yDt+0.16}] $yPHI 0.29
  via1 $xi $yPHI
  V metal1 $xo [expr {$yDb-0.16}] $yLOOP 0.29
  H metal1 $yLOOP $xo [expr {$s*$xloop}] 0.26
  V metal1 [expr {$s*$xloop}] $yLOOP $yPHI 0.26
  via1 [expr {$s*$xloop}] $yPHI
  # PHIB to the dummy gate
  V metal1 [expr {$s*$xd}] [expr {$yDt+0.16}] $yPHIB 0.29
  via1 [expr {$s*$xd}] $yPHIB
  # VSS strap from the bottom rail to the logic rail
  V metal1 [expr {$s*$xstrap}] $yRB $YRV 0.4
}
H metal2 $yPHI [expr {-$xloop}] $xloop 0.26
via2 $COL(PHI) $yPHI
H metal2 $yPHIB [expr {-$xd}] $xd 0.26
via2 $COL(PHIB) $yPHIB
# a mirror of PHIB's column end, so that both halves see the same PHIB metal
via2 [expr {-$COL(PHIB)}] $yPHIB
V metal3 [expr {-$COL(PHIB)}] $yPHIB [expr {$YN - 0.4}] 0.33
# EQ: equaliser gate up the axis to a bus mirrored about it, fed at its right end
V metal1 0 [expr {$yDt+0.16}] $yEQ 0.29
via1 0 $yEQ
H metal2 $yEQ [expr {-$COL(EQ)}] $COL(EQ) 0.26
via2 $COL(EQ) $yEQ
# optional sampling caps, mirrored: the kit's cell has its bottom-plate strip on one side,
# turned outwards on both; top plates reached on M4 from SP and SN, bottom plates on VSS
set xrb [expr {$xstrap + 0.4}]
if {$cs_side > 0} {
  set xo [expr {$sw_room + $cs_side/2.0 + 0.93}]
  cap XCSP $cs_side [expr {-$xo}] $ycs 1
  cap XCSN $cs_side $xo $ycs
  set xrb [expr {$xo + $cs_side/2.0 + 1.1}]
  foreach s {-1 1} {
    set xv [expr {$s*4.3}]
    H metal2 $ySP [expr {$s*$xs}] $xv 0.26
    via2 $xv $ySP
    via3 $xv $ySP
    R metal3 [expr {$xv - 0.25}] [expr {$ySP - 0.25}] [expr {$xv + 0.25}] [expr {$ySP + 0.25}]
    H metal4 $ySP $xv [expr {$s*($xo - 0.73)}] 0.4
    set xb [expr {$s*($xo - 0.73 + $cs_side/2.0 + 0.6)}]
    stack12 $xb $ycs
    V metal1 $xb $yRB $ycs 0.26
  }
}
rail p $yRB [expr {-$xrb}] $xrb

# ---------------------------------------------------------------- ports
pin VDDA metal1 [expr {$xL}] $YRD
pin VSS  metal1 [expr {$xL}] $YRV
pin CLK  metal2 $xCLKpin [trk 0]
pin DECIDED metal2 $xDECpin [trk 2]
pin LCLK metal3 $COL(LCLK) 1.5
pin SP   metal2 [expr {-$xd}] $ySP
pin SN   metal2 $xd $ySP
pin OUTP metal2 [expr {-$xs}] $yOUT
pin OUTN metal2 $xs $yOUT

select top cell
gds write sampler.gds
quit -noprompt
