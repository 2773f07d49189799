# Cuts the ixsel_DoubleSite rows where the power grid's via stacks put Metal2 on a VDD rail, so that
# the placer keeps the double-height ixsel cells, which cross their middle VDD rail in Metal2, out from
# under the stripes. The CoreSite rows stay whole. Call it after pdngen and before global placement.

proc ixsel_double_rows {args} {
  set options [dict create -site ixsel_DoubleSite -layer Metal2 -nets {}]
  if {[llength $args] % 2 != 0} {
    error "ixsel_double_rows: option [lindex $args end] has no value"
  }
  foreach {key value} $args {
    if {![dict exists $options $key]} {
      error "ixsel_double_rows: unknown option $key (known: [join [dict keys $options] {, }])"
    }
    dict set options $key $value
  }
  set block [ord::get_db_block]
  if {$block eq "NULL"} {
    error "ixsel_double_rows: no design is loaded"
  }
  set tech [[ord::get_db] getTech]
  set layer [$tech findLayer [dict get $options -layer]]
  if {$layer eq "NULL"} {
    error "ixsel_double_rows: the technology has no layer [dict get $options -layer]"
  }

  # power nets, by default every special net of type POWER
  set nets {}
  if {[llength [dict get $options -nets]] == 0} {
    foreach net [$block getNets] {
      if {[$net isSpecial] && [$net getSigType] eq "POWER"} {
        lappend nets $net
      }
    }
    if {[llength $nets] == 0} {
      error "ixsel_double_rows: the block has no special net of type POWER; call it after pdngen"
    }
  } else {
    foreach name [dict get $options -nets] {
      set net [$block findNet $name]
      if {$net eq "NULL"} {
        error "ixsel_double_rows: no net $name in the block"
      }
      lappend nets $net
    }
  }
  set shapes [ixsel_special_shapes $nets $layer]
  if {[llength [lindex $shapes 1]] == 0} {
    error "ixsel_double_rows: the nets [join [lmap net $nets { $net getName }] {, }] have no special\
      wiring; call it after pdngen"
  }

  # rows cut where a shape with its spacing lies over them
  set rows {}
  foreach row [$block getRows] {
    if {[[$row getSite] getName] eq [dict get $options -site]} {
      lappend rows $row
    }
  }
  if {[llength $rows] == 0} {
    error "ixsel_double_rows: the block has no rows of site [dict get $options -site]; add the site with\
      initialize_floorplan -additional_sites [dict get $options -site]"
  }
  set cut_count 0
  foreach row $rows {
    set box [$row getBBox]
    set site_width [[$row getSite] getWidth]
    set spacing [$row getSpacing]
    set count [$row getSiteCount]
    set blocked {}
    foreach shape [lindex $shapes 0] {
      lassign $shape x0 y0 x1 y1
      if {$y1 <= [$box yMin] || $y0 >= [$box yMax] || $x1 <= [$box xMin] || $x0 >= [$box xMax]} {
        continue
      }
      set width [expr {min($x1 - $x0, $y1 - $y0)}]
      set space [$layer findV55Spacing $width [expr {max($x1 - $x0, $y1 - $y0)}]]
      set first [expr {int(floor(double($x0 - $space - [$box xMin]) / $spacing))}]
      set last [expr {int(ceil(double($x1 + $space - [$box xMin] - $site_width) / $spacing))}]
      for {set k [expr {max($first, 0)}]} {$k <= min($last, $count - 1)} {incr k} {
        dict set blocked $k 1
      }
    }
    if {[dict size $blocked] == 0} {
      continue
    }
    lassign [$row getOrigin] x y
    set name [$row getName]
    set site [$row getSite]
    set orient [$row getOrient]
    set direction [$row getDirection]
    odb::dbRow_destroy $row
    set start 0
    set piece 0
    for {set k 0} {$k <= $count} {incr k} {
      if {$k == $count || [dict exists $blocked $k]} {
        if {$k > $start} {
          odb::dbRow_create $block ${name}_$piece $site [expr {$x + $start * $spacing}] $y $orient $direction \
            [expr {$k - $start}] $spacing
          incr piece
        }
        set start [expr {$k + 1}]
      }
    }
    incr cut_count
  }
  puts "ixsel_double_rows: cut $cut_count of [llength $rows] [dict get $options -site] rows under the Metal2\
    of the special wiring of [join [lmap net $nets { $net getName }] {, }]"
  return $cut_count
}

# The shapes on LAYER of the special wiring of NETS, each {x0 y0 x1 y1} in database units, with the
# names of the nets that have any special wiring.
proc ixsel_special_shapes {nets layer} {
  set shapes {}
  set wired {}
  foreach net $nets {
    foreach swire [$net getSWires] {
      foreach box [$swire getWires] {
        lappend wired [$net getName]
        if {![$box isVia]} {
          if {[$box getTechLayer] eq $layer} {
            lappend shapes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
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
            lappend shapes [list [expr {$x + [$via_box xMin]}] [expr {$y + [$via_box yMin]}] \
              [expr {$x + [$via_box xMax]}] [expr {$y + [$via_box yMax]}]]
          }
        }
      }
    }
  }
  return [list $shapes [lsort -unique $wired]]
}
