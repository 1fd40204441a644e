set flow [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $flow]]
set block $::env(BLOCK)
set out [file join $root build $block]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]

set row_height 12.6
set margin_x 4.8
# the core snaps to whole rows from the die origin, so the margin below it is one row
set margin_y $row_height
set strap_width 2.4
set strap_spacing 1.8
set strap_offset 1.44
# empty sites at each end of every row, where the straps drop their via stacks onto the rails
set gap 9.6

set_thread_count 2

# views
read_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
read_lef [file join $root lef fc_site.lef]
foreach lef [lsort [glob [file join $root lef fc_*.lef]]] {
  if {[file tail $lef] ne "fc_site.lef"} {
    read_lef $lef
  }
}
read_verilog [file join $root blocks $block $block.v]
link_design $block

set design [ord::get_db_block]
set dbu [$design getDbUnitsPerMicron]
proc to_dbu {value} { return [expr {round($value * $::dbu)}] }
proc to_um {value} { return [expr {double($value) / $::dbu}] }

# sections
# every VB net gets a row of its own
# two bias cells in one section would share its VB track, so that is refused
set sections [dict create]
foreach inst [$design getInsts] {
  set pin [$inst findITerm VB]
  if {$pin eq "NULL" || [$pin getNet] eq "NULL"} {
    error "[$inst getName] has no VB net"
  }
  dict lappend sections [[$pin getNet] getName] $inst
}
dict for {net insts} $sections {
  set drivers [lmap inst $insts {
    if {[[[$inst findITerm VB] getMTerm] getIoType] ne "OUTPUT"} continue
    $inst getName
  }]
  if {[llength $drivers] > 1} {
    error "$net is driven by [join $drivers {, }], and each VB section takes one bias cell"
  }
}
set widest 0
dict for {net insts} $sections {
  set width 0
  foreach inst $insts {
    incr width [[$inst getMaster] getWidth]
  }
  set widest [expr {max($widest, $width)}]
}

# floorplan
set core_width [expr {2 * $gap + [to_um $widest]}]
set core_height [expr {[dict size $sections] * $row_height}]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
initialize_floorplan -site fc_site \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1
make_tracks TopMetal2

# placement
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$design getRows]]
if {[llength $rows] != [dict size $sections]} {
  error "[llength $rows] rows for [dict size $sections] VB sections"
}
set index 0
dict for {net insts} $sections {
  set row [lindex $rows $index]
  lassign [$row getOrigin] x y
  incr x [to_dbu $gap]
  foreach inst $insts {
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    incr x [[$inst getMaster] getWidth]
  }
  incr index
}

# VB abutment
# only the bias cell's VB pin is left on its net for routing, because pin access pairs every
# track of a full-width VB strip with each access point of the cell's signal pins and takes
# minutes a cell. The other VB pins must meet it by abutment and rejoin the net after routing.
proc touching {a b} {
  foreach shape_a [$a getGeometries] {
    lassign $shape_a layer_a box_a
    foreach shape_b [$b getGeometries] {
      lassign $shape_b layer_b box_b
      if {[$layer_a getName] eq [$layer_b getName]
          && [$box_a xMax] >= [$box_b xMin] && [$box_b xMax] >= [$box_a xMin]
          && min([$box_a yMax], [$box_b yMax]) > max([$box_a yMin], [$box_b yMin])} {
        return 1
      }
    }
  }
  return 0
}

set joined {}
dict for {net insts} $sections {
  set routed [lindex $insts 0]
  foreach inst $insts {
    if {[[[$inst findITerm VB] getMTerm] getIoType] eq "OUTPUT"} {
      set routed $inst
    }
  }
  set previous {}
  foreach inst $insts {
    set pin [$inst findITerm VB]
    if {$previous ne "" && ![touching [$previous findITerm VB] $pin]} {
      error "the VB pins of [$previous getName] and [$inst getName] do not meet"
    }
    if {$inst ne $routed} {
      lappend joined $pin [$pin getNet]
      $pin disconnect
    }
    set previous $inst
  }
}

# power grid
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
global_connect
set_voltage_domain -name CORE -power VCC -ground VEE
define_pdn_grid -name rows -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid rows -layer Metal1 -width 1.68 -followpins
set pair [expr {2 * $strap_width + $strap_spacing}]
add_pdn_stripe -grid rows -layer TopMetal1 -width $strap_width -spacing $strap_spacing \
  -offset $strap_offset -pitch [expr {$core_width - 2 * $strap_offset - $pair}] -extend_to_boundary
add_pdn_connect -grid rows -layers {Metal1 TopMetal1}
pdngen

# pins
# VB runs along its row on Metal3, so the block pins go on the sides
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude top:* -exclude bottom:*
check_placement -verbose

# routing
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -or_seed 42 -output_drc [file join $out route_drc.rpt] -verbose 1
foreach {pin net} $joined {
  $pin connect $net
}

# checks
set unrouted [llength [lmap net [$design getNets] {
  if {[$net isSpecial] || [$net getITermCount] + [$net getBTermCount] < 2 || [$net getWire] ne "NULL"} continue
  set net
}]]
if {$unrouted > 0} {
  error "$unrouted nets have no wire"
}
set report [file join $out route_drc.rpt]
if {[file exists $report] && [file size $report] > 0} {
  error "the router left violations, see $report"
}

# results
write_def [file join $out $block.def]
write_db [file join $out $block.odb]
