# Place and route of vireo_demo on the vireo_dh row frame

proc fail {message} {
  puts stderr "error: $message"
  exit 1
}

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc require {path what} {
  if {![file isfile $path]} {
    fail "$path: $what not found"
  }
}

proc dbu {microns} {
  return [expr {round($microns * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

# inputs and outputs
set design vireo_demo
if {![info exists ::env(PDK_ROOT)]} {
  fail "PDK_ROOT is not set"
}
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set lef_dir [setting BLOCK_LEF_DIR build/lef]
set netlist [setting BLOCK_NETLIST build/block/$design.v]
set out_dir [setting BLOCK_OUT_DIR build/block]
set threads [setting BLOCK_THREADS 2]

# The detailed router is the only step with a seed in use. The placers
# have none, and the global router's random mode stays off.
set seed 1

# row frame, in um, as vireo/frame.py draws it
set site vireo_dh
set rail_width 0.44
set x_pitch 0.48
set x_offset 0.24
set y_pitch 0.42
set y_offset 0.0

# floorplan
set utilisation 0.5
set margin_x [expr {4 * $x_pitch}]
set margin_y [expr {4 * $y_pitch}]

# supply grid
set strap_cell vireo_fill_2
set strap_width 0.2
set strap_pitch_sites 80 ;# widest spacing of strap columns
set fillers {vireo_fill_1 vireo_fill_2}

set_thread_count $threads
file mkdir $out_dir

# libraries
require $tech_lef "technology LEF of the kit"
require $lef_dir/$site.lef "site LEF"
foreach cell $fillers {
  require $lef_dir/$cell.lef "LEF of fill cell $cell"
}
read_lef $tech_lef
read_lef $lef_dir/$site.lef
foreach lef [lsort [glob -directory $lef_dir *.lef]] {
  if {[file tail $lef] ne "$site.lef"} {
    read_lef $lef
  }
}

# netlist
require $netlist "netlist"
if {[catch {read_verilog $netlist} message]} {
  fail "$netlist: not read as Verilog ($message)"
}
if {[catch {link_design $design} message]} {
  switch -glob -- $message {
    *STA-1398* {fail "$netlist: holds no module $design ($message)"}
    *ORD-2013* {fail "$netlist: uses a cell that no LEF in $lef_dir defines ($message)"}
    default {fail "$netlist: $design does not link ($message)"}
  }
}

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set units [$block getDbUnitsPerMicron]
foreach lib [[ord::get_db] getLibs] {
  set site_master [$lib findSite $site]
  if {$site_master ne "NULL"} {
    break
  }
}
if {$site_master eq "NULL"} {
  fail "$lef_dir/$site.lef: no SITE $site"
}
set site_width [expr {[$site_master getWidth] / double($units)}]
set row_height [expr {[$site_master getHeight] / double($units)}]
set vdd_y [expr {$row_height / 2}]

# floorplan
set cell_width 0.0
set widest_sites 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[[$master getSite] getName] ne $site} {
    fail "$netlist: [$inst getName] is a [$master getName], which is not on site $site"
  }
  set width [expr {[$master getWidth] / double($units)}]
  set inst_sites($inst) [expr {round($width / $site_width)}]
  set cell_width [expr {$cell_width + $width}]
  set widest_sites [expr {max($widest_sites, $inst_sites($inst))}]
}
set core_area [expr {$cell_width * $row_height / $utilisation}]
set rows [expr {max(1, round(sqrt($core_area) / $row_height))}]
set row_sites [expr {max($widest_sites, int(ceil($cell_width / $utilisation / $rows / $site_width)))}]
set strap_cell_sites [expr {round([[[ord::get_db] findMaster $strap_cell] getWidth] / double($units) / $site_width)}]
set columns [expr {max(2, int(ceil(double($row_sites) / $strap_pitch_sites)) + 1)}]
set free_sites $row_sites
set row_sites [expr {$row_sites + $columns * $strap_cell_sites}]

# strap columns, by first site
set last_column [expr {$row_sites - $strap_cell_sites}]
set column_sites {}
for {set index 0} {$index < $columns} {incr index} {
  lappend column_sites [expr {round(double($last_column) * $index / ($columns - 1))}]
}
set end_columns [list [lindex $column_sites 0] [lindex $column_sites end]]
set inner_gap [expr {[lindex $column_sites 1] - $strap_cell_sites}]

# wide cells
# A cell wider than the gap between two strap columns, such as the replica
# bias, cannot sit under the straps. Each takes a row of its own from the
# bottom, where only the columns at the row ends stand. The rows then hold
# the core's area at the target utilisation, and one row at least is left
# to the other cells.
set wide {}
foreach inst [$block getInsts] {
  if {$inst_sites($inst) > $inner_gap} {
    lappend wide $inst
  }
}
set wide_rows [llength $wide]
if {$wide_rows > 0} {
  set area_rows [expr {int(ceil($cell_width / $utilisation / ($free_sites * $site_width)))}]
  set rows [expr {max($area_rows, $wide_rows + 1)}]
}

set core_x0 $margin_x
set core_y0 $margin_y
set core_x1 [expr {$core_x0 + $row_sites * $site_width}]
set core_y1 [expr {$core_y0 + $rows * $row_height}]
set die_x1 [expr {$core_x1 + $margin_x}]
set die_y1 [expr {$core_y1 + $margin_y}]

# rows
# Make the rows here rather than with initialize_floorplan, which snaps the
# core's lower edge to a multiple of the 7.56 um site height and so would
# leave a whole row of margin below it.
$block setDieArea [odb::new_Rect 0 0 [dbu $die_x1] [dbu $die_y1]]
$block setCoreArea [odb::new_Rect [dbu $core_x0] [dbu $core_y0] [dbu $core_x1] [dbu $core_y1]]
for {set row 0} {$row < $rows} {incr row} {
  set orient [expr {$row % 2 ? "MX" : "R0"}]
  odb::dbRow_create $block row_$row $site_master [dbu $core_x0] [dbu [expr {$core_y0 + $row * $row_height}]] \
    $orient HORIZONTAL $row_sites [dbu $site_width]
}
puts "floorplan: $rows rows of $row_sites sites, die [format %.2f $die_x1] by [format %.2f $die_y1] um"

# tracks
# The x offset puts the Metal2 tracks half a pitch in from every cell edge,
# where the cells' pins are reachable.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_pitch $x_pitch -x_offset $x_offset -y_pitch $y_pitch -y_offset $y_offset
}

# supply nets
foreach {name type} {VDD POWER VSS GROUND} {
  set net [$block findNet $name]
  if {$net eq "NULL"} {
    set net [odb::dbNet_create $block $name]
  }
  $net setSpecial
  $net setSigType $type
  set supply($name) $net
}
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VDD$} -power
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VSS$} -ground

# wide cell rows
set row_index 0
foreach inst $wide {
  set row [lindex [$block getRows] $row_index]
  set origin [$row getOrigin]
  $inst setOrient [$row getOrient]
  $inst setLocation [expr {[lindex $origin 0] + [dbu [expr {$strap_cell_sites * $site_width}]]}] [lindex $origin 1]
  $inst setPlacementStatus FIRM
  incr row_index
}

# strap columns
# Reserve the columns with fixed two-site fill before placement, because the
# straps run on Metal2, which the MCML cells use almost over their full
# height; a fill cell has nothing above its Metal1 rails. A column stands at
# each end of the rows.
set strap_master [[ord::get_db] findMaster $strap_cell]
set row_index 0
foreach row [$block getRows] {
  set origin [$row getOrigin]
  foreach sites [expr {$row_index < $wide_rows ? $end_columns : $column_sites}] {
    set name "strap_fill_${row_index}_$sites"
    set inst [odb::dbInst_create $block $strap_master $name]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {[lindex $origin 0] + [dbu [expr {$sites * $site_width}]]}] [lindex $origin 1]
    $inst setPlacementStatus FIRM
  }
  incr row_index
}
global_connect

# pins
# Place roughly without the pins first, so that pin placement sees where
# the cells want to be. The top and bottom edges keep the supply pins.
global_placement -skip_io -density $utilisation
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude bottom:* -exclude top:*

# placement
global_placement -density $utilisation
detailed_placement
check_placement -verbose

# fill
# filler_placement steps along a row by each filler's width in whole sites,
# so an abstract wider than its sites overlaps its neighbour unnoticed.
filler_placement $fillers
global_connect
if {[catch {check_placement -verbose} message]} {
  fail "$design: placement is not legal after fill ($message)"
}

# rails
set metal1 [$tech findLayer Metal1]
set metal2 [$tech findLayer Metal2]
set via1 [$tech findVia Via1_YY]
foreach name {VDD VSS} {
  set wire($name) [odb::dbSWire_create $supply($name) ROUTED]
}
set x0 [dbu $core_x0]
set x1 [dbu $core_x1]
set half_rail [dbu [expr {$rail_width / 2}]]
set vss_rails {}
set vdd_rails {}
for {set row 0} {$row <= $rows} {incr row} {
  lappend vss_rails [dbu [expr {$core_y0 + $row * $row_height}]]
  if {$row < $rows} {
    lappend vdd_rails [dbu [expr {$core_y0 + $row * $row_height + $vdd_y}]]
  }
}
foreach {name ys} [list VSS $vss_rails VDD $vdd_rails] {
  foreach y $ys {
    odb::dbSBox_create $wire($name) $metal1 $x0 [expr {$y - $half_rail}] $x1 [expr {$y + $half_rail}] FOLLOWPIN
  }
}

# straps and supply pins
# VSS takes the first Metal2 track of each column and VDD the second. Each
# meets only its own rails by Via1, and nothing is stacked above Metal2,
# because the MCML cells' VBP stripe on Metal3 lies at the height of VDD.
# The inner straps start at the upper edge of the rail above the last wide
# row, clear of the wide cells' Metal2, and have pins at the top alone.
set half_strap [dbu [expr {$strap_width / 2}]]
set die_top [dbu $die_y1]
set pin_length [dbu [expr {$margin_y / 2}]]
if {$wide_rows > 0} {
  set inner_bottom [expr {[dbu [expr {$core_y0 + $wide_rows * $row_height}]] + $half_rail}]
} else {
  set inner_bottom 0
}
foreach name {VSS VDD} {
  set bterm [odb::dbBTerm_create $supply($name) $name]
  $bterm setIoType INOUT
  $bterm setSigType [$supply($name) getSigType]
  set term($name) $bterm
}
foreach sites $column_sites {
  set column_x [expr {$core_x0 + $sites * $site_width}]
  set strap_bottom [expr {[lsearch -exact $end_columns $sites] >= 0 ? 0 : $inner_bottom}]
  set pin_ends [list [expr {$die_top - $pin_length}] $die_top]
  if {$strap_bottom == 0} {
    set pin_ends [concat [list 0 $pin_length] $pin_ends]
  }
  foreach {name track ys} [list VSS 0 $vss_rails VDD 1 $vdd_rails] {
    set x [dbu [expr {$column_x + $x_offset + $track * $x_pitch}]]
    odb::dbSBox_create $wire($name) $metal2 [expr {$x - $half_strap}] $strap_bottom [expr {$x + $half_strap}] $die_top STRIPE
    foreach y $ys {
      if {$y > $strap_bottom} {
        odb::dbSBox_create $wire($name) $via1 $x $y NONE
      }
    }
    foreach {bottom top} $pin_ends {
      set pin [odb::dbBPin_create $term($name)]
      odb::dbBox_create $pin $metal2 [expr {$x - $half_strap}] $bottom [expr {$x + $half_strap}] $top
      $pin setPlacementStatus FIRM
    }
  }
}

# grid check
foreach name {VDD VSS} {
  check_power_grid -net $name
}

# routing
# The detailed router's pin access tries every pair of access points of
# neighbouring pins in a core cell, and on the 100 um bias stripes of the
# replica bias it had not finished after 20 minutes. It reaches a block's
# pins one at a time, so the wide cells' masters are blocks while it runs.
# It then warns for every access point on a block pin drawn as several
# polygons, as VBN is, so that warning is silenced for this step alone.
set_routing_layers -signal Metal2-Metal5
global_route
set wide_masters {}
foreach inst $wide {
  set master [$inst getMaster]
  if {[lsearch -exact $wide_masters $master] < 0} {
    lappend wide_masters $master
    set master_type($master) [$master getType]
    $master setType BLOCK
  }
}
suppress_message DRT 6000
detailed_route -or_seed $seed -output_drc $out_dir/$design.drc.rpt -verbose 0
unsuppress_message DRT 6000
foreach master $wide_masters {
  $master setType $master_type($master)
}
set violations [detailed_route_num_drvs]
if {$violations > 0} {
  fail "$design: detailed routing left $violations violations, listed in $out_dir/$design.drc.rpt"
}
if {![design_is_routed]} {
  fail "$design: detailed routing left nets open"
}

# results
write_db $out_dir/$design.odb
write_def $out_dir/$design.def
set fill 0
foreach inst [$block getInsts] {
  if {[lsearch -exact $fillers [[$inst getMaster] getName]] >= 0} {
    incr fill
  }
}
puts "$design: [llength [$block getInsts]] cells, $fill of them fill, [llength [$block getNets]] nets"
