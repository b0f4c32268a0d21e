# Place and route the obrail block: openroad -exit -no_init block/flow.tcl
#
# Reads TECH_LEF, CELL_LEFS (site LEF first), NETLIST and OUT from the environment,
# and THREADS for the detailed router if set.

foreach name {TECH_LEF CELL_LEFS NETLIST OUT} {
  if {![info exists ::env($name)]} {
    puts stderr "block flow: $name is not set"
    exit 1
  }
}
source [file join [file dirname [info script]] block.tcl]

# design
read_lef $::env(TECH_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_verilog $::env(NETLIST)
link_design obrail_block

set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$tech getDbUnitsPerMicron]

# rows of our own site, every row as wide as the widest row of cells
set rows [block_rows $block]
set row_width [row_width $rows]
set row_count [llength $rows]
set core_x0 $::block_margin_left
set core_y0 $::block_margin_bottom
set core_x1 [expr {$core_x0 + $row_width}]
set core_y1 [expr {$core_y0 + $row_count * $::site_height}]
initialize_floorplan -site obrail_site \
  -die_area [list 0 0 [expr {$core_x1 + $::block_margin}] [expr {$core_y1 + $::block_margin}]] \
  -core_area [list $core_x0 $core_y0 $core_x1 $core_y1]
# Routing tracks. With the default tracks of the technology LEF the detailed
# router had not finished this block after fifteen minutes; with these it
# takes about four and a half.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48

# our own placement: rows bottom up, cells left to right with no gaps, so that
# the phase lines and the VSS rails of a row join by abutment
place_rows $block $rows $core_x0 $core_y0 $dbu

# supplies and phase lines
add_global_connection -net VPC -pin_pattern {^VPC$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
foreach name $::phase_nets {
  set net [$block findNet $name]
  $net setSpecial
  $net setSigType CLOCK
  foreach iterm [$net getITerms] {
    $iterm setSpecial
  }
}
draw_straps $block $tech $row_count $core_x0 $core_y0 $core_y1 $dbu

# signal pins on the top and bottom edges, clear of the straps on the left
place_pins -hor_layers Metal3 -ver_layers Metal4 -exclude left:* -exclude right:*

# routing
set_routing_layers -signal Metal2-Metal5
global_route -allow_congestion
if {[info exists ::env(THREADS)]} {
  set_thread_count $::env(THREADS)
}
detailed_route -output_drc $::env(OUT)/drt.rpt -verbose 0

file mkdir $::env(OUT)
write_db $::env(OUT)/obrail_block.odb
write_def $::env(OUT)/obrail_block.def
write_verilog $::env(OUT)/obrail_block.routed.v
