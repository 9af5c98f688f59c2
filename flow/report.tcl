# LOAD
set results $env(MRF_RESULTS)
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $env(SLOW_LIB_FILES)
read_liberty -corner fast $env(FAST_LIB_FILES)
read_sdc $env(MRF_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

proc figure {name value} {
  if {![string is double -strict $value]} {
    error "$name has no number: $value"
  }
  puts [format "%s = %.3f" $name $value]
}

# Path ends last only until the next search, so each slack is read at once.
proc slacks {paths {gating_only 0}} {
  set values {}
  foreach path $paths {
    if {!$gating_only || [$path is_gated_clock]} {
      lappend values [get_property $path slack]
    }
  }
  return $values
}

proc least {values} {
  if {[llength $values] == 0} {
    error "no timing path found"
  }
  return [tcl::mathfunc::min {*}$values]
}

# ROUTING
set metrics [open $env(MRF_ROUTE_METRICS)]
set text [read $metrics]
close $metrics
set violations 0
# The antenna counts are written once after repair and once at the end; the last one holds.
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
  set counts [regexp -all -inline "\"$key\": (\[0-9\]+)\[,\n\}\]" $text]
  if {[llength $counts] == 0} {
    error "route metrics have no $key"
  }
  incr violations [lindex $counts end]
}
figure route_violations $violations

# CLOCK PIN
# The clk port must drive exactly one input, of the OR gate, and no buffer.
set block [ord::get_db_block]
set clk_net [$block findNet clk]
if {$clk_net eq "NULL" || [llength [$clk_net getBTerms]] != 1} {
  error "no net clk driven by its port"
}
set clk_loads [$clk_net getITerms]
set clk_gate ""
set clk_pin ""
foreach load $clk_loads {
  set master [[$load getInst] getMaster]
  if {[llength $clk_loads] == 1 && [regexp {^sky130_fd_sc_hd__or2_[0-9]+$} [$master getName]]} {
    set clk_gate [$load getInst]
    set clk_pin [[$load getMTerm] getName]
  }
}
figure clk_loads [llength $clk_loads]
if {$clk_gate eq ""} {
  foreach load $clk_loads {
    puts stderr "clk drives [[$load getInst] getName]/[[$load getMTerm] getName]"
  }
  error "clk must drive one input of an OR2 and nothing else"
}
set gate_name [$clk_gate getName]
set gate_enable [get_pins -of_objects [get_cells $gate_name] -filter "direction == input"]
set gate_enable [lsearch -all -inline -not -exact \
  [lmap pin $gate_enable {get_full_name $pin}] $gate_name/$clk_pin]

# SLACK
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -corner $corner -path_delay $delay \
      -group_path_count 100 -endpoint_path_count 1]
    figure ${corner}_${check}_ns [least [slacks $paths]]
  }
}

# CLOCK GATING
# Worst of both corners, setup against the falling edge and hold against the rising edge
foreach {check delay} {setup max hold min} {
  set values {}
  foreach corner {slow fast} {
    set paths [find_timing_paths -to [get_pins $gate_enable] -corner $corner \
      -path_delay $delay -group_path_count 10 -endpoint_path_count 10]
    lappend values {*}[slacks $paths 1]
  }
  figure gate_${check}_ns [least $values]
}

# CELL LIST
set counts {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if {[llength [get_lib_cells -quiet */$name]] == 0} {
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} {
      continue
    }
    error "cell $name of [$inst getName] has no Liberty view"
  }
  dict incr counts $name
}
set list [open $env(MRF_CELLS) w]
puts $list "# Cells of the routed mrf_seq, written by flow/run.sh from 6_final.odb (fill and tap cells left out)"
puts $list "clock $gate_name [[$clk_gate getMaster] getName] $clk_pin"
foreach name [lsort [dict keys $counts]] {
  puts $list "$name [dict get $counts $name]"
}
close $list
