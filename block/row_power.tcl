# INPUTS
proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

set repo [file normalize [file join [file dirname [info script]] ..]]
set lef_dir [env_or ROW_LEF_DIR [file join $repo lef]]
set gap_sites [env_or ROW_GAP_SITES 0]
set strap_sites 8
set site_name lvds_site

# An empty ROW_CELLS is refused rather than read as unset, so a caller that meant to name the
# cells and named none gets an error in place of the default row.
if {[info exists ::env(ROW_CELLS)]} {
  set cells $::env(ROW_CELLS)
  if {[llength $cells] == 0} {
    error "ROW_CELLS names no cell"
  }
} else {
  set cells {}
  foreach lef [lsort [glob -nocomplain -directory $lef_dir -types f *.lef]] {
    set cell [file rootname [file tail $lef]]
    if {$cell ne $site_name} {
      lappend cells $cell
    }
  }
  if {[llength $cells] == 0} {
    error "no cell LEF in $lef_dir"
  }
}
if {![string is integer -strict $gap_sites] || $gap_sites < 0} {
  error "ROW_GAP_SITES must be a whole number of sites, not '$gap_sites'"
}
if {[env_or PDK_ROOT ""] eq ""} {
  error "PDK_ROOT is not set"
}

# LIBRARY
set tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set lefs [list $tech_lef [file join $lef_dir $site_name.lef]]
foreach cell $cells {
  lappend lefs [file join $lef_dir $cell.lef]
}
foreach lef $lefs {
  if {![file isfile $lef]} {
    error "missing LEF $lef"
  }
  read_lef $lef
}

set db [ord::get_db]
set site NULL
foreach lib [$db getLibs] {
  if {[$lib findSite $site_name] ne "NULL"} {
    set site [$lib findSite $site_name]
  }
}
if {$site eq "NULL"} {
  error "no site $site_name in $lef_dir"
}
foreach cell $cells {
  if {[$db findMaster $cell] eq "NULL"} {
    error "no MACRO $cell in [file join $lef_dir $cell.lef]"
  }
}

# NETLIST
set netlist [open lvds_row.v w]
puts $netlist "module lvds_row (BIAS);"
puts $netlist "  input BIAS;"
foreach cell $cells {
  puts $netlist "  $cell u_$cell ();"
}
puts $netlist "endmodule"
close $netlist
read_verilog lvds_row.v
link_design lvds_row

# FLOORPLAN
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set site_width [$site getWidth]
set row_height [$site getHeight]
set cells_width [expr {$gap_sites * $site_width}]
foreach cell $cells {
  incr cells_width [[$db findMaster $cell] getWidth]
}
set die_width [expr {$cells_width + $strap_sites * $site_width}]
set die [list 0 0 [expr {double($die_width) / $dbu}] [expr {double($row_height) / $dbu}]]
initialize_floorplan -site $site_name -die_area $die -core_area $die

# PLACEMENT
# odb calls the DEF placement status FIXED by the name FIRM
set block [ord::get_db_block]
set x 0
set gap [expr {$gap_sites * $site_width}]
foreach cell $cells {
  set inst [$block findInst u_$cell]
  $inst setOrigin $x 0
  $inst setPlacementStatus FIRM
  incr x [expr {[[$inst getMaster] getWidth] + $gap}]
  set gap 0
}

# SUPPLY AND BIAS NETS
# PSM judges only supply nets (PSM-0087) and wants a placed block pin as the source of each (PSM-0025).
# BIAS is therefore marked POWER and given a Metal5 pin on the first site of its own track, which adds
# no metal between cells, so the track of each cell must meet its neighbour's for the check to pass.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net BIAS -pin_pattern {^BIAS$} -power
global_connect

set track NULL
foreach mpin [[[$db findMaster [lindex $cells 0]] findMTerm BIAS] getMPins] {
  foreach box [$mpin getGeometry] {
    if {[[$box getTechLayer] getName] eq "Metal5" && [$box xMin] <= 0} {
      set track $box
    }
  }
}
if {$track eq "NULL"} {
  error "[lindex $cells 0] has no Metal5 BIAS track at its left edge"
}
set bias_pin [odb::dbBPin_create [$block findBTerm BIAS]]
odb::dbBox_create $bias_pin [$track getTechLayer] 0 [$track yMin] $site_width [$track yMax]
$bias_pin setPlacementStatus FIRM

# POWER GRID
# The straps sit over empty sites past the last cell, so their via stacks touch no cell's own metal
# and a cell's VDD or VSS reaches the grid only through the Metal1 rail in its LEF pin.
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name row -voltage_domains CORE -pins {Metal4}
add_pdn_stripe -grid row -layer Metal1 -width 0.88 -followpins
add_pdn_stripe -grid row -layer Metal4 -width 0.88 -spacing 0.88 -number_of_straps 1 \
  -offset [expr {double($cells_width + 2 * $site_width) / $dbu}] -pitch [expr {double($strap_sites * $site_width) / $dbu}]
add_pdn_connect -grid row -layers {Metal1 Metal4}
pdngen

set bias [$block findNet BIAS]
if {[llength [$bias getSWires]] > 0 || [$bias getWire] ne "NULL"} {
  error "BIAS carries wires of its own"
}
write_def lvds_row.def

# CHECKS
set failed 0
foreach net {VDD VSS BIAS} {
  if {[catch {check_power_grid -net $net} result]} {
    if {$result ne "PSM-0069"} {
      error $result
    }
    puts "ROW_POWER $net FAIL"
    set failed 1
  } else {
    puts "ROW_POWER $net PASS"
  }
}
if {$failed} {
  exit 1
}
