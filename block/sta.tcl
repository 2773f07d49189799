# Slack of every timed endpoint of the routed ser16x4 lane at one corner, one line an endpoint

proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
  return $::env($name)
}

proc readable {path what} {
  if {![file isfile $path] || ![file readable $path]} {
    error "$path: cannot read the $what"
  }
  return $path
}

# STA_LIBERTY holds the corner's Liberty files, separated by colons.
set corner [required STA_CORNER]
foreach library [split [required STA_LIBERTY] ":"] {
  read_liberty [readable $library "Liberty file"]
}
read_db [readable [required STA_ODB] "routed database"]
read_sdc [readable [required STA_SDC] "SDC file"]

# every instance timed by a Liberty cell
set untimed {}
foreach instance [get_cells -hierarchical *] {
  if {[[$instance cell] liberty_cell] eq "NULL"} {
    lappend untimed "[get_full_name $instance] ([get_property $instance ref_name])"
  }
}
if {[llength $untimed] > 0} {
  error "no Liberty cell at $corner for [join $untimed {, }]"
}

# Propagate the clocks, because the flow has built the clock tree.
set_propagated_clock [all_clocks]

set spef [readable [required STA_SPEF] "SPEF file"]
read_spef $spef

# Every driver on a net must have parasitics. The unannotated drivers left are outputs without a net.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set driver [get_pins -quiet $name]
  if {$driver eq ""} {
    set driver [get_ports -quiet $name]
  }
  if {$driver eq ""} {
    error "$spef: cannot find the unannotated driver $name"
  }
  if {[get_nets -quiet -of_objects $driver] ni {"" NULL}} {
    error "$spef: no parasitics for the net of $name"
  }
}

# worst path of every endpoint, max for setup and recovery and min for hold and removal
set path_count [expr {[llength [get_pins -hierarchical *]] + [llength [get_ports *]]}]
set ends [find_timing_paths -path_delay min_max -group_path_count $path_count -endpoint_path_count 1]
foreach end $ends {
  set clock [$end target_clk]
  set clock_name [expr {$clock eq "NULL" ? "" : [get_name $clock]}]
  set start [get_full_name [[[$end path] start_path] pin]]
  puts [join [list slack [$end min_max] [$end check_role] $clock_name [$end slack] $start \
                [get_full_name [$end pin]]] "\t"]
}
puts [join [list done $corner [llength $ends]] "\t"]
