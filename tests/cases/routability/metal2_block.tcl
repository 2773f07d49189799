# A block of one double-height instance beside a Metal2 shape of VDD's special wiring, for the tests of
# tests/double_metal2.tcl and of the keep-out step. METAL2_CASE is a dict: lefs, orient (or none for no
# instance), pad {x0 y0 x1 y1} in um (or none), double_rows (0 for a floorplan without the double-height
# site) and step (1 to run ixsel_double_rows instead of the check).

proc result {line} {
  puts "metal2: $line"
}

if {[catch {
  set case $::env(METAL2_CASE)
  foreach lef [dict get $case lefs] {
    read_lef $lef
  }
  set netlist [file join [pwd] block.v]
  set channel [open $netlist w]
  if {[dict get $case orient] eq "none"} {
    puts $channel "module block (a); input a; sg13g2_inv_1 i0 (.A(a), .Y()); endmodule"
  } else {
    puts $channel "module block (a); input a; TBUF_X8 d0 (.A(a), .EN(a), .Y()); endmodule"
  }
  close $channel
  read_verilog $netlist
  link_design block
  set floorplan {initialize_floorplan -die_area {0 0 40.32 45.36} -core_area {10.08 15.12 30.24 30.24} -site CoreSite}
  if {[dict get $case double_rows]} {
    lappend floorplan -additional_sites ixsel_DoubleSite
  }
  {*}$floorplan
  if {[dict get $case orient] ne "none"} {
    set y [expr {[dict get $case orient] in {MX R180} ? 22.68 : 15.12}]
    set x [expr {[dict get $case orient] in {MY R180} ? 10.08 + 5.76 : 10.08}]
    place_inst -name d0 -origin [list $x $y] -orient [dict get $case orient] -status FIRM
  }
  set block [ord::get_db_block]
  set net [odb::dbNet_create $block VDD]
  $net setSpecial
  $net setSigType POWER
  if {[dict get $case pad] ne "none"} {
    set dbu [$block getDbUnitsPerMicron]
    lassign [lmap value [dict get $case pad] { expr {round($value * $dbu)} }] x0 y0 x1 y1
    set swire [odb::dbSWire_create $net ROUTED]
    odb::dbSBox_create $swire [[[ord::get_db] getTech] findLayer Metal2] $x0 $y0 $x1 $y1 STRIPE
  }
  if {[dict exists $case step] && [dict get $case step]} {
    source [file join $::env(IXSEL_SOURCE) lef ixsel_double_rows.tcl]
    ixsel_double_rows
    foreach row [$block getRows] {
      result "row [[$row getSite] getName] [[$row getBBox] xMin] [[$row getBBox] yMin] [[$row getBBox] xMax]"
    }
    result PASS
  } else {
    source [file join $::env(IXSEL_SOURCE) tests double_metal2.tcl]
    lassign [double_metal2_conflicts ixsel_DoubleSite] instances checked lines
    foreach line $lines {
      result "conflict: $line"
    }
    result [expr {[llength $lines] == 0 ? "PASS: $checked shapes of $instances instances" : "FAIL"}]
  }
} message]} {
  result "FAIL: $message"
}
