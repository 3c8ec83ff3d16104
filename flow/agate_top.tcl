# ------------------------------------------------------------------
# agate_top.tcl    places, routes and times the agate_top
# ------------------------------------------------------------------

set design      agate_top
set macro       decoder
set site_name   agate_site
set tap_reach   14
set threads     2
set seed        42

# Die margin, macro corner in the core, and core beyond the macro, in sites and rows
set margin      {6 1}
set macro_at    {2 5}
set beyond      {36 1}

# Macro halo and met4 straps, in um
set halo        {1.84 2.38}
set strap_width 1.60
set strap_pitch 13.80
set strap_inset 1.30

# Corners, their Liberty variables and port transitions in ns
set corners {
    tt_025C_0v50  LEAF_LIB_TT  MACRO_LIB_TT    90
    ss_n40C_0v50  LEAF_LIB_SS  MACRO_LIB_SS  9000
}

# The decode bench's load on each wl_n, in pF
set wl_load     0.020

proc fail {message} {
    puts stderr "agate_top.tcl: $message"
    exit 1
}

# Paths from make
set required {TECH_LEF CELL_LEFS MACRO_LEF NETLIST RCX_RULES OUT_DIR}
foreach {corner leaf_lib macro_lib transition} $corners {
    lappend required $leaf_lib $macro_lib
}
foreach name $required {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}

set_thread_count $threads

# ==================================================================
# Design
# ==================================================================

read_lef $::env(TECH_LEF)
foreach lef $::env(CELL_LEFS) {
    read_lef $lef
}
read_lef $::env(MACRO_LEF)

# A Liberty file that draws any warning is not fit to time with
define_corners {*}[lmap {corner leaf_lib macro_lib transition} $corners {set corner}]
foreach {corner leaf_lib macro_lib transition} $corners {
    foreach variable [list $leaf_lib $macro_lib] {
        tee -variable messages [list read_liberty -corner $corner $::env($variable)]
        if {[string first {[WARNING } $messages] >= 0} {
            fail "reading $::env($variable) drew warnings"
        }
    }
}

read_verilog $::env(NETLIST)
link_design $design

add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VNB$}

# ==================================================================
# Floorplan
# ==================================================================

set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]

set site NULL
foreach lib [[ord::get_db] getLibs] {
    set site [$lib findSite $site_name]
    if {$site ne "NULL"} { break }
}
if {$site eq "NULL"} {
    fail "site $site_name is in no LEF"
}
set site_width  [$site getWidth]
set site_height [$site getHeight]

set decoder [$block findInst $macro]
if {$decoder eq "NULL"} {
    fail "the netlist holds no instance $macro"
}
set macro_master [$decoder getMaster]
if {[$macro_master getWidth] % $site_width || [$macro_master getHeight] % $site_height} {
    fail "[$macro_master getName] is not a whole number of sites by rows"
}
set macro_sites [expr {[$macro_master getWidth] / $site_width}]
set macro_rows  [expr {[$macro_master getHeight] / $site_height}]

# The macro sits near the core's lower left corner. The rows below it
# hold the address drivers beside its addr pins, and the rows to its right
# take the wl_n and en_n wires out of its right edge.
set sites   [expr {[lindex $macro_at 0] + $macro_sites + [lindex $beyond 0]}]
set rows    [expr {[lindex $macro_at 1] + $macro_rows  + [lindex $beyond 1]}]
set core_x0 [expr {[lindex $margin 0] * $site_width}]
set core_y0 [expr {[lindex $margin 1] * $site_height}]
set core_x1 [expr {$core_x0 + $sites * $site_width}]
set core_y1 [expr {$core_y0 + $rows * $site_height}]
set macro_x [expr {$core_x0 + [lindex $macro_at 0] * $site_width}]
set macro_y [expr {$core_y0 + [lindex $macro_at 1] * $site_height}]

proc microns {values} {
    lmap value $values { format %.3f [expr {double($value) / $::units}] }
}
initialize_floorplan -site $site_name \
    -die_area  [microns [list 0 0 [expr {$core_x1 + $core_x0}] [expr {$core_y1 + $core_y0}]]] \
    -core_area [microns [list $core_x0 $core_y0 $core_x1 $core_y1]]

set core [$block getCoreArea]
if {[list [$core xMin] [$core yMin] [$core xMax] [$core yMax]] ne [list $core_x0 $core_y0 $core_x1 $core_y1]
    || [llength [$block getRows]] != $rows} {
    fail "the floorplan moved the core off $sites sites by $rows rows"
}

make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# Macro
place_inst -name $macro -location [microns [list $macro_x $macro_y]] -orientation R0 -status FIRM

# The tap doubles as the endcap, so every row and every row cut by the
# macro starts and ends on a tap
tapcell -distance $tap_reach -tapcell_master agate_tap_1 -endcap_master agate_tap_1 \
    -halo_width_x [lindex $halo 0] -halo_width_y [lindex $halo 1]
global_connect

# ==================================================================
# Power grid
# ==================================================================

# The first VGND and VPWR pair of met4 straps lies over the macro. Its
# own straps are met2 and run along met4, so met3 bars over the macro
# join the two.
set macro_width [expr {double([$macro_master getWidth]) / $units}]
set offset      [expr {double($macro_x - $core_x0) / $units + $strap_inset}]
set spacing     [expr {$macro_width - 2 * $strap_inset - $strap_width}]

set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width $strap_width -pitch $strap_pitch \
    -offset $offset -spacing $spacing
add_pdn_connect -grid core -layers {met1 met4}

define_pdn_grid -name macro -macro -instances $macro -voltage_domains CORE
add_pdn_stripe -grid macro -layer met3 -width $strap_width -pitch 27.20 -offset 6.80
add_pdn_connect -grid macro -layers {met2 met3}
add_pdn_connect -grid macro -layers {met3 met4}
pdngen

foreach net {VPWR VGND} {
    if {[catch {check_power_grid -net $net}]} {
        fail "the $net grid leaves the shapes above unconnected"
    }
}

# ==================================================================
# Placement
# ==================================================================

set_routing_layers -signal met1-met5

set_io_pin_constraint -pin_names {wl_n*} -region right:*
set_io_pin_constraint -pin_names {addr_n* en} -region bottom:*

global_placement -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement
detailed_placement
filler_placement {agate_fill_4 agate_fill_2 agate_fill_1}
global_connect
check_placement -verbose

# ==================================================================
# Routing
# ==================================================================

# The router stops with an error on a pin it cannot reach
set route_start [clock milliseconds]
if {[catch {global_route -verbose} message]} {
    fail "global_route stopped on $message"
}
if {[catch {tee -variable detail_messages [list detailed_route -or_seed $seed \
        -output_drc $::env(OUT_DIR)/$design.drc.rpt]} message]} {
    fail "detailed_route stopped on $message"
}
set route_seconds [expr {([clock milliseconds] - $route_start) / 1000.0}]

write_db  $::env(OUT_DIR)/$design.odb
write_def $::env(OUT_DIR)/$design.def

# Pin access
foreach counter {stdCellPinNoAp macroNoAp} {
    if {![regexp "#$counter *= *(\[0-9\]+)" $detail_messages -> count]} {
        fail "detailed_route printed no $counter count"
    }
    if {$count > 0} {
        fail "detailed_route found no access point on $count pins ($counter)"
    }
}
if {[string first DRT-0225 $detail_messages] >= 0} {
    fail "detailed_route left a pin unvisited (DRT-0225)"
}

# Macro pins off the routing tracks
set off_track [regexp -all {DRT-0419} $detail_messages]

set violations [drt::detailed_route_num_drvs]
if {$violations > 0} {
    fail "detailed_route left $violations violations, listed in $::env(OUT_DIR)/$design.drc.rpt"
}
if {![design_is_routed -verbose]} {
    fail "a net has pins but no wire"
}

# ==================================================================
# Parasitics
# ==================================================================

# Both corners take one OpenRCX extraction with the kit's nominal rules.
# The kit's min and max rules spread the wires, not the devices.
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(OUT_DIR)/$design.spef
foreach {corner leaf_lib macro_lib transition} $corners {
    read_spef -corner $corner $::env(OUT_DIR)/$design.spef
}

tee -variable annotation { report_parasitic_annotation -report_unannotated }
foreach kind {unannotated {partially unannotated}} {
    if {![regexp "Found (\[0-9\]+) $kind drivers" $annotation -> count]} {
        fail "report_parasitic_annotation printed no $kind count"
    }
    if {$count > 0} {
        fail "$count drivers have $kind parasitics"
    }
}

# ==================================================================
# Timing
# ==================================================================

set report $::env(OUT_DIR)/$design.timing.rpt
file delete $report
set_load $wl_load [get_ports wl_n*]

# Worst arrival at any wl_n port, from the given ports through the
# given macro pins
proc worst_path {from through corner} {
    set ends [find_timing_paths -from [get_ports $from] -through [get_pins $through] \
        -to [get_ports wl_n*] -path_delay max -unconstrained -scenes $corner]
    if {[llength $ends] != 1} {
        fail "no single worst path from $from through $through at $corner"
    }
    set end    [lindex $ends 0]
    set points [get_property $end points]
    list [get_property [lindex $points end] arrival] \
        [get_full_name [get_property $end startpoint]] [get_full_name [get_property $end endpoint]]
}

set paths [list \
    en_path    en        $macro/en_n \
    addr_path  addr_n*   $macro/addr*]
set results {}
foreach {corner leaf_lib macro_lib transition} $corners {
    set_input_transition $transition [all_inputs]
    foreach {path from through} $paths {
        report_checks -from [get_ports $from] -through [get_pins $through] -to [get_ports wl_n*] \
            -path_delay max -unconstrained -scenes $corner -fields {slew capacitance input_pin net} \
            -digits 3 >> $report
        lappend results $path $corner {*}[worst_path $from $through $corner]
    }
}

# ==================================================================
# Results
# ==================================================================

set die [$block getDieArea]

puts [format "AGATE route_seconds   %10.1f" $route_seconds]
puts [format "AGATE violations      %10d"   $violations]
puts [format "AGATE off_track_pins  %10d"   $off_track]
puts [format "AGATE die_um          %10s"   [format %.2fx%.2f \
    [expr {double([$die dx]) / $units}] [expr {double([$die dy]) / $units}]]]
foreach {path corner arrival start end} $results {
    puts [format "AGATE %-15s %-14s %12.3f ns  %s -> %s" $path $corner $arrival $start $end]
}
