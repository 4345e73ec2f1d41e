# ==============================================================================
# column.tcl   layout of one bit column with its periphery
# ==============================================================================
# Run by `make layout` in Magic with the kit's magicrc. Units are um, x runs
# across the column and y up it. Device sizes come from the schematics.

set PITCH 1.40             ;# bitcell row pitch, the one repeat of the array
set CW    6.54             ;# column width, kept by the periphery
set ROWS  16

# Precharge pull-ups and equaliser, from the precharge schematic
set W_PRE 0.84
set W_EQ  0.42

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------
# r paints a rectangle through the current placement, whose origin is (OX, OY)
# and whose SY is -1 for a mirrored row. m paints it and its mirror about the
# column's centre line. c paints a contact square centred on a point.

set OX 0.0; set OY 0.0; set SY 1
proc um {v} { return [format %.3fum $v] }
proc r {layer x1 y1 x2 y2} {
  global OX OY SY
  set ya [expr {$OY + $SY * $y1}]; set yb [expr {$OY + $SY * $y2}]
  if {$ya > $yb} { lassign [list $yb $ya] ya yb }
  box values [um [expr {$OX + $x1}]] [um $ya] [um [expr {$OX + $x2}]] [um $yb]
  paint $layer
}
proc m {layer x1 y1 x2 y2} {
  global CW
  r $layer $x1 $y1 $x2 $y2
  r $layer [expr {$CW - $x2}] $y1 [expr {$CW - $x1}] $y2
}
proc c {layer x y {h 0.085}} { r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
proc place {x y sy} { global OX OY SY; set OX $x; set OY $y; set SY $sy }
proc lab {name layer x y} {
  global OX OY SY
  set yy [expr {$OY + $SY * $y}]
  box values [um [expr {$OX + $x}]] [um $yy] [um [expr {$OX + $x}]] [um $yy]
  label $name c $layer
}

# Contact stack from li to a met2 track, and a met1 stub between them
proc via1 {x y} {
  r m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  c via1 $x $y 0.13
}
proc stub {x1 x2 y} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  r m1 [expr {$x1 - 0.15}] [expr {$y - 0.13}] [expr {$x2 + 0.15}] [expr {$y + 0.13}]
}

drc off
snap internal
load column

# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------
# Unmirrored, y = 0 is the row edge with the bitline contacts (shared with the
# mirrored neighbour) and y = PITCH the edge with the supply contacts. From
# the outside in: word-line poly contact, access and pull-down nfets on one
# diffusion, pull-up in the n-well. The left inverter's gate G_L is contacted
# left of the centre line and reached by qb in local interconnect above the
# gates; G_R is contacted right of it and reached by q below the gates.
# BL, BLB (met2) have the same width and the same neighbours (vss met2 and
# the word-line contact) on either side.

set XPL  2.49              ;# pull-up diffusion centres: XPL and CW - XPL
set XGL  3.02              ;# G_L contact
set XGR  3.52              ;# G_R contact
set XBL  0.71              ;# bitline contact and met2 centre
set XVS  1.30              ;# vss contact and met2 centre
set YQ   0.49              ;# q and qb contacts
proc bitcell {k} {
  global PITCH CW XPL XGL XGR XBL XVS YQ
  set H $PITCH; set xc [expr {$CW / 2}]
  if {$k % 2 == 0} { place 0 [expr {($k + 1) * $H}] -1 } else { place 0 [expr {$k * $H}] 1 }
  set xpr [expr {$CW - $XPL}]
  # diffusions: access 0.42 wide, pull-down 1.26, pull-up 0.42
  m ndiff 0.50 0 0.92 0.37
  m ndiff 0.50 0.37 1.76 $H
  m pdiff [expr {$XPL - 0.21}] 0.365 [expr {$XPL + 0.21}] $H
  r nwell 2.10 0 [expr {$CW - 2.10}] $H
  # word line: poly across, contacted at both ends, strapped in met1
  r poly 0.035 0.14 [expr {$CW - 0.035}] 0.29
  m poly 0.035 0.105 0.365 0.375
  m pc 0.115 0.155 0.285 0.325
  m li 0.035 0.155 0.365 0.585
  m mcon 0.115 0.415 0.285 0.585
  r m1 0 0.385 $CW 0.615
  # inverter gates
  r poly 0.37 0.63 [expr {$XGL + 0.135}] 0.78
  r poly [expr {$XGL - 0.135}] 0.63 [expr {$XGL + 0.135}] 1.21
  c pc $XGL 1.045
  r poly [expr {$XGR - 0.135}] 0.63 [expr {$CW - 0.37}] 0.78
  r poly [expr {$XGR - 0.135}] 0.54 [expr {$XGR + 0.135}] 0.87
  c pc $XGR 0.705
  # contacts on diffusion
  foreach {x y} [list $XBL 0 $XBL $YQ $XVS $H] { c ndc $x $y; c ndc [expr {$CW - $x}] $y }
  foreach {x y} [list $XPL $YQ $XPL $H] { c pdc $x $y; c pdc [expr {$CW - $x}] $y }
  # q: left contacts to the G_R contact, below the gates
  r li [expr {$XBL - 0.165}] [expr {$YQ - 0.085}] [expr {$XGR + 0.085}] [expr {$YQ + 0.085}]
  r li [expr {$XGR - 0.165}] [expr {$YQ - 0.085}] [expr {$XGR + 0.165}] 0.79
  # qb: right contacts, up over the pull-up, to the G_L contact above the gates
  r li [expr {$xpr - 0.165}] [expr {$YQ - 0.085}] [expr {$CW - $XBL + 0.165}] [expr {$YQ + 0.085}]
  r li [expr {$xpr - 0.085}] [expr {$YQ - 0.085}] [expr {$xpr + 0.085}] 1.13
  r li [expr {$XGL - 0.165}] 0.96 [expr {$xpr + 0.085}] 1.13
  # bitlines: contact stack to met2
  foreach x [list $XBL [expr {$CW - $XBL}]] {
    r li [expr {$x - 0.085}] -0.165 [expr {$x + 0.085}] 0.165
    c mcon $x 0
    r m1 [expr {$x - 0.13}] -0.16 [expr {$x + 0.13}] 0.16
    c via $x 0 0.13
    r m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $H
  }
  # vss: contact stack to met2 on each side
  foreach x [list $XVS [expr {$CW - $XVS}]] {
    r li [expr {$x - 0.085}] [expr {$H - 0.165}] [expr {$x + 0.085}] [expr {$H + 0.165}]
    c mcon $x $H
    r m1 [expr {$x - 0.13}] [expr {$H - 0.16}] [expr {$x + 0.13}] [expr {$H + 0.16}]
    c via $x $H 0.13
    r m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $H
  }
  # vdd: both pull-ups joined in li, one stack to met2 on the centre line
  r li [expr {$XPL - 0.165}] [expr {$H - 0.085}] [expr {$xpr + 0.165}] [expr {$H + 0.085}]
  c mcon $xc $H
  r m1 [expr {$xc - 0.13}] [expr {$H - 0.16}] [expr {$xc + 0.13}] [expr {$H + 0.16}]
  c via $xc $H 0.13
  r m2 [expr {$xc - 0.13}] 0 [expr {$xc + 0.13}] $H
  # labels
  lab wl$k m1 [expr {$xc}] 0.5
  lab xc${k}_q li [expr {$XBL + 0.4}] $YQ
  lab xc${k}_qb li [expr {$CW - $XBL - 0.4}] $YQ
}

for {set k 0} {$k < $ROWS} {incr k} { bitcell $k }

# ------------------------------------------------------------------------------
# Array ends
# ------------------------------------------------------------------------------
# Beyond the supply edge of the first and last rows each pull-down diffusion
# ends in a butted substrate tap and each pull-up diffusion in a butted well
# tap. The pull-up runs 0.40 um further than the pull-down before its tap, so
# that the n+ implants of the pull-down and of the well tap stay more than
# 0.38 um apart and the implant generator draws no narrow bridge between them. y counts away from the
# array. The rails in met2 run on past the end rows.

proc array_end {y sy} {
  global CW XPL XVS
  place 0 $y $sy
  set xc [expr {$CW / 2}]
  m ndiff 0.50 0 1.76 0.145
  m pdiff [expr {$XPL - 0.21}] 0 [expr {$XPL + 0.21}] 0.545
  r nwell 2.10 0 [expr {$CW - 2.10}] 1.145
  m psd 0.50 0.145 1.76 0.565
  m nsd [expr {$XPL - 0.21}] 0.545 [expr {$XPL + 0.21}] 0.965
  foreach {layer x yc} [list psc $XVS 0.355 nsc $XPL 0.755] {
    m $layer [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    m li [expr {$x - 0.165}] [expr {$yc - 0.085}] [expr {$x + 0.165}] [expr {$yc + 0.085}]
    m li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $yc
  }
  m m2 [expr {$XVS - 0.13}] 0 [expr {$XVS + 0.13}] 0.30
  r m2 [expr {$xc - 0.13}] 0 [expr {$xc + 0.13}] 0.30
}
array_end 0 -1
array_end [expr {$ROWS * $PITCH}] 1
place 0 0 1

# ------------------------------------------------------------------------------
# Precharge
# ------------------------------------------------------------------------------
# Above the array in one n-well: the equaliser with its gate across the
# column's centre line, so that BL and BLB meet it alike, then the two
# pull-ups mirrored on one gate line, their sources joined in met1 over the
# vdd rail with a well tap between them.

set XC      [expr {$CW / 2}]
set XBLB    [expr {$CW - $XBL}]
set YTOP    [expr {$ROWS * $PITCH}]
set YWELL   [expr {$YTOP + 1.05}]
set YEQ     [expr {$YWELL + 0.20 + $W_EQ / 2}]
set YPB     [expr {$YEQ + $W_EQ / 2 + 0.45}]
set YPG     [expr {$YPB + 0.46}]
set YPV     [expr {$YPB + 0.92}]
set XPRE    0.35

r nwell 2.10 [expr {$YTOP + 0.895}] [expr {$CW - 2.10}] $YWELL
r nwell 0 $YWELL $CW [expr {$YPV + 0.145 + 0.20}]

# equaliser
r pdiff [expr {$XC - 0.55}] [expr {$YEQ - $W_EQ / 2}] [expr {$XC + 0.55}] [expr {$YEQ + $W_EQ / 2}]
r poly [expr {$XC - 0.075}] [expr {$YEQ - $W_EQ / 2 - 0.13}] [expr {$XC + 0.075}] $YPG
foreach {x t} [list [expr {$XC - 0.33}] $XBL [expr {$XC + 0.33}] $XBLB] {
  c pdc $x $YEQ
  r li [expr {$x - 0.165}] [expr {$YEQ - 0.085}] [expr {$x + 0.165}] [expr {$YEQ + 0.085}]
  c mcon $x $YEQ
  stub $x $t $YEQ
  via1 $t $YEQ
}

# pull-ups
m pdiff $XPRE [expr {$YPB - 0.145}] [expr {$XPRE + $W_PRE}] [expr {$YPV + 0.145}]
r poly [expr {$XPRE - 0.13}] [expr {$YPG - 0.075}] [expr {$CW - $XPRE + 0.13}] [expr {$YPG + 0.075}]
set xs [expr {$XPRE + $W_PRE / 2}]
foreach {x t} [list $xs $XBL [expr {$CW - $xs}] $XBLB] {
  foreach y [list $YPB $YPV] {
    c pdc $x $y
    r li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    c mcon $x $y
  }
  stub $x $t $YPB
  via1 $t $YPB
}
stub $xs [expr {$CW - $xs}] $YPV
via1 $XC $YPV

# gate contact and well tap on the centre line
r poly [expr {$XC - 0.165}] [expr {$YPG - 0.135}] [expr {$XC + 0.165}] [expr {$YPG + 0.135}]
c pc $XC $YPG
r li [expr {$XC - 0.165}] [expr {$YPG - 0.085}] [expr {$XC + 0.165}] [expr {$YPG + 0.085}]
c mcon $XC $YPG
stub [expr {$XC - 0.10}] [expr {$XC + 0.10}] $YPG
r nsd [expr {$XC - 0.30}] [expr {$YPV - 0.145}] [expr {$XC + 0.30}] [expr {$YPV + 0.145}]
c nsc $XC $YPV
r li [expr {$XC - 0.165}] [expr {$YPV - 0.085}] [expr {$XC + 0.165}] [expr {$YPV + 0.085}]
c mcon $XC $YPV

# rails up from the array
foreach x [list $XBL $XBLB] { r m2 [expr {$x - 0.13}] $YTOP [expr {$x + 0.13}] [expr {$YPB + 0.16}] }
r m2 [expr {$XC - 0.13}] $YTOP [expr {$XC + 0.13}] [expr {$YPV + 0.16}]
lab pc_n m1 [expr {$XC + 0.12}] $YPG

# ------------------------------------------------------------------------------
# ------------------------------------------------------------------------------
# Periphery drawing
# ------------------------------------------------------------------------------
# Below the array the write driver and the detector are drawn in rows. A row
# holds an n strip and a p strip of diffusion across the column, with the
# gates' poly vertical between them. Gates and diffusion nodes sit on one
# lattice of LAT across the column, gates and nodes alternating, so that a
# vertical wire at a gate and one at the next node keep their spacing in li,
# met1 and met2. Within a row, li joins the nodes and met1 carries the rails
# over the contact lines and a few joins. Between rows, nets run down lattice
# columns in met2 and change columns on met3 tracks in the channels. Ports
# leave at the bottom edge, most of them in met4.

set LAT 0.41
proc X {k} { global XC LAT; return [expr {$XC + $LAT * $k}] }

# Painting in absolute um, corners in any order
proc rr {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  box values [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}
proc sq {layer x y hx {hy ""}} {
  if {$hy eq ""} { set hy $hx }
  rr $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}
proc hw {layer y x1 x2 {w 0.14}} {
  set h [expr {$w / 2}]
  rr $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vw {layer x y1 y2 {w 0.14}} {
  set h [expr {$w / 2}]
  rr $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Contacts and vias, each with its landing on both layers
proc mc {x y} { sq mcon $x $y 0.085; sq li $x $y 0.085; sq m1 $x $y 0.13 0.16 }
proc v1 {x y} { sq via $x $y 0.13; sq m1 $x $y 0.13 0.16; sq m2 $x $y 0.13 0.16 }
proc v2 {x y} { sq via2 $x $y 0.14; sq m2 $x $y 0.14 0.185; sq m3 $x $y 0.165 }
proc stack12 {x y} { mc $x $y; v1 $x $y }
proc stack123 {x y} { mc $x $y; v1 $x $y; v2 $x $y }
proc v3 {x y} { sq via3 $x $y 0.16; sq m3 $x $y 0.16 0.19; sq m4 $x $y 0.165 }

# A via stack that lands alone on met3 needs the layer's minimum area
proc v3big {x y} { v3 $x $y; sq m3 $x $y 0.165 0.37 }

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A row is placed by the y of its n strip's edge on the gap (yg) and its
# direction (sy = 1 puts the p strip above). u counts from that edge toward
# the p strip. Contacts lie 0.145 from the gap edge of their strip, and the
# rails in met1 cover the two contact lines.

proc row {name yg sy gap wn wp} {
  global ROW
  foreach {key value} [list yg $yg sy $sy gap $gap wn $wn wp $wp] { set ROW($name,$key) $value }
}
proc ry {name u} { global ROW; return [expr {$ROW($name,yg) + $ROW($name,sy) * $u}] }
proc rowu {name what} {
  global ROW
  set g $ROW($name,gap); set wn $ROW($name,wn); set wp $ROW($name,wp)
  switch $what {
    nc     { return -0.145 }
    pc     { return [expr {$g + 0.145}] }
    npad   { return [expr {-($wn + 0.32)}] }
    ppad   { return [expr {$g + $wp + 0.32}] }
    gpad   { return 0.28 }
    gpadp  { return [expr {$g - 0.32}] }
    nedge  { return [expr {-($wn + 0.485)}] }
  }
}
proc rowy {name what} { return [ry $name [rowu $name $what]] }

# Substrate and well taps in a row's two strips, contacted under the rails
proc taps {name x1 x2 {xs {}}} {
  global ROW
  set g $ROW($name,gap)
  rr psd $x1 [ry $name -0.42] $x2 [ry $name 0]
  rr nsd $x1 [ry $name $g] $x2 [ry $name [expr {$g + 0.42}]]
  foreach x $xs {
    foreach {type u} [list psc -0.145 nsc [expr {$g + 0.145}]] {
      set y [ry $name $u]
      sq $type $x $y 0.085; sq li $x $y 0.085 0.17; sq mcon $x $y 0.085
    }
  }
}

# Rails across the column: vss over the n contacts, vdd over the p contacts
proc rails {name} {
  global ROW CW
  set g $ROW($name,gap)
  rr m1 0 [ry $name -0.26] $CW [ry $name -0.03]
  rr m1 0 [ry $name [expr {$g + 0.03}]] $CW [ry $name [expr {$g + 0.26}]]
}

# ------------------------------------------------------------------------------
# Stacks
# ------------------------------------------------------------------------------
# A stack is a list that alternates node and gate entries from lattice point
# k0 on. A node entry is n:p, each side a net (contacted), - (diffusion
# without contact) or empty (no diffusion). A gate entry is a net for a gate
# common to both strips, or n/p for separate gates; an empty side has none.
# A gate net ends in @n, @p or @g for its pad: beyond the n strip, beyond the
# p strip or in the gap. mirror = 1 reads the list from right to left.

proc stack {name k0 wn wp items {mirror 0}} {
  global ROW
  set g $ROW($name,gap)
  set dir [expr {$mirror ? -1 : 1}]
  set n [llength $items]
  # node and gate entries by lattice point
  set nodes {}
  set gates {}
  for {set i 0} {$i < $n} {incr i} {
    set k [expr {$k0 + $dir * $i}]
    if {$i % 2 == 0} { lappend nodes $k [lindex $items $i] } else { lappend gates $k [lindex $items $i] }
  }
  # diffusion runs, one strip at a time
  foreach side {n p} w [list $wn $wp] ulo [list [expr {-$wn}] $g] uhi [list 0 [expr {$g + $wp}]] \
          diff {ndiff pdiff} dc {ndc pdc} rail {vss vdd} uc [list -0.145 [expr {$g + 0.145}]] {
    if {$w == 0} { continue }
    set prev ""; set start ""
    for {set i 0} {$i < [llength $nodes]} {incr i 2} {
      set k [lindex $nodes $i]
      set entry [lindex $nodes [expr {$i + 1}]]
      set net [lindex [split $entry :] [expr {$side eq "n" ? 0 : 1}]]
      # a run ends at a missing node, or across an empty gate between different nets
      set gate ""
      if {$i > 0} {
        set gentry [lindex $gates [expr {$i - 1}]]
        set gate [gateside $gentry $side]
      }
      set joined [expr {$prev ne "" && $net ne "" && ($gate ne "" || $net eq $prev)}]
      if {!$joined} {
        if {$start ne ""} { diffrun $name $diff $start $last $ulo $uhi }
        set start [expr {$net ne "" ? $k : ""}]
      }
      if {$net ne ""} { set last $k }
      set prev $net
      if {$net ne "" && $net ne "-"} {
        set x [X $k]; set y [ry $name $uc]
        sq $dc $x $y 0.085
        sq li $x $y 0.085 0.17
        if {$net eq $rail} { sq mcon $x $y 0.085 }
      }
    }
    if {$start ne ""} { diffrun $name $diff $start $last $ulo $uhi }
  }
  # gates, each with its pad
  for {set i 0} {$i < [llength $gates]} {incr i 2} {
    set k [lindex $gates $i]
    set entry [lindex $gates [expr {$i + 1}]]
    set gn [gateside $entry n]; set gp [gateside $entry p]
    set x [X $k]
    if {$gn ne "" && $gn eq $gp} {
      gatepoly $name $k [expr {-$wn - 0.13}] [expr {$g + $wp + 0.13}] $gn both
    } else {
      if {$gn ne ""} { gatepoly $name $k [expr {-$wn - 0.13}] 0.13 $gn n }
      if {$gp ne ""} { gatepoly $name $k [expr {$g - 0.13}] [expr {$g + $wp + 0.13}] $gp p }
    }
  }
}

proc gateside {entry side} {
  if {[string first / $entry] < 0} { return $entry }
  return [lindex [split $entry /] [expr {$side eq "n" ? 0 : 1}]]
}

proc diffrun {name diff k1 k2 ulo uhi} {
  set xa [expr {min([X $k1], [X $k2]) - 0.125}]
  set xb [expr {max([X $k1], [X $k2]) + 0.125}]
  rr $diff $xa [ry $name $ulo] $xb [ry $name $uhi]
}

# Gate poly from ulo to uhi, stretched to its pad
proc gatepoly {name k ulo uhi spec kind} {
  set where [lindex [split $spec @] 1]
  switch $where {
    n { set up [rowu $name npad] }
    p { set up [rowu $name ppad] }
    g { set up [expr {$kind eq "p" ? [rowu $name gpadp] : [rowu $name gpad]}] }
  }
  set ulo [expr {min($ulo, $up)}]; set uhi [expr {max($uhi, $up)}]
  set x [X $k]
  rr poly [expr {$x - 0.075}] [ry $name $ulo] [expr {$x + 0.075}] [ry $name $uhi]
  set y [ry $name $up]
  sq poly $x $y 0.135 0.165
  sq pc $x $y 0.085
  sq li $x $y 0.085 0.17
}

# Wiring helpers on the lattice: li and met1 at the 0.17 and 0.14 minimum
proc liv {x y1 y2} { vw li $x $y1 $y2 0.17 }
proc lih {y x1 x2} { hw li $y $x1 $x2 0.17 }
proc m1v {x y1 y2} { vw m1 $x $y1 $y2 0.14 }
proc m1h {y x1 x2} { hw m1 $y $x1 $x2 0.14 }
proc m2v {x y1 y2} { vw m2 $x $y1 $y2 0.14 }
proc m2h {y x1 x2} { hw m2 $y $x1 $x2 0.14 }
proc m3v {x y1 y2} { vw m3 $x $y1 $y2 0.30 }
proc m3h {y x1 x2} { hw m3 $y $x1 $x2 0.30 }
proc m4v {x y1 y2} { vw m4 $x $y1 $y2 0.30 }

# Paths through a list of points, each leg horizontal or vertical
proc lipath {args} { path li 0.17 {*}$args }
proc path {layer w args} {
  set h [expr {$w / 2}]
  set pts $args
  for {set i 0} {$i + 3 < [llength $pts]} {incr i 2} {
    lassign [lrange $pts $i [expr {$i + 3}]] xa ya xb yb
    if {$xa == $xb} { rr $layer [expr {$xa - $h}] [expr {min($ya, $yb) - $h}] [expr {$xa + $h}] [expr {max($ya, $yb) + $h}]
    } else { rr $layer [expr {min($xa, $xb) - $h}] [expr {$ya - $h}] [expr {max($xa, $xb) + $h}] [expr {$ya + $h}] }
  }
}

# ------------------------------------------------------------------------------
# Row A: write driver
# ------------------------------------------------------------------------------
# Both halves mirror each other about the centre line. Each pull-down pair
# runs from vss to its bitline on one n strip, and above it the enable
# pull-up and the cross-coupled pull-up share ph. BL reaches the gate of the
# right pull-up over the p strip in li, and BLB the gate of the left one in
# the gap in met1.

row A -3.025 1 1.0 1.0 0.42
stack A -5 1.0 0.42 {vss:vdd dnw@n/wn@p -:ph wen@n/blb@g bl:bl {} blb:blb wen@n/bl@p -:ph d@n/wn@p vss:vdd}
rails A

lipath [X -1] [rowy A nc] [X -1] [rowy A pc] [X -1] [rowy A ppad] [X 2] [rowy A ppad]
lipath [X 1] [rowy A nc] [X 1] [rowy A pc]
mc [X 1] [ry A 0.68]; mc [X -2] [ry A 0.68]
m1h [ry A 0.68] [X -2] [X 1]
vw m1 [X 1] [ry A 0.30] [ry A 0.68] 0.26

# ph in met3 across the gap, clear of the bitlines' met2
foreach k {-3 3} { lipath [X $k] [rowy A pc] [X $k] [ry A 0.72]; stack123 [X $k] [ry A 0.72] }
m3h [ry A 0.72] [X -3] [X 3]

# wn to both enable gates, and the two wen pads joined
foreach k {-4 4} { mc [X $k] [rowy A ppad] }
m1h [rowy A ppad] [X -5] [X 4]
v1 [X -5] [rowy A ppad]
foreach k {-2 2 4} { mc [X $k] [rowy A npad] }
m1h [rowy A npad] [X -2] [X 2]
stack12 [X -4] [rowy A npad]
foreach k {0 4} { v1 [X $k] [rowy A npad]; v2 [X $k] [rowy A npad]; v3big [X $k] [rowy A npad] }

# bitlines: from the array's rails in met3, then straight down in met2
foreach k {-1 1} xr [list $XBL $XBLB] {
  vw m2 $xr -0.20 0.05 0.28
  v2 $xr -0.20
  v2 [X $k] -0.20
  m3h -0.20 $xr [X $k]
  stack12 [X $k] [ry A 0.30]
}

# supplies from the array: vdd down the centre, vss along the strap
v1 $XC [rowy A pc]
m2v $XC [rowy A pc] -0.10
foreach x [list $XVS [expr {$CW - $XVS}]] { m2v $x -0.75 -0.20; v1 $x -0.75 }
rr m1 [expr {[X -7] - 0.13}] -0.88 [expr {$CW - $XVS + 0.15}] -0.62
v1 [X -7] -0.75
rr nwell 0 [ry A 0.82] $CW -1.145

# ------------------------------------------------------------------------------
# Row B: bitline latch
# ------------------------------------------------------------------------------
# f = NOR(bl, t) on the left half and t = NOR(blb, f) on the right, with the
# bitline gates' pads side by side in the gap. Each output reaches the other
# half's gate round one side of the row in li.

row B -5.585 -1 0.6 0.42 0.84
stack B -4 0.42 0.84 {vss:f t@p f:- bl@g vss:vdd blb@g t:- f@n vss:t}
rails B
lipath [X -2] [rowy B nc] [X -2] [ry B 0.3] [X -4] [ry B 0.3] [X -4] [rowy B pc]
lipath [X -2] [rowy B nc] [X -2] [rowy B npad] [X 3] [rowy B npad]
lipath [X 2] [rowy B nc] [X 2] [ry B 0.3] [X 4] [ry B 0.3] [X 4] [rowy B pc]
lipath [X 4] [rowy B pc] [X 4] [rowy B ppad] [X -3] [rowy B ppad]
foreach k {-1 1} { stack12 [X $k] [ry B 0.28]; m2v [X $k] [ry B 0.28] -0.20 }
stack12 [X -2] [ry B 0.3]
stack12 [X -3] [rowy B ppad]

# ------------------------------------------------------------------------------
# Channel B-C
# ------------------------------------------------------------------------------

set y1 [expr {[rowy B ppad] - 0.50}]
set y2 [expr {$y1 - 0.70}]
# dnw up to the driver, f across to its column, wn up to the driver
foreach {k1 k2 y} [list -6 -4 $y1 -2 -1 $y1 -5 5 $y2] { v2 [X $k1] $y; v2 [X $k2] $y; m3h $y [X $k1] [X $k2] }
rr m2 [expr {[X -2] - 0.14}] [expr {$y1 - 0.185}] [expr {[X -1] + 0.14}] [expr {$y1 + 0.185}]
rr m3 [expr {[X -2] - 0.165}] [expr {$y1 - 0.165}] [expr {[X -1] + 0.165}] [expr {$y1 + 0.165}]
m2v [X -4] [rowy A npad] $y1
m2v [X -2] [ry B 0.3] $y1
m2v [X -5] [rowy A ppad] $y2

# ------------------------------------------------------------------------------
# Row C: data inverters and the write enable inverter
# ------------------------------------------------------------------------------
# The two inverters of d share their vss and vdd contacts. Taps for the
# n-well above and the substrate sit between the stacks.

row C [expr {$y2 - 0.40 - 1.27}] 1 0.85 0.42 0.42
stack C -7 0.42 0.42 {dnw:dnw d@n vss:vdd d@n dn:dn}
stack C 3 0.42 0.42 {vss:vdd wen@n wn:wn}
rails C
taps C [expr {[X -1] - 0.1}] [expr {[X 1] + 0.1}] [list [X 0]]
lipath [X -7] [rowy C nc] [X -7] [rowy C pc]
lipath [X -7] [ry C 0.3] [X -6] [ry C 0.3]
stack12 [X -6] [ry C 0.3]
m2v [X -6] [ry C 0.3] $y1
lipath [X -3] [rowy C nc] [X -3] [rowy C pc]
lipath [X -3] [ry C 0.3] [X -2] [ry C 0.3]
stack12 [X -2] [ry C 0.3]
lipath [X 5] [rowy C nc] [X 5] [rowy C pc]
stack12 [X 5] [ry C 0.3]
m2v [X 5] [ry C 0.3] $y2
foreach k {-6 -4 4} { stack12 [X $k] [rowy C npad] }
rr nwell 0 [ry B 0.42] $CW [ry C 0.42]

# ------------------------------------------------------------------------------
# Channel C-D
# ------------------------------------------------------------------------------

set y3 [expr {[rowy C npad] - 0.50}]
set y4 [expr {$y3 - 0.70}]
set y5 [expr {$y4 - 0.70}]
# dn to its column, d to both data inverters, wen to the enable inverter
foreach {k1 k2 y} [list -2 3 $y3 -6 -4 $y4 0 4 $y5] { m3h $y [X $k1] [X $k2] }
foreach k {-2 3} { v2 [X $k] $y3 }
foreach k {-6 -4} { v2 [X $k] $y4; m2v [X $k] $y4 [rowy C npad] }
m3h $y4 [X -4] [X 4]
v3 [X 4] $y4
v3 [X 0] $y5; v2 [X 4] $y5
m2v [X 4] $y5 [rowy C npad]
m2v [X -2] [ry C 0.3] $y3

# ------------------------------------------------------------------------------
# Row D: data latch and output driver
# ------------------------------------------------------------------------------
# qs = NOR(f, qn) and qn = NOR(t, qs), drawn as the bitline latch with t and
# f in the gap, and the output inverter of qn at the right.

row D [expr {$y5 - 0.45 - 1.16}] -1 0.6 0.84 1.26
stack D -6 0.42 0.42 {vss:qn qs@p qn:- t@g vss:vdd f@g qs:- qn@n vss:qs}
stack D 4 0.84 1.26 {q:q qn@n vss:vdd}
rails D
lipath [X -4] [rowy D nc] [X -4] [ry D 0.3] [X -6] [ry D 0.3] [X -6] [rowy D pc]
lipath [X -4] [rowy D nc] [X -4] [rowy D npad] [X 5] [rowy D npad]
lipath [X 0] [rowy D nc] [X 0] [ry D 0.3] [X 2] [ry D 0.3] [X 2] [rowy D pc]
lipath [X 2] [rowy D pc] [X 2] [rowy D ppad] [X -5] [rowy D ppad]
lipath [X 4] [rowy D nc] [X 4] [rowy D pc]
lipath [X 4] [ry D 0.3] [X 6] [ry D 0.3]
stack123 [X 6] [ry D 0.3]; v3big [X 6] [ry D 0.3]
foreach k {-3 -1} { stack12 [X $k] [ry D 0.28] }
m2v [X -3] [rowy B ppad] [ry D 0.28]
m2v [X -1] $y1 [ry D 0.28]
m2v [X 3] $y3 [rowy D ppad]

# ------------------------------------------------------------------------------
# Channel D-E
# ------------------------------------------------------------------------------
# In the shared n-well; an n-tap strip runs across it.

set y6 [expr {[rowy D ppad] - 0.50}]
set y7 [expr {$y6 - 0.70}]
foreach {k1 k2 y} [list -3 -2 $y6 3 6 $y6 -1 4 $y7] { v2 [X $k1] $y; v2 [X $k2] $y; m3h $y [X $k1] [X $k2] }
rr m2 [expr {[X -3] - 0.14}] [expr {$y6 - 0.185}] [expr {[X -2] + 0.14}] [expr {$y6 + 0.185}]
rr m3 [expr {[X -3] - 0.165}] [expr {$y6 - 0.165}] [expr {[X -2] + 0.165}] [expr {$y6 + 0.165}]
m2v [X -3] [ry D 0.28] $y6
m2v [X -1] [ry D 0.28] $y7
m2v [X 3] [rowy D ppad] $y6
set ytap [expr {$y7 - 0.20}]
rr nsd [expr {[X -5] - 0.25}] [expr {$ytap - 0.145}] [expr {[X 5] + 0.25}] [expr {$ytap + 0.145}]
foreach k {-5 -3 3 5} { sq nsc [X $k] $ytap 0.085; sq li [X $k] $ytap 0.17 0.085; sq mcon [X $k] $ytap 0.085 }
rr m1 [expr {[X -5] - 0.15}] [expr {$ytap - 0.115}] [X 7] [expr {$ytap + 0.115}]
m1h $ytap [X 5] [X 7]

# ------------------------------------------------------------------------------
# Rows E and F: match gates
# ------------------------------------------------------------------------------
# xt pulls low for verify and (t and d, or f and dn); xf is the same with d
# and dn exchanged. Drawn as one stack each, mirrored, so that t, verify and
# f line up in both rows. Inside the row: the output in the gap (met1 to the
# inverter's gate), the pull-down join below the pads in li, and the pull-up
# join beyond the p strip in met1 under the output's li.

proc matchrow {name y sy x m a b} {
  row $name $y $sy 0.6 0.42 0.42
  stack $name 7 0.42 0.42 [list vss:$x $b@n -:${x}u f@n ${x}m:$x verify@n $x:vdd {} ${x}m:vdd t@n -:${x}u $a@n vss:vdd $x@g $m:$m] 1
  rails $name
  set u1 1.16; set u2 1.585; set un -1.165
  lipath [X 1] [rowy $name nc] [X 1] [ry $name 0.3] [X 3] [ry $name 0.3] [X 3] [rowy $name pc]
  lipath [X 3] [rowy $name pc] [X 3] [ry $name $u2] [X 7] [ry $name $u2] [X 7] [rowy $name pc]
  mc [X 1] [ry $name 0.28]; mc [X -6] [ry $name 0.28]
  m1h [ry $name 0.28] [X -6] [X 1]
  lipath [X 3] [rowy $name nc] [X 3] [ry $name $un] [X -1] [ry $name $un] [X -1] [rowy $name nc]
  foreach k {5 -3} { lipath [X $k] [rowy $name pc] [X $k] [ry $name $u1]; mc [X $k] [ry $name $u1] }
  m1h [ry $name $u1] [X -3] [X 5]
  lipath [X -7] [rowy $name nc] [X -7] [rowy $name pc]
  foreach k {-4 -2 2 4 6} { stack12 [X $k] [rowy $name npad] }
}
set yE [expr {$y7 - 0.40 - 1.75}]
matchrow E $yE 1 xt mt d dn
rr nwell 0 [ry D 0.42] $CW [ry E 0.42]

# mt out below the pads
lipath [X -7] [rowy E nc] [X -7] [ry E -1.165] [X -6] [ry E -1.165]
stack12 [X -6] [ry E -1.165]

# ------------------------------------------------------------------------------
# Channel E-F
# ------------------------------------------------------------------------------
# t, verify and f pass straight between the two rows' pads. d and dn change
# sides, dn by way of a dogleg on the empty centre column.

set yEp [rowy E npad]
set y8  [expr {$yEp - 0.85}]
set y9  [expr {$y8 - 0.70}]
set y10 [expr {$y9 - 0.70}]
set yF  [expr {$y10 - 0.45 - 1.60}]
matchrow F $yF -1 xf mf dn d
set yFp [rowy F npad]
foreach k {-2 2 4} { m2v [X $k] $yEp $yFp }
v2 [X 2] $yEp; v3big [X 2] $yEp

# dn: from E's pad down the right side, across, and down to F's pad on the left
v2 [X 6] $y8; v2 [X 0] $y8; m3h $y8 [X 0] [X 6]
m2v [X 6] $yEp $y8
m2v [X 0] $y8 $y10
v2 [X 0] $y10; v2 [X -4] $y10; m3h $y10 [X -4] [X 0]
m2v [X -4] $y10 $yFp

# d: from its met4 column to E's pad on the left and F's pad on the right
v3 [X 4] $y9; v2 [X -4] $y9; v2 [X 6] $y9
m3h $y9 [X -4] [X 6]
m2v [X -4] $y9 $yEp
m2v [X 6] $y9 $yFp

# mf out above F's pads, mt passes by on its left
lipath [X -7] [rowy F nc] [X -7] [ry F -1.165] [X -5] [ry F -1.165]
stack123 [X -5] [ry F -1.165]; v3big [X -5] [ry F -1.165]

# ------------------------------------------------------------------------------
# Row G: completion
# ------------------------------------------------------------------------------
# dnn = NOR(t, f) and done = not dnn, with taps for the n-well shared with F.

set y11 [expr {[ry F 1.75] - 0.35}]
row G [expr {$y11 - 0.40 - 1.27}] 1 0.85 0.42 0.42
stack G -5 0.42 0.42 {done:done dnn@n vss:vdd t@g dnn:- f@n vss:dnn}
rails G
taps G [expr {[X 3] - 0.1}] [expr {[X 6] + 0.25}] [list [X 4] [X 6]]
lipath [X -1] [rowy G nc] [X -1] [ry G 0.3] [X 1] [ry G 0.3] [X 1] [rowy G pc]
lipath [X -1] [rowy G nc] [X -1] [rowy G npad] [X -4] [rowy G npad]
lipath [X -5] [rowy G nc] [X -5] [rowy G pc]
stack12 [X -5] [ry G 0.3]
stack12 [X -2] [ry G 0.28]
stack12 [X 0] [rowy G npad]
rr nwell 0 [ry F 0.42] $CW [ry G 0.42]

# t and f come down from F; f moves to its pad's column above G
m2v [X -2] $yFp [ry G 0.28]
m2v [X 4] $yFp $y11
v2 [X 4] $y11; v2 [X 0] $y11; m3h $y11 [X 0] [X 4]
m2v [X 0] $y11 [rowy G npad]

# f and t and dn through E from the channel above
m2v [X -2] $y6 $yEp
m2v [X 4] $y7 $yEp
m2v [X 6] $y6 $yEp

# ------------------------------------------------------------------------------
# Supplies and ports
# ------------------------------------------------------------------------------
# vss runs down the left edge column and vdd down the right one, with a via
# on every row's rail. Ports leave at the bottom edge: d, wen, verify, q and
# mf in met4, done and mt in met2.

set ybot [expr {[rowy G nedge] - 0.20}]
m2v [X -7] -0.75 [ry G -0.145]
m2v [X 7] [rowy A pc] [ry G 0.745]
foreach name {A B C D E F G} {
  v1 [X -7] [rowy $name nc]
  v1 [X 7] [rowy $name pc]
}
v1 [X 7] $ytap

m4v [X 0] $ybot [rowy A npad]
m4v [X 2] $ybot $yEp
m4v [X 4] $ybot [rowy A npad]
m4v [X 6] $ybot [ry D 0.3]
m4v [X -5] $ybot [ry F -1.165]
m2v [X -6] $ybot [ry E -1.165]
m2v [X -5] $ybot [ry G 0.3]

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

foreach {net k} {bl -1 blb 1} { lab $net m2 [X $k] -0.5 }
foreach {net k} {wen 0 verify 2 d 4 q 6 mf -5} { lab $net m4 [X $k] [expr {$ybot + 0.15}] }
foreach {net k} {mt -6 done -5} { lab $net m2 [X $k] [expr {$ybot + 0.45}] }
lab vss m2 [X -7] $ytap
lab vdd m2 [X 7] [expr {$ytap - 0.4}]

set PORTS {}
for {set k 0} {$k < $ROWS} {incr k} { lappend PORTS wl$k }
lappend PORTS pc_n wen verify d q done mt mf vdd vss
set n 1
foreach net $PORTS {
  select clear
  findlabel $net
  port make $n
  incr n
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/column.gds
