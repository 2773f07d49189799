# Routes the block that tests/routability.py writes, on the ihp-sg13g2 platform's own tracks and under
# its own power grid. The block passes when every signal pin has access points, every signal pin of our
# cells two or more, no Metal2 of a double-height cell comes near the grid's Metal2, global routing ends
# without overflow and detailed routing without violations. Any error fails it with one line that starts
# with "routability: FAIL:".

set min_access_points 2
set limit_utilisation 0.70
set thread_count 2
set droute_end_iter 20
set congestion_iterations 30
set routing_layers {Metal2 Metal5}
set double_site ixsel_DoubleSite

source [file join [file dirname [info script]] double_metal2.tcl]

proc say {message} {
  puts "routability: $message"
}

proc fail {message} {
  puts "routability: FAIL: $message"
  exit 1
}

# Runs a command of the flow with its output kept in step.log of the run folder. Returns the return
# code, the first error line and the output. An error line fails the command even when it returns.
proc run_step {command} {
  set log [file join $::run step.log]
  set ::step_code 1
  set ::step_message "no result"
  tee -file $log [list step_eval $command]
  set output ""
  if {![catch {open $log} channel]} {
    set output [read $channel]
    close $channel
  }
  # the first error line, with the lines that continue it (an instance list)
  set reason [lindex [split [string trim $::step_message] "\n"] 0]
  set lines [split $output "\n"]
  set first [lsearch -glob $lines {\[ERROR *}]
  if {$first >= 0} {
    set ::step_code 1
    set reason [string trim [lindex $lines $first]]
    foreach line [lrange $lines [expr {$first + 1}] [expr {$first + 8}]] {
      if {[string match {\[*} $line] || [string match {routability: *} $line] || [string trim $line] eq ""} {
        break
      }
      append reason " " [string trim $line]
    }
  }
  return [list $::step_code $reason $output]
}

proc step_eval {command} {
  set ::step_code [catch {uplevel #0 $command} ::step_message]
}

# Runs a command and fails with its name and first error line. Returns the output.
proc step {name command} {
  lassign [run_step $command] code reason output
  if {$code != 0} {
    fail "$name: $reason"
  }
  return $output
}

proc kind {inst} {
  set master [$inst getMaster]
  if {[lsearch -exact $::our_cells [$master getName]] >= 0} {
    return ours
  }
  if {[$master getType] eq "CORE_SPACER"} {
    return fill
  }
  return kit
}

proc rows_of {site} {
  set rows {}
  foreach row [[ord::get_db_block] getRows] {
    if {[[$row getSite] getName] eq $site} {
      lappend rows $row
    }
  }
  return $rows
}

proc gcd {a b} {
  while {$b != 0} {
    lassign [list $b [expr {$a % $b}]] a b
  }
  return $a
}

proc read_design {} {
  foreach lef [list $::tech_lef $::kit_lef {*}$::site_lefs {*}$::block_lefs] {
    if {![file readable $lef]} {
      fail "$lef: no such LEF"
    }
    step "read_lef $lef" [list read_lef $lef]
  }
  if {![file readable $::netlist]} {
    fail "$::netlist: no such netlist"
  }
  step "read_verilog $::netlist" [list read_verilog $::netlist]
  step "link_design $::top ($::netlist)" [list link_design $::top]
  foreach cell $::our_cells {
    if {[[ord::get_db] findMaster $cell] eq "NULL"} {
      fail "our cell $cell is in no LEF that was read"
    }
  }
}

# floorplan, the platform's tracks and power grid, and the placement of every instance
proc place_block {} {
  set floorplan [list initialize_floorplan -die_area $::die_area -core_area $::core_area -site CoreSite]
  if {[llength $::double_cells] > 0} {
    lappend floorplan -additional_sites $::double_site
  }
  step "initialize_floorplan" $floorplan
  step "make_tracks.tcl" [list source $::platform/make_tracks.tcl]
  step "pdn.tcl" [list source $::platform/pdn.tcl]
  step "pdngen" {pdngen}
  if {[llength $::double_cells] > 0} {
    keep_out
  }
  step "placement $::placement" [list source $::placement]
  foreach inst [[ord::get_db_block] getInsts] {
    if {![$inst isPlaced]} {
      fail "instance [$inst getName] ([[$inst getMaster] getName]) is not placed by $::placement"
    }
  }
  if {[llength $::probes] > 0} {
    legalise_probes
  }
  step "place_pins" {place_pins -hor_layers Metal3 -ver_layers Metal2}
  step "check_placement" {check_placement}
}

# The library's floorplan step, as a user calls it after pdngen.
proc keep_out {} {
  set before [llength [rows_of $::double_site]]
  if {!$::keep_out} {
    say "keep-out: not run, $before rows of $::double_site left whole"
    return
  }
  if {![file readable $::double_rows_tcl]} {
    fail "$::double_rows_tcl: no such file"
  }
  step "source $::double_rows_tcl" [list source $::double_rows_tcl]
  step "ixsel_double_rows" {set ::cut_count [ixsel_double_rows]}
  set after [llength [rows_of $::double_site]]
  say "keep-out: ixsel_double_rows cut $::cut_count of the $before rows of $::double_site into $after rows"
  if {$::cut_count == 0} {
    fail "keep-out: ixsel_double_rows cut no row of $::double_site, because no VDD stripe runs over them"
  }
}

# The probes stand where a global placer may put a double-height cell, under the stripes, and the
# legaliser moves them to the rows left to them. Every other instance is FIRM.
proc legalise_probes {} {
  step "detailed_placement" {detailed_placement}
  foreach name $::probes {
    set inst [[ord::get_db_block] findInst $name]
    if {$inst eq "NULL"} {
      fail "no probe $name in the block"
    }
    say "probe $name ([[$inst getMaster] getName] [$inst getOrient]) at [microns [list [[$inst getBBox] xMin] \
      [[$inst getBBox] yMin]]] um after detailed_placement"
  }
}

# Metal2 of the double-height cells against the power grid's
proc check_double_metal2 {} {
  if {[catch {double_metal2_conflicts $::double_site} result]} {
    fail "double-height Metal2: $result"
  }
  lassign $result instances checked lines
  if {[llength $lines] > 0} {
    set count [expr {[llength $lines] == 1 ? "1 conflict" : "[llength $lines] conflicts"}]
    fail "double-height Metal2: $count with the supply nets' special wiring: [join [lrange $lines 0 2] {; }]"
  }
  say "double-height Metal2: $checked shapes of $instances instances clear of the supply nets' special wiring"
}

# offsets against the Metal2 tracks and flips of our cells
proc check_offsets {} {
  set block [ord::get_db_block]
  set grid [$block findTrackGrid [[[ord::get_db] getTech] findLayer Metal2]]
  if {$grid eq "NULL"} {
    fail "make_tracks.tcl made no Metal2 tracks"
  }
  set track_x [$grid getGridX]
  if {[llength $track_x] < 2} {
    fail "the Metal2 track grid has fewer than two tracks"
  }
  set origin [lindex $track_x 0]
  set pitch [expr {[lindex $track_x 1] - $origin}]
  set site_width [[[lindex [rows_of CoreSite] 0] getSite] getWidth]
  set offset_count [expr {$pitch / [gcd $site_width $pitch]}]

  set offsets {}
  foreach inst [$block getInsts] {
    if {[kind $inst] eq "ours"} {
      set offset [expr {([[$inst getBBox] xMin] - $origin) % $pitch}]
      dict set offsets [[$inst getMaster] getName] [$inst getOrient] $offset 1
    }
  }
  foreach cell $::our_cells {
    foreach orient {R0 MY MX R180} {
      set found [expr {[dict exists $offsets $cell $orient] ? [dict size [dict get $offsets $cell $orient]] : 0}]
      if {$found != $offset_count} {
        fail "$cell in $orient is placed at $found of the $offset_count offsets against the Metal2 tracks"
      }
    }
  }
  say "offsets: each cell of ours in R0, MY, MX and R180 at all $offset_count offsets against the Metal2 tracks"
}

# abutment of our cells with kit cells and with each other
proc check_abutment {} {
  # a double-height cell stands in both its rows
  set rows {}
  set row_height [[[lindex [rows_of CoreSite] 0] getSite] getHeight]
  foreach inst [[ord::get_db_block] getInsts] {
    for {set y [[$inst getBBox] yMin]} {$y < [[$inst getBBox] yMax]} {incr y $row_height} {
      dict lappend rows $y [list [[$inst getBBox] xMin] $inst]
    }
  }
  set abutments {}
  dict for {y row} $rows {
    set previous ""
    foreach item [lsort -integer -index 0 $row] {
      set inst [lindex $item 1]
      if {$previous ne "" && [[$previous getBBox] xMax] == [[$inst getBBox] xMin]} {
        set left [expr {[kind $previous] eq "ours" ? [[$previous getMaster] getName] : [kind $previous]}]
        set right [expr {[kind $inst] eq "ours" ? [[$inst getMaster] getName] : [kind $inst]}]
        dict set abutments "$left $right" 1
      }
      set previous $inst
    }
  }
  foreach cell $::our_cells {
    foreach pair [list "kit $cell" "$cell kit" {*}[lmap other $::our_cells { string cat "$cell $other" }]] {
      if {![dict exists $abutments $pair]} {
        fail "the placement has no [lindex $pair 0] abutting [lindex $pair 1] on its right"
      }
    }
  }
  say "abutment: each cell of ours beside kit cells on both sides and beside each cell of ours"
}

# utilisation without fill
proc check_utilisation {} {
  set block [ord::get_db_block]
  set cell_area 0.0
  set counts {ours 0 kit 0}
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
    dict incr counts [kind $inst]
  }
  set core [$block getCoreArea]
  set utilisation [expr {$cell_area / (double([$core dx]) * [$core dy])}]
  say [format "instances: %d (%d of ours, %d kit cells); utilisation %.3f" \
    [expr {[dict get $counts ours] + [dict get $counts kit]}] [dict get $counts ours] \
    [dict get $counts kit] $utilisation]
  if {$utilisation < $::limit_utilisation} {
    fail [format "utilisation %.3f is under the limit %.2f" $utilisation $::limit_utilisation]
  }
}

proc fill_rows {} {
  step "filler_placement" [list filler_placement $::fill_cells]
  step "check_placement after fill" {check_placement}
  foreach inst [[ord::get_db_block] getInsts] {
    if {[string match -nocase *decap* [[$inst getMaster] getName]]} {
      fail "decap cell [$inst getName] ([[$inst getMaster] getName]) in the block"
    }
  }
}

proc access_points {} {
  set_thread_count $::thread_count
  set ::env(MIN_ROUTING_LAYER) [lindex $::routing_layers 0]
  set ::env(MAX_ROUTING_LAYER) [lindex $::routing_layers 1]
  step "fastroute.tcl" [list source $::platform/fastroute.tcl]
  lassign [run_step [list pin_access -min_access_points $::min_access_points]] code reason output
  if {$code != 0} {
    set missing {}
    foreach line [split $output "\n"] {
      if {[regexp {DRT-0073\] No access point for [^/ ]+/(\S+) \((\S+)\)} $line -> pin master]} {
        dict incr missing "$master/$pin"
      }
    }
    if {[dict size $missing] == 0} {
      fail "pin_access: $reason"
    }
    fail "pin_access: DRT-0073 no access point for [join [lmap {pin count} $missing {
      string cat "$pin ($count instances)" }] {, }]"
  }

  # Count the access points of every signal pin from odb's own listing, because pin_access does not
  # fail on pins under -min_access_points.
  set block [ord::get_db_block]
  set listing [file join $::run access_points.txt]
  step "odb::dumpAPs" [list odb::dumpAPs $block $listing]
  if {[catch {open $listing} channel]} {
    fail "$listing: $channel"
  }
  set access {}
  set inst ""
  set iterm ""
  while {[gets $channel line] >= 0} {
    if {[regexp {^Inst: (\S+)$} $line -> inst]} {
      set iterm ""
    } elseif {[regexp {^  iterm: (\S+)$} $line -> iterm]} {
      dict set access $inst $iterm 0
    } elseif {[regexp {^    pin \(-?\d+, -?\d+\):$} $line]} {
    } elseif {[regexp {^      ap \(-?\d+, -?\d+\) layer=\S+ type=\S+} $line] && $iterm ne ""} {
      dict set access $inst $iterm [expr {[dict get $access $inst $iterm] + 1}]
    } else {
      close $channel
      fail "$listing: unparsed line: $line"
    }
  }
  close $channel

  set least {}
  set no_access {}
  foreach inst [$block getInsts] {
    set name [$inst getName]
    set master [[$inst getMaster] getName]
    foreach iterm [$inst getITerms] {
      if {[$iterm getSigType] ne "SIGNAL"} {
        continue
      }
      set pin [[$iterm getMTerm] getName]
      set count [expr {[dict exists $access $name $pin] ? [dict get $access $name $pin] : 0}]
      if {$count == 0} {
        lappend no_access "$name/$pin ($master)"
      }
      if {[kind $inst] ne "ours"} {
        continue
      }
      if {![dict exists $least $master $pin]} {
        dict set least $master $pin [list $count $name 0]
      }
      lassign [dict get $least $master $pin] lowest at under
      if {$count < $::min_access_points} {
        incr under
      }
      if {$count < $lowest} {
        lassign [list $count $name] lowest at
      }
      dict set least $master $pin [list $lowest $at $under]
    }
  }
  set short {}
  dict for {master pins} $least {
    dict for {pin entry} $pins {
      lassign $entry count name under
      say "access points: $master/$pin least $count (at $name)"
      if {$under > 0} {
        lappend short "$master/$pin ($under instances, least $count at $name)"
      }
    }
  }
  if {[llength $no_access] > 0} {
    fail "[llength $no_access] pins without access points: [join [lrange $no_access 0 4] {, }]"
  }
  if {[llength $short] > 0} {
    fail "pins of our cells with fewer than $::min_access_points access points: [join $short {, }]"
  }
}

proc route_global {} {
  set output [step "global_route" [list global_route -congestion_iterations $::congestion_iterations \
    -allow_congestion -verbose]]
  set overflow ""
  foreach line [split $output "\n"] {
    if {[regexp {^Total\s+\d+\s+\d+\s+[\d.]+%\s+\d+\s*/\s*\d+\s*/\s*(\d+)\s*$} $line -> value]} {
      set overflow $value
    }
  }
  if {$overflow eq ""} {
    fail "global_route printed no total overflow"
  }
  if {$overflow == 0 && [string match {*GRT-0115*} $output]} {
    fail "global_route reports overflow (GRT-0115) under a total overflow of 0"
  }
  say "global routing overflow: $overflow"
  if {$overflow != 0} {
    fail "global routing overflow $overflow"
  }
}

proc route_detailed {} {
  set report [file join $::run drc.rpt]
  set output [step "detailed_route" [list detailed_route -droute_end_iter $::droute_end_iter \
    -output_drc $report -verbose 1]]
  set iteration ""
  set iterations 0
  foreach line [split $output "\n"] {
    if {[regexp {Start (\d+)(?:st|nd|rd|th) [a-z ]*iteration\.} $line -> iteration]} {
      incr iterations
    } elseif {[regexp {Number of violations = (\d+)} $line -> count]} {
      if {$iteration eq ""} {
        fail "detailed_route printed violations outside an iteration: $line"
      }
      say "detailed routing iteration $iteration: $count violations"
      set iteration ""
    }
  }
  if {$iterations == 0} {
    fail "detailed_route printed no iteration"
  }
  set violations [drt::detailed_route_num_drvs]
  if {$violations != 0} {
    fail "$violations detailed-routing violations remain after $iterations iterations (see $report)"
  }
}

foreach variable {ROUTABILITY_SETUP FLOW_HOME} {
  if {![info exists ::env($variable)] || $::env($variable) eq ""} {
    fail "$variable is not set"
  }
}
set run [file dirname $::env(ROUTABILITY_SETUP)]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
step "setup $::env(ROUTABILITY_SETUP)" [list source $::env(ROUTABILITY_SETUP)]
if {[catch {
  read_design
  place_block
  if {[llength $::double_cells] > 0} {
    check_double_metal2
  }
  check_offsets
  check_abutment
  check_utilisation
  fill_rows
  access_points
  route_global
  route_detailed
} message]} {
  fail "error: [lindex [split [string trim $message] "\n"] 0]"
}
say PASS
