# The Metal2 of double-height instances against the Metal2 of the supply nets' special wiring.

# Shapes as {x0 y0 x1 y1} in database units, LAYER only, of a master's obstructions or of a pin.
proc master_boxes {boxes layer} {
  set shapes {}
  foreach box $boxes {
    if {[$box isVia]} {
      set via [$box getTechVia]
      if {$via eq "NULL"} {
        error "a via of unknown kind in a master"
      }
      lassign [$box getViaXY] x y
      foreach via_box [$via getBoxes] {
        if {[$via_box getTechLayer] eq $layer} {
          lappend shapes [list [expr {$x + [$via_box xMin]}] [expr {$y + [$via_box yMin]}] \
            [expr {$x + [$via_box xMax]}] [expr {$y + [$via_box yMax]}]]
        }
      }
    } elseif {[$box getTechLayer] eq $layer} {
      lappend shapes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
  }
  return $shapes
}

# A master's rectangle placed in the block: INST's outline and orientation move it.
proc placed_box {inst rect} {
  set outline [$inst getBBox]
  set master [$inst getMaster]
  set width [$master getWidth]
  set height [$master getHeight]
  lassign $rect x0 y0 x1 y1
  switch [$inst getOrient] {
    R0 { set box [list $x0 $y0 $x1 $y1] }
    MX { set box [list $x0 [expr {$height - $y1}] $x1 [expr {$height - $y0}]] }
    MY { set box [list [expr {$width - $x1}] $y0 [expr {$width - $x0}] $y1] }
    R180 { set box [list [expr {$width - $x1}] [expr {$height - $y1}] [expr {$width - $x0}] [expr {$height - $y0}]] }
    default { error "[$inst getName] has orientation [$inst getOrient], which a row cell cannot take" }
  }
  lassign $box x0 y0 x1 y1
  return [list [expr {$x0 + [$outline xMin]}] [expr {$y0 + [$outline yMin]}] [expr {$x1 + [$outline xMin]}] \
    [expr {$y1 + [$outline yMin]}]]
}

# Metal2 of the special wiring of every POWER and GROUND net, each {net x0 y0 x1 y1}.
proc supply_metal2 {layer} {
  set shapes {}
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ni {POWER GROUND}} {
      continue
    }
    foreach swire [$net getSWires] {
      foreach box [$swire getWires] {
        if {![$box isVia]} {
          if {[$box getTechLayer] eq $layer} {
            lappend shapes [list [$net getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
          }
          continue
        }
        set via [$box getBlockVia]
        if {$via eq "NULL"} {
          set via [$box getTechVia]
        }
        lassign [$box getViaXY] x y
        foreach via_box [$via getBoxes] {
          if {[$via_box getTechLayer] eq $layer} {
            lappend shapes [list [$net getName] [expr {$x + [$via_box xMin]}] [expr {$y + [$via_box yMin]}] \
              [expr {$x + [$via_box xMax]}] [expr {$y + [$via_box yMax]}]]
          }
        }
      }
    }
  }
  return $shapes
}

proc microns {values} {
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  return [join [lmap value $values { format %.3f [expr {double($value) / $dbu}] }] " "]
}

# Every pair of a Metal2 shape of an instance on SITE and a supply Metal2 shape that overlap or lie
# closer than the Metal2 spacing table allows, as one line each. Returns {instances shapes lines}.
# A pin shape is not checked against its own net. Fails when there is nothing to check against.
proc double_metal2_conflicts {site} {
  set block [ord::get_db_block]
  set layer [[[ord::get_db] getTech] findLayer Metal2]
  if {$layer eq "NULL"} {
    error "the technology has no layer Metal2"
  }
  # the stacked vias of the grid repeat their Metal2 once for each cut layer
  set supply [lsort -unique [supply_metal2 $layer]]
  if {[llength $supply] == 0} {
    error "no Metal2 in the special wiring of the supply nets (no power grid)"
  }
  # the widest spacing of the table, beyond which no pair needs a look
  set reach [$layer findV55Spacing 1000000000 1000000000]
  set instances 0
  set checked 0
  set lines {}
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getSite] eq "NULL" || [[$master getSite] getName] ne $site} {
      continue
    }
    if {![$inst isPlaced]} {
      error "[$inst getName] ([$master getName]) is not placed"
    }
    incr instances
    set shapes [lmap rect [master_boxes [$master getObstructions] $layer] { list OBS "" $rect }]
    foreach mterm [$master getMTerms] {
      set iterm [$inst findITerm [$mterm getName]]
      set net [expr {$iterm eq "NULL" || [$iterm getNet] eq "NULL" ? "" : [[$iterm getNet] getName]}]
      foreach mpin [$mterm getMPins] {
        foreach rect [master_boxes [$mpin getGeometry] $layer] {
          lappend shapes [list "pin [$mterm getName]" $net $rect]
        }
      }
    }
    foreach shape $shapes {
      lassign $shape kind own rect
      lassign [placed_box $inst $rect] ax0 ay0 ax1 ay1
      incr checked
      foreach wire $supply {
        lassign $wire net bx0 by0 bx1 by1
        if {$net eq $own} {
          continue
        }
        set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
        set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
        if {$dx >= $reach || $dy >= $reach} {
          continue
        }
        set width [expr {max(min($ax1 - $ax0, $ay1 - $ay0), min($bx1 - $bx0, $by1 - $by0))}]
        set place "[$inst getName] ([$master getName] [$inst getOrient] at\
          [microns [list [[$inst getBBox] xMin] [[$inst getBBox] yMin]]] um)"
        set pair "$kind Metal2 ([microns [list $ax0 $ay0 $ax1 $ay1]])"
        set other "$net Metal2 ([microns [list $bx0 $by0 $bx1 $by1]])"
        if {$dx == 0 && $dy == 0} {
          lappend lines "$place: $pair overlaps $other"
          continue
        }
        if {$dx > 0 && $dy > 0} {
          set run 0
        } elseif {$dx == 0} {
          set run [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
        } else {
          set run [expr {min($ay1, $by1) - max($ay0, $by0)}]
        }
        set space [$layer findV55Spacing $width $run]
        if {$dx * $dx + $dy * $dy < $space * $space} {
          set distance [expr {sqrt($dx * $dx + $dy * $dy)}]
          lappend lines "$place: $pair lies [microns [list $distance]] um from $other, under the spacing\
            [microns [list $space]] um"
        }
      }
    }
  }
  if {$instances == 0} {
    error "no instance on site $site"
  }
  return [list $instances $checked $lines]
}
