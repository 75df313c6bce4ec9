# level_shifter: input inverter on VDDI, cross-coupled core and output inverters on VDDO
# Magic script: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# layout/level_shifter.tcl, run in build/layout, writes level_shifter.gds there.
#
# Floorplan (y up), one pfet row over one nfet row with a gate channel between:
#   input inverter MPI/MNI in its own VDDI well | 1.27 um well gap | VDDO well:
#   MPO1/MNO1 | MP1 MP2 over MN1 MN2 | MPO2/MNO2, the core and the output inverters
#   mirrored about x = 0. XB and X come out of the core at x = -+1.6 and cross over in M2.
# All geometry in um; the manufacturing grid is 0.005 um.

# ---------------------------------------------------------------- geometry
set YN    0.0      ;# nfet channel top
set YP    2.2      ;# pfet channel bottom
set YRV  -1.55     ;# VSS rail
set YRD   3.59     ;# VDDI and VDDO rails
set RAILH 0.48
set kA    0.275    ;# A to MN1, on the nfet pads
set kAB   0.775    ;# AB to MN2
set kXB   1.38     ;# XB to MP2
set kX    1.88     ;# X to MP1, on the pfet pads
set xin  -5.3      ;# input inverter gate
set xout  2.5      ;# output inverter gates |x|
set xcore 1.6      ;# X and XB verticals |x|
set wo    3.3      ;# VDDO well half width

# ---------------------------------------------------------------- helpers
proc iu {v} { return [expr {int(round($v * 200.0))}] }
proc R {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
  paint $layer
}
proc H {layer y x1 x2 w} { R $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc V {layer x y1 y2 w} { R $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
proc via1 {x y} {
  R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
  R metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  R metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
proc tap {kind c a1 a2} {
  global RAILH
  if {$kind eq "p"} { set d psubdiff; set t psubdiffcont } else { set d nsubdiff; set t nsubdiffcont }
  R $d $a1 [expr {$c-0.205}] $a2 [expr {$c+0.205}]
  R $t [expr {$a1+0.2}] [expr {$c-0.085}] [expr {$a2-0.2}] [expr {$c+0.085}]
  R locali [expr {$a1+0.1}] [expr {$c-0.17}] [expr {$a2-0.1}] [expr {$c+0.17}]
  R viali [expr {$a1+0.25}] [expr {$c-0.085}] [expr {$a2-0.25}] [expr {$c+0.085}]
  H metal1 $c $a1 $a2 $RAILH
}
proc pin {name layer x y} {
  box values [iu [expr {$x-0.05}]] [iu [expr {$y-0.05}]] [iu [expr {$x+0.05}]] [iu [expr {$y+0.05}]]
  label $name c $layer
  port make
}
# A kit device placed by its channel centre (xc, yc), nf = 1; gate contact t (above) or b (below).
# Offsets of the channel from the cell origin, measured on the kit's generator.
proc dev {name model w l xc yc gate} {
  set tc [expr {$gate eq "t"}]
  set bc [expr {$gate eq "b"}]
  box values 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 topc $tc botc $bc
  set cell [instance list celldef $name]
  pushstack $cell
  select top cell
  set lb [box values]
  popstack
  if {[string match nfet* $model]} {
    set off [expr {$tc ? -0.155 : 0.155}]
  } else {
    set off [expr {$bc ? 0.18 : -0.18}]
  }
  select cell $name
  move to [expr {[iu $xc] + [lindex $lb 0]}] [expr {[iu [expr {$yc - $off}]] + [lindex $lb 1]}]
  select clear
}
# Drain strip at x taken sideways to a vertical at xv, at the strip's end on the channel side
# (ym). The vertical cannot run on the strip itself, which passes 0.05 um from the gate pad.
proc jog {x xv ym} { H metal1 $ym $x $xv 0.23 }
# inverter column with L = 0.5, gates joined on M1 across the channel; s = side of the drain
# (-1 left, 1 right); the source strips go to the rails, the drain to a vertical at x + 0.7 s
proc column {pname nname pw nw x s} {
  global YN YP YRV YRD
  dev $pname pfet_01v8 $pw 0.5 $x [expr {$YP + $pw/2.0}] b
  dev $nname nfet_01v8 $nw 0.5 $x [expr {$YN - $nw/2.0}] t
  R metal1 [expr {$x-0.23}] [expr {$YN+0.16}] [expr {$x+0.23}] [expr {$YP-0.205}]
  set xs [expr {$x - 0.395*$s}]
  set xd [expr {$x + 0.395*$s}]
  set xv [expr {$x + 0.7*$s}]
  V metal1 $xs [expr {$YP + $pw}] $YRD 0.23
  V metal1 $xs $YRV [expr {$YN - $nw}] 0.23
  jog $xd $xv [expr {$YP + 0.115}]
  jog $xd $xv [expr {$YN - 0.115}]
  V metal1 $xv [expr {$YN - 0.23}] [expr {$YP + 0.23}] 0.26
  return $xv
}

# ---------------------------------------------------------------- cell
snap internal
load level_shifter -force
select top cell
box values 0 0 0 0

# ---------------------------------------------------------------- devices
set xab [column XMPI XMNI 0.84 0.42 $xin 1]
set xy  [column XMPO1 XMNO1 0.84 0.42 [expr {-$xout}] -1]
set xyb [column XMPO2 XMNO2 0.84 0.42 $xout 1]
# core: MP1 | MP2 share the VDDO strip at x = 0, MN1 | MN2 the VSS strip
dev XMP1 pfet_01v8 0.42 1 -0.645 [expr {$YP + 0.21}] b
dev XMP2 pfet_01v8 0.42 1 0.645 [expr {$YP + 0.21}] b
dev XMN1 nfet_01v8 1 0.5 -0.395 [expr {$YN - 0.5}] t
dev XMN2 nfet_01v8 1 0.5 0.395 [expr {$YN - 0.5}] t
V metal1 0 [expr {$YP + 0.42}] $YRD 0.23
V metal1 0 $YRV [expr {$YN - 1.0}] 0.23

# ---------------------------------------------------------------- core wiring
# XB (s = -1) and X: drains out to the verticals, on to the output inverter gates
foreach s {-1 1} {
  set xv [expr {$s*$xcore}]
  jog [expr {$s*1.29}] $xv [expr {$YP + 0.115}]
  jog [expr {$s*0.79}] $xv [expr {$YN - 0.115}]
  V metal1 $xv [expr {$YN - 0.23}] [expr {$YP + 0.23}] 0.26
  H metal1 1.0 $xv [expr {$s*$xout}] 0.23
}
# cross-coupling: X to MP1 on the pfet pads, XB dropped from MP2's pad one track lower
via1 -0.645 $kX
via1 $xcore $kX
H metal2 $kX -0.645 $xcore 0.26
V metal1 0.645 [expr {$kXB - 0.16}] [expr {$YP - 0.3}] 0.26
via1 0.645 $kXB
via1 [expr {-$xcore}] $kXB
H metal2 $kXB [expr {-$xcore}] 0.645 0.26
# A and AB to the pull-downs
via1 $xin $kA
via1 -0.395 $kA
H metal2 $kA $xin -0.395 0.26
V metal1 0.395 [expr {$YN + 0.2}] [expr {$kAB + 0.16}] 0.26
via1 $xab $kAB
via1 0.395 $kAB
H metal2 $kAB $xab 0.395 0.26

# ---------------------------------------------------------------- wells, rails, taps
# The two wells sit at different supplies, so they are kept 1.28 um apart (nwell.2a asks 1.27).
set wil [expr {$xin - 0.9}]
set wir [expr {$xin + 0.72}]
R nwell $wil [expr {$YP - 0.55}] $wir [expr {$YRD + 0.5}]
R nwell [expr {-$wo}] [expr {$YP - 0.55}] $wo [expr {$YRD + 0.5}]
tap n $YRD [expr {$wil + 0.2}] [expr {$wir - 0.2}]
tap n $YRD [expr {-$wo + 0.2}] [expr {$wo - 0.2}]
tap p $YRV $wil $wo

# ---------------------------------------------------------------- ports
pin A    metal1 $xin 1.2
pin Y    metal1 $xy 1.0
pin YB   metal1 $xyb 1.0
pin VDDI metal1 $xin $YRD
pin VDDO metal1 0 $YRD
pin VSS  metal1 0 $YRV

select top cell
drc check
drc catchup
puts "level_shifter DRC errors: [drc listall count total]"
gds write level_shifter.gds
quit -noprompt
