# ==============================================================================
# column.tcl   layout of one bit column with its periphery
# ==============================================================================
# Run by `make layout` in Magic with the kit's magicrc. Units are um, x runs
# across the column and y up it. Device sizes come from the schematics.

set PITCH 1.40             ;# bitcell row pitch, the one repeat of the array
set WIDTH 6.54             ;# column width, kept by the periphery
set ROWS  16

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------
# draw paints a rectangle through the current placement, whose origin is
# (ORIGIN_X, ORIGIN_Y) and whose FLIP is -1 for a mirrored row.
# draw_mirrored paints it and its mirror about the column's centre line.
# draw_contact paints a contact square centred on a point.

set ORIGIN_X 0.0; set ORIGIN_Y 0.0; set FLIP 1
proc micron {value} { return [format %.3fum $value] }
proc draw {layer x1 y1 x2 y2} {
  global ORIGIN_X ORIGIN_Y FLIP
  set ya [expr {$ORIGIN_Y + $FLIP * $y1}]; set yb [expr {$ORIGIN_Y + $FLIP * $y2}]
  if {$ya > $yb} { lassign [list $yb $ya] ya yb }
  box values [micron [expr {$ORIGIN_X + $x1}]] [micron $ya] [micron [expr {$ORIGIN_X + $x2}]] [micron $yb]
  paint $layer
}
proc draw_mirrored {layer x1 y1 x2 y2} {
  global WIDTH
  draw $layer $x1 $y1 $x2 $y2
  draw $layer [expr {$WIDTH - $x2}] $y1 [expr {$WIDTH - $x1}] $y2
}
proc draw_contact {layer x y {half 0.085}} {
  draw $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc place {x y flip} { global ORIGIN_X ORIGIN_Y FLIP; set ORIGIN_X $x; set ORIGIN_Y $y; set FLIP $flip }
proc mark {name layer x y} {
  global ORIGIN_X ORIGIN_Y FLIP
  set yy [expr {$ORIGIN_Y + $FLIP * $y}]
  box values [micron [expr {$ORIGIN_X + $x}]] [micron $yy] [micron [expr {$ORIGIN_X + $x}]] [micron $yy]
  label $name c $layer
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
# diffusion, pull-up in the n-well. The left inverter's gate is contacted
# left of the centre line and reached by qb in local interconnect above the
# gates; the right one is contacted right of it and reached by q below the
# gates. BL, BLB (met2) have the same width and the same neighbours (vss met2
# and the word-line contact) on either side.

set X_PULLUP     2.49      ;# pull-up diffusion centres: X_PULLUP and WIDTH - X_PULLUP
set X_GATE_LEFT  3.02      ;# left inverter's gate contact
set X_GATE_RIGHT 3.52      ;# right inverter's gate contact
set X_BITLINE    0.71      ;# bitline contact and met2 centre
set X_VSS        1.30      ;# vss contact and met2 centre
set Y_STORAGE    0.49      ;# q and qb contacts
proc bitcell {row} {
  global PITCH WIDTH X_PULLUP X_GATE_LEFT X_GATE_RIGHT X_BITLINE X_VSS Y_STORAGE
  set height $PITCH; set centre [expr {$WIDTH / 2}]
  if {$row % 2 == 0} { place 0 [expr {($row + 1) * $height}] -1 } else { place 0 [expr {$row * $height}] 1 }
  set pullup_right [expr {$WIDTH - $X_PULLUP}]
  # diffusions: access 0.42 wide, pull-down 1.26, pull-up 0.42
  draw_mirrored ndiff 0.50 0 0.92 0.37
  draw_mirrored ndiff 0.50 0.37 1.76 $height
  draw_mirrored pdiff [expr {$X_PULLUP - 0.21}] 0.365 [expr {$X_PULLUP + 0.21}] $height
  draw nwell 2.10 0 [expr {$WIDTH - 2.10}] $height
  # word line: poly across, contacted at both ends, strapped in met1
  draw poly 0.035 0.14 [expr {$WIDTH - 0.035}] 0.29
  draw_mirrored poly 0.035 0.105 0.365 0.375
  draw_mirrored pc 0.115 0.155 0.285 0.325
  draw_mirrored li 0.035 0.155 0.365 0.585
  draw_mirrored mcon 0.115 0.415 0.285 0.585
  draw m1 0 0.385 $WIDTH 0.615
  # inverter gates
  draw poly 0.37 0.63 [expr {$X_GATE_LEFT + 0.135}] 0.78
  draw poly [expr {$X_GATE_LEFT - 0.135}] 0.63 [expr {$X_GATE_LEFT + 0.135}] 1.21
  draw_contact pc $X_GATE_LEFT 1.045
  draw poly [expr {$X_GATE_RIGHT - 0.135}] 0.63 [expr {$WIDTH - 0.37}] 0.78
  draw poly [expr {$X_GATE_RIGHT - 0.135}] 0.54 [expr {$X_GATE_RIGHT + 0.135}] 0.87
  draw_contact pc $X_GATE_RIGHT 0.705
  # contacts on diffusion
  foreach {x y} [list $X_BITLINE 0 $X_BITLINE $Y_STORAGE $X_VSS $height] { draw_contact ndc $x $y; draw_contact ndc [expr {$WIDTH - $x}] $y }
  foreach {x y} [list $X_PULLUP $Y_STORAGE $X_PULLUP $height] { draw_contact pdc $x $y; draw_contact pdc [expr {$WIDTH - $x}] $y }
  # q: left contacts to the right gate's contact, below the gates
  draw li [expr {$X_BITLINE - 0.165}] [expr {$Y_STORAGE - 0.085}] [expr {$X_GATE_RIGHT + 0.085}] [expr {$Y_STORAGE + 0.085}]
  draw li [expr {$X_GATE_RIGHT - 0.165}] [expr {$Y_STORAGE - 0.085}] [expr {$X_GATE_RIGHT + 0.165}] 0.79
  # qb: right contacts, up over the pull-up, to the left gate's contact above the gates
  draw li [expr {$pullup_right - 0.165}] [expr {$Y_STORAGE - 0.085}] [expr {$WIDTH - $X_BITLINE + 0.165}] [expr {$Y_STORAGE + 0.085}]
  draw li [expr {$pullup_right - 0.085}] [expr {$Y_STORAGE - 0.085}] [expr {$pullup_right + 0.085}] 1.13
  draw li [expr {$X_GATE_LEFT - 0.165}] 0.96 [expr {$pullup_right + 0.085}] 1.13
  # bitlines: contact stack to met2
  foreach x [list $X_BITLINE [expr {$WIDTH - $X_BITLINE}]] {
    draw li [expr {$x - 0.085}] -0.165 [expr {$x + 0.085}] 0.165
    draw_contact mcon $x 0
    draw m1 [expr {$x - 0.13}] -0.16 [expr {$x + 0.13}] 0.16
    draw_contact via $x 0 0.13
    draw m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
  }
  # vss: contact stack to met2 on each side
  foreach x [list $X_VSS [expr {$WIDTH - $X_VSS}]] {
    draw li [expr {$x - 0.085}] [expr {$height - 0.165}] [expr {$x + 0.085}] [expr {$height + 0.165}]
    draw_contact mcon $x $height
    draw m1 [expr {$x - 0.13}] [expr {$height - 0.16}] [expr {$x + 0.13}] [expr {$height + 0.16}]
    draw_contact via $x $height 0.13
    draw m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
  }
  # vdd: both pull-ups joined in li, one stack to met2 on the centre line
  draw li [expr {$X_PULLUP - 0.165}] [expr {$height - 0.085}] [expr {$pullup_right + 0.165}] [expr {$height + 0.085}]
  draw_contact mcon $centre $height
  draw m1 [expr {$centre - 0.13}] [expr {$height - 0.16}] [expr {$centre + 0.13}] [expr {$height + 0.16}]
  draw_contact via $centre $height 0.13
  draw m2 [expr {$centre - 0.13}] 0 [expr {$centre + 0.13}] $height
  # labels
  mark wl$row m1 [expr {$centre}] 0.5
  mark xc${row}_q li [expr {$X_BITLINE + 0.4}] $Y_STORAGE
  mark xc${row}_qb li [expr {$WIDTH - $X_BITLINE - 0.4}] $Y_STORAGE
}

for {set row 0} {$row < $ROWS} {incr row} { bitcell $row }

# ------------------------------------------------------------------------------
# Array ends
# ------------------------------------------------------------------------------
# Beyond the supply edge of the first and last rows each pull-down diffusion
# ends in a butted substrate tap and each pull-up diffusion in a butted well
# tap. The pull-up runs 0.40 um further than the pull-down before its tap, so
# that the n+ implants of the pull-down and of the well tap stay more than
# 0.38 um apart and the implant generator draws no narrow bridge between
# them. y counts away from the array. The rails in met2 run on past the end
# rows.

proc array_end {y flip} {
  global WIDTH X_PULLUP X_VSS
  place 0 $y $flip
  set centre [expr {$WIDTH / 2}]
  draw_mirrored ndiff 0.50 0 1.76 0.145
  draw_mirrored pdiff [expr {$X_PULLUP - 0.21}] 0 [expr {$X_PULLUP + 0.21}] 0.545
  draw nwell 2.10 0 [expr {$WIDTH - 2.10}] 1.145
  draw_mirrored psd 0.50 0.145 1.76 0.565
  draw_mirrored nsd [expr {$X_PULLUP - 0.21}] 0.545 [expr {$X_PULLUP + 0.21}] 0.965
  foreach {layer x middle} [list psc $X_VSS 0.355 nsc $X_PULLUP 0.755] {
    draw_mirrored $layer [expr {$x - 0.085}] [expr {$middle - 0.085}] [expr {$x + 0.085}] [expr {$middle + 0.085}]
    draw_mirrored li [expr {$x - 0.165}] [expr {$middle - 0.085}] [expr {$x + 0.165}] [expr {$middle + 0.085}]
    draw_mirrored li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $middle
  }
  draw_mirrored m2 [expr {$X_VSS - 0.13}] 0 [expr {$X_VSS + 0.13}] 0.30
  draw m2 [expr {$centre - 0.13}] 0 [expr {$centre + 0.13}] 0.30
}
array_end 0 -1
array_end [expr {$ROWS * $PITCH}] 1
place 0 0 1

# ------------------------------------------------------------------------------
# Periphery drawing
# ------------------------------------------------------------------------------
# Rows of an n strip and a p strip across the column, gates vertical. Gates
# and nodes alternate on one lattice, so that wires on neighbouring lattice
# columns keep their spacing in li, met1 and met2.

set LATTICE 0.41
set CENTRE  [expr {$WIDTH / 2}]
proc lattice {k} { global CENTRE LATTICE; return [expr {$CENTRE + $LATTICE * $k}] }

# Absolute painting
proc rectangle {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  box values [micron $x1] [micron $y1] [micron $x2] [micron $y2]
  paint $layer
}
proc centred {layer x y half_x {half_y ""}} {
  if {$half_y eq ""} { set half_y $half_x }
  rectangle $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}
proc horizontal {layer y x1 x2 {width 0.14}} {
  set half [expr {$width / 2}]
  rectangle $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc vertical {layer x y1 y2 {width 0.14}} {
  set half [expr {$width / 2}]
  rectangle $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Wires through points
proc route {layer width args} {
  set half [expr {$width / 2}]
  for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
    lassign [lrange $args $i [expr {$i + 3}]] x_from y_from x_to y_to
    rectangle $layer [expr {min($x_from, $x_to) - $half}] [expr {min($y_from, $y_to) - $half}] \
                     [expr {max($x_from, $x_to) + $half}] [expr {max($y_from, $y_to) + $half}]
  }
}
proc li_route {args} { route li 0.17 {*}$args }
proc m2_route {args} { route m2 0.14 {*}$args }
proc m3_route {args} { route m3 0.30 {*}$args }

# Via stacks
# Levels run 0 li to 4 met4. A stack through met3 stretches its met3 landing
# to the layer's minimum area, since nothing else joins it there.

proc via_stack {x y first last} {
  for {set level $first} {$level < $last} {incr level} {
    switch $level {
      0 { centred mcon $x $y 0.085; centred li $x $y 0.085; centred m1 $x $y 0.13 0.16 }
      1 { centred via $x $y 0.13; centred m1 $x $y 0.13 0.16; centred m2 $x $y 0.13 0.16 }
      2 { centred via2 $x $y 0.14; centred m2 $x $y 0.14 0.185; centred m3 $x $y 0.165 }
      3 { centred via3 $x $y 0.16; centred m3 $x $y 0.16 0.19; centred m4 $x $y 0.165 }
    }
  }
  if {$first < 3 && $last == 4} { centred m3 $x $y 0.165 0.37 }
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A row is placed by the y of its n strip's gap edge and its direction (1 puts
# the p strip above); u counts from that edge toward the p strip. Contacts lie
# on the gap side of each strip, under the met1 rails. A gate that asks for
# more width grows its strip away from the gap.

proc define_row {name y_gap direction gap n_width p_width} {
  global ROW
  foreach {key value} [list y_gap $y_gap direction $direction gap $gap n_width $n_width p_width $p_width] {
    set ROW($name,$key) $value
  }
}
proc row_y {name u} { global ROW; return [expr {$ROW($name,y_gap) + $ROW($name,direction) * $u}] }
proc row_offset {name what {width ""}} {
  global ROW
  set gap $ROW($name,gap)
  switch $what {
    n_contact { return -0.145 }
    p_contact { return [expr {$gap + 0.145}] }
    n_pad     { if {$width eq ""} { set width $ROW($name,n_width) }; return [expr {-($width + 0.32)}] }
    p_pad     { if {$width eq ""} { set width $ROW($name,p_width) }; return [expr {$gap + $width + 0.32}] }
    gap_pad   { return 0.28 }
    gap_pad_p { return [expr {$gap - 0.32}] }
  }
}
proc row_level {name what {width ""}} { return [row_y $name [row_offset $name $what $width]] }

# Rails across the column
proc rails {name} {
  global ROW WIDTH
  set gap $ROW($name,gap)
  if {$ROW($name,n_width) > 0} { rectangle m1 0 [row_y $name -0.26] $WIDTH [row_y $name -0.03] }
  if {$ROW($name,p_width) > 0} { rectangle m1 0 [row_y $name [expr {$gap + 0.03}]] $WIDTH [row_y $name [expr {$gap + 0.26}]] }
}

# Tap under a strip's rail
proc tap {name side x1 x2 contacts} {
  global ROW
  set gap $ROW($name,gap)
  if {$side eq "n"} {
    set layer psd; set cut psc; set u_low -0.42; set u_high 0; set u -0.145
  } else {
    set layer nsd; set cut nsc; set u_low $gap; set u_high [expr {$gap + 0.42}]; set u [expr {$gap + 0.145}]
  }
  rectangle $layer $x1 [row_y $name $u_low] $x2 [row_y $name $u_high]
  foreach x $contacts {
    set y [row_y $name $u]
    centred $cut $x $y 0.085; centred li $x $y 0.085 0.17; centred mcon $x $y 0.085
  }
}

# ------------------------------------------------------------------------------
# Stacks
# ------------------------------------------------------------------------------
# A stack alternates node and gate entries from lattice point first on. A
# node entry is n:p, each side a net, - (diffusion, no contact) or empty. A
# gate entry is one net for both strips or n/p, ending in @n, @p or @g for a
# pad beyond the n strip, beyond the p strip or in the gap; =W sets that
# side's width and ~L the gate's length. Pads are kept in PAD(row,k,side).
# A gate longer than the lattice allows leans away from its contacted
# neighbour, keeping 0.055 um to that contact.

proc gate_field {spec field} {
  if {$spec eq ""} { return "" }
  regexp {^([^@]+)@([npg])(=([0-9.]+))?(~([0-9.]+))?$} $spec -> net pad - width - length
  switch $field {
    net    { return $net }
    pad    { return $pad }
    width  { return $width }
    length { return [expr {$length eq "" ? 0.15 : $length}] }
  }
}
proc gate_side {entry side} {
  if {[string first / $entry] < 0} { return $entry }
  return [lindex [split $entry /] [expr {$side eq "n" ? 0 : 1}]]
}
proc node_side {entry side} { return [lindex [split $entry :] [expr {$side eq "n" ? 0 : 1}]] }
proc side_width {name side spec} {
  global ROW
  set width [gate_field $spec width]
  if {$width eq ""} { set width $ROW($name,[expr {$side eq "n" ? "n_width" : "p_width"}]) }
  return $width
}
proc strip_band {name side width} {
  global ROW
  set gap $ROW($name,gap)
  if {$side eq "n"} { return [list [expr {-$width}] 0] }
  return [list $gap [expr {$gap + $width}]]
}

proc transistor_stack {name first items} {
  global ROW
  set gap $ROW($name,gap)
  set count [llength $items]
  set nodes {}; set gates {}
  for {set i 0} {$i < $count} {incr i} {
    set k [expr {$first + $i}]
    if {$i % 2 == 0} { lappend nodes $k [lindex $items $i] } else { lappend gates $k [lindex $items $i] }
  }
  set node_count [expr {[llength $nodes] / 2}]

  # diffusion and contacts
  foreach side {n p} diffusion {ndiff pdiff} cut {ndc pdc} rail {vss vdd} {
    if {$ROW($name,[expr {$side eq "n" ? "n_width" : "p_width"}]) == 0} { continue }
    set run {}; set previous ""
    for {set i 0} {$i <= $node_count} {incr i} {
      set net [expr {$i < $node_count ? [node_side [lindex $nodes [expr {2 * $i + 1}]] $side] : ""}]
      set spec [expr {$i > 0 && $i < $node_count ? [gate_side [lindex $gates [expr {2 * $i - 1}]] $side] : ""}]
      set joined [expr {$previous ne "" && $net ne "" && ($spec ne "" || $net eq $previous)}]
      if {!$joined && [llength $run] > 0} { diffusion_run $name $side $diffusion $run $nodes $gates; set run {} }
      if {$net ne ""} { lappend run $i }
      set previous $net
    }
    for {set i 0} {$i < $node_count} {incr i} {
      set k [lindex $nodes [expr {2 * $i}]]
      set net [node_side [lindex $nodes [expr {2 * $i + 1}]] $side]
      if {$net eq "" || $net eq "-"} { continue }
      set x [lattice $k]; set y [row_level $name ${side}_contact]
      centred $cut $x $y 0.085
      centred li $x $y 0.085 0.17
      if {$net eq $rail} { centred mcon $x $y 0.085 }
    }
  }

  # gates and pads
  for {set i 0} {$i < [llength $gates] / 2} {incr i} {
    set k [lindex $gates [expr {2 * $i}]]
    set entry [lindex $gates [expr {2 * $i + 1}]]
    set spec_n [gate_side $entry n]; set spec_p [gate_side $entry p]
    set left  [lindex $nodes [expr {2 * $i + 1}]]
    set right [lindex $nodes [expr {2 * $i + 3}]]
    set width_n [side_width $name n $spec_n]; set width_p [side_width $name p $spec_p]
    set common [expr {$spec_n ne "" && [gate_field $spec_n net] eq [gate_field $spec_p net] && [gate_field $spec_n pad] eq [gate_field $spec_p pad]}]
    if {$common} {
      gate_poly $name $k [expr {-$width_n - 0.13}] [expr {$gap + $width_p + 0.13}] $spec_n both $left $right
    } else {
      if {$spec_n ne ""} { gate_poly $name $k [expr {-$width_n - 0.13}] 0.13 $spec_n n $left $right }
      if {$spec_p ne ""} { gate_poly $name $k [expr {$gap - 0.13}] [expr {$gap + $width_p + 0.13}] $spec_p p $left $right }
    }
  }
}

# Diffusion of joined nodes
proc diffusion_run {name side diffusion run nodes gates} {
  set legs {}
  for {set j 0} {$j + 1 < [llength $run]} {incr j} {
    set i [lindex $run $j]
    set spec [gate_side [lindex $gates [expr {2 * $i + 1}]] $side]
    set k1 [lindex $nodes [expr {2 * $i}]]; set k2 [lindex $nodes [expr {2 * $i + 2}]]
    lappend legs $k1 $k2 [side_width $name $side $spec]
  }
  set k_first [lindex $nodes [expr {2 * [lindex $run 0]}]]
  set k_last  [lindex $nodes [expr {2 * [lindex $run end]}]]
  set width_first [expr {[llength $legs] ? [lindex $legs 2] : [side_width $name $side ""]}]
  set width_last  [expr {[llength $legs] ? [lindex $legs end] : [side_width $name $side ""]}]
  lappend legs $k_first $k_first $width_first $k_last $k_last $width_last
  set index 0
  foreach {k1 k2 width} $legs {
    lassign [strip_band $name $side $width] u_low u_high
    set x1 [lattice $k1]; set x2 [lattice $k2]
    if {$index == [llength $legs] / 3 - 2} { set x1 [expr {$x1 - 0.125}] }
    if {$index == [llength $legs] / 3 - 1} { set x2 [expr {$x2 + 0.125}] }
    rectangle $diffusion $x1 [row_y $name $u_low] $x2 [row_y $name $u_high]
    incr index
  }
}

# Gate poly with its pad
proc gate_poly {name k u_low u_high spec kind left right} {
  global LATTICE PAD
  set where [gate_field $spec pad]
  set length [gate_field $spec length]
  switch $where {
    n { set pad [row_offset $name n_pad [side_width $name n $spec]] }
    p { set pad [row_offset $name p_pad [side_width $name p $spec]] }
    g { set pad [expr {$kind eq "p" ? [row_offset $name gap_pad_p] : [row_offset $name gap_pad]}] }
  }
  set u_low [expr {min($u_low, $pad)}]; set u_high [expr {max($u_high, $pad)}]
  set x [lattice $k]
  set sides [expr {$kind eq "both" ? {n p} : $kind}]
  set contacted_left 0; set contacted_right 0
  foreach side $sides {
    if {[node_side $left $side] ni {"" -}} { set contacted_left 1 }
    if {[node_side $right $side] ni {"" -}} { set contacted_right 1 }
  }
  set reach [expr {$LATTICE - 0.14}]
  if {$length <= 0.15 || ($contacted_left && $contacted_right)} {
    set x1 [expr {$x - $length / 2}]; set x2 [expr {$x + $length / 2}]
  } elseif {$contacted_right} {
    set x2 [expr {$x + $reach}]; set x1 [expr {$x2 - $length}]
  } else {
    set x1 [expr {$x - $reach}]; set x2 [expr {$x1 + $length}]
  }
  rectangle poly $x1 [row_y $name $u_low] $x2 [row_y $name $u_high]
  set y [row_y $name $pad]
  centred poly $x $y 0.135 0.165
  centred pc $x $y 0.085
  centred li $x $y 0.085 0.17
  foreach side $sides { set PAD($name,$k,$side) [list $x $y] }
}
proc pad_y {name k {side n}} { global PAD; return [lindex $PAD($name,$k,$side) 1] }

# ------------------------------------------------------------------------------
# Row P: precharge and the write driver's inverters
# ------------------------------------------------------------------------------
# The n strip sits 0.34 um below the array end's n-well, which it must clear.

set Y_ARRAY_WELL   -1.145

set PRECHARGE_WIDTH 0.42
set EQUALISER_WIDTH 0.42
set INVERTER_WIDTH  0.42

define_row P [expr {$Y_ARRAY_WELL - 0.34 - $INVERTER_WIDTH}] -1 0.70 $INVERTER_WIDTH $INVERTER_WIDTH
transistor_stack P -5 [list dnw:dnw d@g vss:vdd /pc_n@p=$PRECHARGE_WIDTH :bl /pc_n@p=$EQUALISER_WIDTH \
                            :blb /pc_n@p=$PRECHARGE_WIDTH vss:vdd wen@g wn:wn]
rails P

# inverter outputs
foreach k {-5 5} { li_route [lattice $k] [row_level P n_contact] [lattice $k] [row_level P p_contact] }

# pc_n gates to met4
set y_pc_n [pad_y P -2 p]
li_route [lattice 0] [pad_y P 0 p] [lattice 0] $y_pc_n
li_route [lattice -2] $y_pc_n [lattice 4] $y_pc_n
via_stack [lattice 4] $y_pc_n 0 4

# bitlines from the array
set X_BITLINE_RIGHT [expr {$WIDTH - $X_BITLINE}]
set y_bitline_stack [row_y P 0.35]
foreach k {-1 1} x_array [list $X_BITLINE $X_BITLINE_RIGHT] {
  vertical m2 $x_array -0.20 0.05 0.28
  via_stack $x_array -0.20 2 3
  via_stack [lattice $k] -0.20 2 3
  m3_route $x_array -0.20 [lattice $k] -0.20
  li_route [lattice $k] [row_level P p_contact] [lattice $k] $y_bitline_stack
  via_stack [lattice $k] $y_bitline_stack 0 2
}

# supplies from the array
set Y_VSS_STRAP -0.75
foreach x [list $X_VSS [expr {$WIDTH - $X_VSS}]] {
  vertical m2 $x -0.20 $Y_VSS_STRAP
  via_stack $x $Y_VSS_STRAP 1 2
}
rectangle m1 [expr {[lattice -7] - 0.13}] [expr {$Y_VSS_STRAP - 0.13}] [expr {$WIDTH - $X_VSS + 0.15}] [expr {$Y_VSS_STRAP + 0.13}]
via_stack [lattice -7] $Y_VSS_STRAP 1 2
vertical m2 [lattice 0] -0.20 [row_level P p_contact]
via_stack [lattice 0] [row_level P p_contact] 1 2

# d and wen gates
via_stack [lattice -4] [pad_y P -4] 0 4
via_stack [lattice 4] [pad_y P 4] 0 3
m3_route [lattice 0] [pad_y P 4] [lattice 4] [pad_y P 4]
via_stack [lattice 0] [pad_y P 4] 3 4

# dnw toward the driver
via_stack [lattice -5] $y_bitline_stack 0 2

# ------------------------------------------------------------------------------
# Row A: write driver
# ------------------------------------------------------------------------------
# The enable pull-up is drawn as two halves, one in each mirrored half.

set WRITE_PULLDOWN_WIDTH 1.0
set WRITE_PULLUP_WIDTH   0.84      ;# cross-coupled pull-ups, and each half of the enable pull-up

set y_a_pads [expr {[pad_y P -2 p] - 0.54}]
define_row A [expr {$y_a_pads - (1.0 + $WRITE_PULLUP_WIDTH + 0.32)}] 1 1.0 $WRITE_PULLDOWN_WIDTH $WRITE_PULLUP_WIDTH
transistor_stack A -5 {vss:vdd dnw@n/wn@p -:ph wen@n/blb@g bl:bl {} blb:blb wen@n/bl@p -:ph d@n/wn@p vss:vdd}
rails A

# bitline joins and cross gates
li_route [lattice -1] [row_level A n_contact] [lattice -1] [row_level A p_contact] [lattice -1] [row_level A p_pad] [lattice 2] [row_level A p_pad]
li_route [lattice 1] [row_level A n_contact] [lattice 1] [row_level A p_contact]
foreach k {1 -2} { via_stack [lattice $k] [row_y A 0.68] 0 1 }
horizontal m1 [row_y A 0.68] [lattice -2] [lattice 1]
vertical m1 [lattice 1] [row_y A 0.30] [row_y A 0.68] 0.26

# ph across the gap
foreach k {-3 3} {
  li_route [lattice $k] [row_level A p_contact] [lattice $k] [row_y A 0.72]
  via_stack [lattice $k] [row_y A 0.72] 0 3
}
m3_route [lattice -3] [row_y A 0.72] [lattice 3] [row_y A 0.72]

# wn to the enable gates
foreach k {-4 4} { via_stack [lattice $k] [row_level A p_pad] 0 1 }
horizontal m1 [row_level A p_pad] [lattice -4] [lattice 5]
li_route [lattice 5] [row_level P p_contact] [lattice 5] [row_level A p_pad]
via_stack [lattice 5] [row_level A p_pad] 0 1

# bitlines
foreach k {-1 1} { via_stack [lattice $k] [row_y A 0.30] 0 2 }

# vdd down the centre
vertical m2 [lattice 0] [row_level P p_contact] [row_level A p_contact]
via_stack [lattice 0] [row_level A p_contact] 1 2

# wen pads
set y_a_gates [row_level A n_pad]
foreach k {-2 2} { via_stack [lattice $k] $y_a_gates 0 1 }
horizontal m1 $y_a_gates [lattice -2] [lattice 2]
via_stack [lattice 0] $y_a_gates 1 4

# dnw
via_stack [lattice -4] $y_a_gates 0 2
m2_route [lattice -5] $y_bitline_stack [lattice -5] $y_a_gates [lattice -4] $y_a_gates

rectangle nwell 0 [row_y P 0.52] $WIDTH [row_y A 0.82]

# ------------------------------------------------------------------------------
# Weak reset nfets
# ------------------------------------------------------------------------------
# Too long for a lattice row, the long nfets of tr and fr stand as vertical
# fingers at the column edges from the driver's vss rail down. Their length
# sets how far row T sits below the driver.

set WEAK_WIDTH  0.42
set WEAK_LENGTH 3.0
set WEAK_INSET  0.41               ;# finger centre from the column edge

proc weak_finger {x y_top} {
  global WEAK_WIDTH WEAK_LENGTH
  set half [expr {$WEAK_WIDTH / 2}]
  set y_gate [expr {$y_top - 0.14}]
  set y_bottom [expr {$y_gate - $WEAK_LENGTH - 0.14}]
  rectangle ndiff [expr {$x - $half}] [expr {$y_top + 0.125}] [expr {$x + $half}] [expr {$y_bottom - 0.125}]
  foreach y [list $y_top $y_bottom] { centred ndc $x $y 0.085; centred li $x $y 0.085 0.17; centred mcon $x $y 0.085 }
  centred m1 $x $y_bottom 0.13 0.16
  rectangle poly [expr {$x - $half - 0.13}] $y_gate [expr {$x + $half + 0.13}] [expr {$y_gate - $WEAK_LENGTH}]
  return $y_bottom
}
proc weak_gate_pad {x y inward} {
  global WEAK_WIDTH
  set pad_x [expr {$x + $inward * ($WEAK_WIDTH / 2 + 0.19 + 0.085)}]
  rectangle poly $x [expr {$y - 0.165}] [expr {$pad_x + $inward * 0.135}] [expr {$y + 0.165}]
  centred pc $pad_x $y 0.085
  centred li $pad_x $y 0.085 0.17
  via_stack $pad_x $y 0 1
  return $pad_x
}

set y_weak_top    [row_level A n_contact]
set x_weak_left   $WEAK_INSET
set x_weak_right  [expr {$WIDTH - $WEAK_INSET}]
set y_weak_bottom [weak_finger $x_weak_left $y_weak_top]
weak_finger $x_weak_right $y_weak_top

# ------------------------------------------------------------------------------
# Channel A-T
# ------------------------------------------------------------------------------

set y_d_jog       [expr {$y_a_gates - 0.85}]
set y_t_pads      [expr {$y_weak_bottom - 0.40}]
set y_bitline_jog [expr {$y_t_pads + 0.70}]

# d to the driver
via_stack [lattice -4] $y_d_jog 3 4
m3_route [lattice -4] $y_d_jog [lattice 4] $y_d_jog
via_stack [lattice 4] $y_d_jog 2 3
via_stack [lattice 4] $y_a_gates 0 2
vertical m2 [lattice 4] $y_d_jog $y_a_gates

# bitlines out to the set pull-ups
foreach k {-1 1} outer {-4 4} {
  vertical m2 [lattice $k] -0.20 $y_bitline_jog
  via_stack [lattice $k] $y_bitline_jog 2 3
  via_stack [lattice $outer] $y_bitline_jog 2 3
  m3_route [lattice $k] $y_bitline_jog [lattice $outer] $y_bitline_jog
}

# weak gates to vdd
set x_tie_left  [weak_gate_pad $x_weak_left $y_d_jog 1]
weak_gate_pad $x_weak_right $y_d_jog -1
horizontal m1 $y_d_jog $x_tie_left [lattice 7]
via_stack [lattice 7] $y_d_jog 1 2

# ------------------------------------------------------------------------------
# Row T: rails t and f
# ------------------------------------------------------------------------------
# Mirrored about the centre line, f under bl and t under blb. The p strip
# takes the other lattice parity from the n strip, so that no column holds
# two gates and every pad fits in the gap.

set SET_WIDTH       0.84           ;# bitline-gated pull-ups
set FEEDBACK_WIDTH  0.84           ;# pull-ups gated by the other rail
set RAIL_NFET_WIDTH 0.42           ;# hold, keeper and reset nfets

set T_GAP 2.0
define_row T [expr {$y_t_pads - ($RAIL_NFET_WIDTH + 0.32)}] -1 $T_GAP $RAIL_NFET_WIDTH $FEEDBACK_WIDTH
transistor_stack T -6 {f: dnn@n/ fr: pc@n/ f: t@g/ vss: f@g/ t: pc@n/ tr: dnn@n/ t:}
transistor_stack T -5 [list :vdd /bl@g=$SET_WIDTH :- /t@g :f {} :t /f@g :- /blb@g=$SET_WIDTH :vdd]
rails T

# gap tracks, clear of the pads' landings
set y_f_track [row_y T 0.74]
set y_t_track [row_y T 1.20]

# f track and column
via_stack [lattice 1] [pad_y T 1] 0 2
vertical m1 [lattice 1] [pad_y T 1] $y_f_track
via_stack [lattice 1] $y_f_track 1 2
foreach k {-6 -2} { li_route [lattice $k] [row_level T n_contact] [lattice $k] $y_f_track }
li_route [lattice -1] [row_level T p_contact] [lattice -1] $y_f_track
foreach k {-6 -2 -1} { via_stack [lattice $k] $y_f_track 0 1 }
horizontal m1 $y_f_track [lattice -6] [lattice 1]
via_stack [lattice 2] [pad_y T 2 p] 0 2
m2_route [lattice 2] [pad_y T 2 p] [lattice 1] [pad_y T 2 p]

# t track and column
via_stack [lattice -1] [pad_y T -1] 0 2
via_stack [lattice -1] $y_t_track 1 2
foreach k {6 2} { li_route [lattice $k] [row_level T n_contact] [lattice $k] $y_t_track }
li_route [lattice 1] [row_level T p_contact] [lattice 1] $y_t_track
foreach k {6 2 1} { via_stack [lattice $k] $y_t_track 0 1 }
horizontal m1 $y_t_track [lattice -1] [lattice 6]
via_stack [lattice -2] [pad_y T -2 p] 0 2
m2_route [lattice -2] [pad_y T -2 p] [lattice -1] [pad_y T -2 p]

# bitline gates
foreach k {-4 4} {
  via_stack [lattice $k] [pad_y T $k p] 0 2
  vertical m2 [lattice $k] $y_bitline_jog [pad_y T $k p]
}

# reset nodes to the fingers
foreach k {-4 4} x [list $x_weak_left $x_weak_right] {
  li_route [lattice $k] [row_level T n_contact] [lattice $k] $y_weak_bottom
  via_stack [lattice $k] $y_weak_bottom 0 1
  horizontal m1 $y_weak_bottom $x [lattice $k]
}

# pc and dnn gates
li_route [lattice -3] $y_t_pads [lattice 3] $y_t_pads
via_stack [lattice -3] $y_t_pads 0 2
foreach k {-5 5} { via_stack [lattice $k] $y_t_pads 0 3 }
m3_route [lattice -5] $y_t_pads [lattice 5] $y_t_pads
via_stack [lattice 0] $y_t_pads 2 3

# ------------------------------------------------------------------------------
# Row L: q latch
# ------------------------------------------------------------------------------

set LATCH_WIDTH 0.42

set y_latch_top [expr {[row_y T [expr {$T_GAP + $FEEDBACK_WIDTH}]] - 0.85}]
define_row L [expr {$y_latch_top - 0.6 - $LATCH_WIDTH}] 1 0.6 $LATCH_WIDTH $LATCH_WIDTH
transistor_stack L -4 {vss:qn qs@p qn:- t@g vss:vdd f@g qs:- qn@n vss:qs}
rails L

# cross-coupled outputs
li_route [lattice -2] [row_level L n_contact] [lattice -2] [row_y L 0.3] [lattice -4] [row_y L 0.3] [lattice -4] [row_level L p_contact]
li_route [lattice -2] [row_level L n_contact] [lattice -2] [row_level L n_pad] [lattice 3] [row_level L n_pad]
li_route [lattice 2] [row_level L n_contact] [lattice 2] [row_y L 0.3] [lattice 4] [row_y L 0.3] [lattice 4] [row_level L p_contact]
li_route [lattice 4] [row_level L p_contact] [lattice 4] [row_level L p_pad] [lattice -3] [row_level L p_pad]
foreach k {-1 1} { via_stack [lattice $k] [pad_y L $k] 0 2 }

# qn toward row G
li_route [lattice -5] [row_level L n_pad] [lattice -2] [row_level L n_pad]
via_stack [lattice -5] [row_level L n_pad] 0 2

rectangle nwell 0 [row_y T [expr {$T_GAP - 0.18}]] $WIDTH [row_y L 0.42]

# ------------------------------------------------------------------------------
# Row D: completion and reset
# ------------------------------------------------------------------------------

set COMPLETION_WIDTH 0.42

set y_completion_top [expr {[row_y L [expr {-$LATCH_WIDTH}]] - 1.10}]
define_row D [expr {$y_completion_top - $COMPLETION_WIDTH}] -1 0.6 $COMPLETION_WIDTH $COMPLETION_WIDTH
transistor_stack D -4 {pc:pc pc_n@g vss:vdd t@n dnn:- f@n vss:dnn {} vss:vdd dnn@g raised:raised}
rails D

# outputs, t and f
foreach k {-4 6} { li_route [lattice $k] [row_level D n_contact] [lattice $k] [row_level D p_contact] }
foreach k {-1 1} { via_stack [lattice $k] [pad_y D $k] 0 2 }

# dnn
set y_dnn [pad_y D 5]
li_route [lattice 0] [row_level D n_contact] [lattice 0] $y_dnn [lattice 5] $y_dnn
li_route [lattice 2] $y_dnn [lattice 2] [row_level D p_contact]
via_stack [lattice 0] $y_dnn 0 2
vertical m2 [lattice 0] $y_t_pads $y_dnn

# pc_n in, pc out
via_stack [lattice -3] [pad_y D -3] 0 3
m3_route [lattice -3] [pad_y D -3] [lattice 4] [pad_y D -3]
via_stack [lattice 4] [pad_y D -3] 3 4
set y_pc [row_y D 0.30]
via_stack [lattice -4] $y_pc 0 2
set y_pc_jog [expr {[row_level L p_pad] + 0.05}]
m2_route [lattice -4] $y_pc [lattice -4] $y_pc_jog [lattice -3] $y_pc_jog [lattice -3] $y_t_pads

# ------------------------------------------------------------------------------
# Rows E and F: match gates
# ------------------------------------------------------------------------------
# F is E turned over with t and f exchanged, so that d and dn keep their
# columns through both rows. The verify nfet sits in the p strip's line, in a
# notch of the n-well, so that it meets the middle node straight across the
# gap.

set MATCH_WIDTH 0.42

proc match_row {name y direction output with_inverter first second} {
  global MATCH_WIDTH
  define_row $name $y $direction 0.6 $MATCH_WIDTH $MATCH_WIDTH
  set letter [string index $output 1]
  set items [list vss:vdd d@n/ -: $first@n/ ${output}m: $second@n/ -:$output dn@n/raised@p vss:vdd $output@g m$letter:m$letter]
  if {$with_inverter} {
    transistor_stack $name -6 [concat [list dn:dn d@n] $items]
  } else {
    transistor_stack $name -4 [lreplace $items 0 0 vss:]
  }
  rails $name

  # verify nfet
  define_row ${name}_verify [row_y $name 0.6] [expr {-$direction}] 0 $MATCH_WIDTH 0
  transistor_stack ${name}_verify -2 [list $output: verify@n ${output}m:]

  # output and middle node
  foreach k [expr {$with_inverter ? {-6 0 6} : {0 6}}] {
    li_route [lattice $k] [row_level $name n_contact] [lattice $k] [row_level $name p_contact]
  }
  set y_track [pad_y $name 5]
  foreach k {-2 2} { li_route [lattice $k] [row_level $name p_contact] [lattice $k] $y_track }
  foreach k {-2 2 5} { via_stack [lattice $k] $y_track 0 1 }
  horizontal m1 $y_track [lattice -2] [lattice 5]

  # verify
  set y_verify [pad_y ${name}_verify -1]
  li_route [lattice -1] $y_verify [lattice -2] $y_verify
  via_stack [lattice -2] $y_verify 0 4

  # raised
  via_stack [lattice 3] [pad_y $name 3 p] 0 2
}

set y_match_pads [expr {[row_y D [expr {0.6 + $COMPLETION_WIDTH}]] - 0.9}]
set y_raised_jog [expr {$y_match_pads + 0.50}]
match_row E [expr {$y_match_pads - 0.32 - $MATCH_WIDTH - 0.6}] 1 xt 1 t f

# raised from row D
li_route [lattice 6] [row_level D p_contact] [lattice 6] $y_raised_jog
via_stack [lattice 6] $y_raised_jog 0 1
horizontal m1 $y_raised_jog [lattice 3] [lattice 6]
via_stack [lattice 3] $y_raised_jog 1 2
vertical m2 [lattice 3] $y_raised_jog [pad_y E 3 p] 0.26

# mt
via_stack [lattice 6] [pad_y E 5] 0 4

# ------------------------------------------------------------------------------
# Channel E-F
# ------------------------------------------------------------------------------

set y_e_pads [row_level E n_pad]
set y_f_jog  [expr {$y_e_pads - 0.50}]
set y_t_jog  [expr {$y_f_jog - 0.25}]
set y_dn_jog [expr {$y_f_jog - 0.45}]
set y_f_pads [expr {$y_dn_jog - 0.45}]
match_row F [expr {$y_f_pads - ($MATCH_WIDTH + 0.32)}] -1 xf 0 f t

# d
li_route [lattice -5] $y_e_pads [lattice -3] $y_e_pads [lattice -3] $y_f_pads
via_stack [lattice -4] $y_e_pads 0 4

# dn
li_route [lattice 3] $y_e_pads [lattice 3] $y_f_pads
li_route [lattice -6] [row_level E n_contact] [lattice -6] $y_dn_jog
foreach k {-6 3} { via_stack [lattice $k] $y_dn_jog 0 1 }
horizontal m1 $y_dn_jog [lattice -6] [lattice 3]

# t crossing over
vertical m2 [lattice -1] [pad_y T -1] $y_t_jog
via_stack [lattice -1] $y_e_pads 0 2
via_stack [lattice -1] $y_t_jog 2 3
m3_route [lattice -1] $y_t_jog [lattice 1] $y_t_jog
via_stack [lattice 1] $y_t_jog 2 3
vertical m2 [lattice 1] $y_t_jog $y_f_pads
via_stack [lattice 1] $y_f_pads 0 2

# f crossing over
vertical m2 [lattice 1] [pad_y T 1] $y_e_pads
via_stack [lattice 1] $y_e_pads 0 2
li_route [lattice 1] $y_e_pads [lattice 1] $y_f_jog
li_route [lattice -1] $y_f_pads [lattice -1] $y_f_jog
foreach k {-1 1} { via_stack [lattice $k] $y_f_jog 0 1 }
horizontal m1 $y_f_jog [lattice -1] [lattice 1]

# raised
vertical m2 [lattice 3] $y_raised_jog [pad_y F 3 p]

# mf
li_route [lattice 6] [row_level F p_contact] [lattice 6] [row_level F p_pad]
via_stack [lattice 6] [row_level F p_pad] 0 2

# ------------------------------------------------------------------------------
# Row G: done and q
# ------------------------------------------------------------------------------

set DONE_NFET_WIDTH 0.42
set DONE_PFET_WIDTH 0.42
set Q_NFET_WIDTH    0.84
set Q_PFET_WIDTH    1.26

set y_g_top [expr {[row_y F [expr {0.6 + $MATCH_WIDTH}]] - 0.825 - ($DONE_PFET_WIDTH - $DONE_NFET_WIDTH)}]
define_row G [expr {$y_g_top - 0.6 - $DONE_NFET_WIDTH}] 1 0.6 $DONE_NFET_WIDTH $DONE_NFET_WIDTH
transistor_stack G -6 [list q:q qn@g=$Q_NFET_WIDTH/qn@g=$Q_PFET_WIDTH vss:vdd {} done:vdd \
                            verify@g/verify@g=$DONE_PFET_WIDTH vss:- dnn@g/dnn@g=$DONE_PFET_WIDTH done:done]
rails G

# outputs and inputs
foreach k {-6 2} { li_route [lattice $k] [row_level G n_contact] [lattice $k] [row_level G p_contact] }
via_stack [lattice -5] [pad_y G -5] 0 2
vertical m2 [lattice -5] [row_level L n_pad] [pad_y G -5]
li_route [lattice -1] [pad_y G -1] [lattice -2] [pad_y G -1]
via_stack [lattice -2] [pad_y G -1] 0 4
li_route [lattice 1] [pad_y G 1] [lattice 0] [pad_y G 1]
via_stack [lattice 0] [pad_y G 1] 0 2
vertical m2 [lattice 0] $y_dnn [pad_y G 1]

# done and q to the edge
set y_outputs [row_level G n_pad [expr {$Q_NFET_WIDTH + 0.15}]]
li_route [lattice -2] [row_level G n_contact] [lattice -2] $y_outputs [lattice 2] $y_outputs [lattice 2] [row_level G n_contact]
li_route [lattice -6] [row_level G n_contact] [lattice -6] $y_outputs
foreach k {-6 2} { via_stack [lattice $k] $y_outputs 0 2 }

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------
# Taps on the left stand 0.65 um from the strips' diffusion, so that the n+
# and p+ implants drawn around them leave no sliver under 0.38 um between.

set notch_left   [expr {[lattice -2] - 0.125 - 0.34}]
set notch_right  [expr {[lattice 0] + 0.125 + 0.34}]
set notch_match  [row_y E [expr {0.6 + $MATCH_WIDTH + 0.34}]]
set notch_bottom [row_y F [expr {0.6 + $MATCH_WIDTH + 0.34}]]

# n-wells with the verify notches
rectangle nwell 0 [row_y D 0.42] $notch_left [row_y E 0.42]
rectangle nwell $notch_right [row_y D 0.42] $WIDTH [row_y E 0.42]
rectangle nwell $notch_left [row_y D 0.42] $notch_right $notch_match
rectangle nwell 0 [row_y F 0.42] $notch_left [row_y G 0.42]
rectangle nwell $notch_right [row_y F 0.42] $WIDTH [row_y G 0.42]
rectangle nwell $notch_left $notch_bottom $notch_right [row_y G 0.42]

# taps
set x_tap_right [expr {[lattice 5] + 0.125 + 0.27}]
set x_tap_left  [expr {[lattice -4] - 0.125 - 0.65}]
tap P n 0.13 0.80 {0.465}
tap A p $x_tap_right 6.36 {6.04}
tap L p $x_tap_right 6.36 {6.04}
tap L n 0.13 $x_tap_left {0.49}
tap D p 0.18 $x_tap_left {0.515}
tap D n 0.13 $x_tap_left {0.49}
set x_tap_bottom [expr {[lattice 2] + 0.125 + 0.65}]
tap G p $x_tap_bottom 6.36 {5.6}
tap G n $x_tap_bottom 6.36 {5.6}

# ------------------------------------------------------------------------------
# Supplies and ports
# ------------------------------------------------------------------------------

# supply columns
set y_bottom [expr {$y_outputs - 0.45}]
vertical m2 [lattice -7] $Y_VSS_STRAP [row_level G n_contact]
vertical m2 [lattice 7] [row_level P p_contact] [row_level G p_contact]
foreach name {P A T L D E F G} {
  via_stack [lattice -7] [row_level $name n_contact] 1 2
  via_stack [lattice 7] [row_level $name p_contact] 1 2
}

# ports to the bottom edge
foreach k {-6 2} { vertical m2 [lattice $k] $y_bottom $y_outputs }
vertical m2 [lattice 6] $y_bottom [row_level F p_pad]
foreach k {-4 -2 0 4 6} top [list [pad_y P -4] [pad_y E_verify -1] [pad_y P 4] $y_pc_n [pad_y E 5]] {
  vertical m4 [lattice $k] $y_bottom $top 0.30
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

place 0 0 1
foreach {net k} {bl -1 blb 1} { mark $net m2 [lattice $k] [expr {$y_bitline_jog + 0.5}] }
foreach {net k} {d -4 verify -2 wen 0 pc_n 4 mt 6} { mark $net m4 [lattice $k] [expr {$y_bottom + 0.15}] }
foreach {net k} {q -6 done 2 mf 6} { mark $net m2 [lattice $k] [expr {$y_bottom + 0.10}] }
mark vss m2 [lattice -7] [expr {([row_level A n_contact] + [row_level A p_contact]) / 2}]
mark vdd m2 [lattice 7] [expr {([row_level A n_contact] + [row_level A p_contact]) / 2}]

set PORTS {}
for {set row 0} {$row < $ROWS} {incr row} { lappend PORTS wl$row }
lappend PORTS pc_n wen verify d q done mt mf vdd vss
set number 1
foreach net $PORTS {
  select clear
  findlabel $net
  port make $number
  incr number
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/column.gds
