# ------------------------------------------------------------------
# block_timing.tcl    times decoder arcs of the routed agate_block
# ------------------------------------------------------------------

set design       agate_block
set threads      2
set address_bits 6

# Corners, their Liberty variables and port transitions in ns
set corners {
    tt_025C_0v50  LEAF_LIB_TT    90
    ss_n40C_0v50  LEAF_LIB_SS  9000
}

# The decode bench's load on each wl_n, in pF
set wl_load      0.020

# Arcs from an input port to a wordline. The other inputs hold the
# wordline's row address, with en_n low.
set arcs {
    en_n     wl_n[33]
    addr[0]  wl_n[33]
    addr[5]  wl_n[33]
    en_n     wl_n[63]
    addr[0]  wl_n[0]
}

proc fail {message} {
    puts stderr "block_timing.tcl: $message"
    exit 1
}

# Paths from make
set required {BLOCK_DB RCX_RULES OUT_DIR}
foreach {corner leaf_lib transition} $corners {
    lappend required $leaf_lib
}
foreach name $required {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name [lsearch -all -inline -not $required OUT_DIR] {
    if {![file readable $::env($name)]} {
        fail "$name names no readable file: $::env($name)"
    }
}

set_thread_count $threads

# ==================================================================
# Design
# ==================================================================

# A Liberty file that draws any warning is not fit to time with
define_corners {*}[lmap {corner leaf_lib transition} $corners {set corner}]
foreach {corner leaf_lib transition} $corners {
    tee -variable messages [list read_liberty -corner $corner $::env($leaf_lib)]
    if {[string first {[WARNING } $messages] >= 0} {
        fail "reading $::env($leaf_lib) drew warnings"
    }
}

read_db $::env(BLOCK_DB)
set block [ord::get_db_block]
if {$block eq "NULL" || [$block getName] ne $design} {
    fail "$::env(BLOCK_DB) holds no block $design"
}
if {![design_is_routed -verbose]} {
    fail "$::env(BLOCK_DB) has a net with pins but no wire"
}

set_load $wl_load [get_ports wl_n*]

# ==================================================================
# Arc timing
# ==================================================================

set report $::env(OUT_DIR)/$design.timing.rpt
file delete $report

# Ties every input but the arc's own to the row address, and returns
# the ports it tied
proc hold_sides {from row} {
    set levels {}
    for {set bit 0} {$bit < $::address_bits} {incr bit} {
        lappend levels "addr\[$bit\]" [expr {($row >> $bit) & 1}]
    }
    lappend levels en_n 0

    set held {}
    foreach {port level} $levels {
        if {$port ne $from} {
            set_case_analysis $level [get_ports $port]
            lappend held $port
        }
    }
    return $held
}

# Slew, incremental delay, time and edge on a port's line of a path report
proc port_line {text port direction} {
    set name [string map {[ {\[} ] {\]}} $port]
    if {![regexp -line "^(\[ 0-9.\]+) (\[v^\]) $name \\($direction\\)\$" $text -> numbers edge]
            || [llength $numbers] < 3} {
        fail "a path report has no line for $port"
    }
    list {*}[lrange $numbers end-2 end] $edge
}

# Input edge, delay and transition at the wordline port, read from the
# path report, and the number of distinct paths to the port on that edge
proc time_edge {from to edge corner title} {
    set paths [find_timing_paths -from [get_ports $from] -${edge}_to [get_ports $to] \
        -path_delay max -unconstrained -scenes $corner \
        -group_path_count 16 -endpoint_path_count 16 -unique_paths_to_endpoint]
    if {[llength $paths] == 0} {
        fail "no $edge path from $from to $to at $corner"
    }

    tee -quiet -variable text [list report_checks -from [get_ports $from] -${edge}_to [get_ports $to] \
        -path_delay max -unconstrained -scenes $corner -fields {slew capacitance input_pin net} \
        -digits 3]
    set channel [open $::report a]
    puts $channel "$title\n$text"
    close $channel

    lassign [port_line $text $to out] slew step arrival end_edge
    lassign [port_line $text $from in] start_slew start_step start start_edge
    if {$end_edge ne [dict get {rise ^ fall v} $edge]} {
        fail "the $edge report from $from to $to at $corner ends on $end_edge"
    }
    list $start_edge [expr {$arrival - $start}] $slew [llength $paths]
}

# STA gives each gate output the worst slew over all its input arcs, with
# or without case analysis. Disabling the side inputs' arcs of every gate
# on the path leaves each output the slew of the path's own input, as in
# a bench whose side inputs sit still. Returns what it disabled.
proc disable_side_arcs {from to corner} {
    set paths [find_timing_paths -from [get_ports $from] -to [get_ports $to] \
        -path_delay max -unconstrained -scenes $corner \
        -group_path_count 16 -endpoint_path_count 16 -unique_paths_to_endpoint]
    if {[llength $paths] != 1} {
        fail "$from to $to has [llength $paths] paths at $corner, not one"
    }

    set disabled {}
    set points [get_property [lindex $paths 0] points]
    foreach point [lrange $points 0 end-1] next [lrange $points 1 end] {
        set pin [$point pin]
        if {[get_property $pin is_port] || [get_property $pin direction] ne "input"} {
            continue
        }
        set instance [get_cells -of_objects $pin]
        set own      [get_property $pin lib_pin_name]
        set output   [get_property [$next pin] lib_pin_name]
        foreach side [get_pins -of_objects $instance -filter "direction == input"] {
            set side_name [get_property $side lib_pin_name]
            if {$side_name ne $own} {
                set_disable_timing -from $side_name -to $output $instance
                lappend disabled $instance $side_name $output
            }
        }
    }
    return $disabled
}

# Each arc is timed as STA times it, then again with the side arcs of its
# gates disabled
proc time_arcs {wires} {
    set rows {}
    foreach {corner leaf_lib transition} $::corners {
        set_input_transition $transition [all_inputs]
        foreach {from to} $::arcs {
            if {![regexp {\[([0-9]+)\]$} $to -> row]} {
                fail "$to names no row"
            }

            set held [hold_sides $from $row]
            set graph_times [lmap edge {fall rise} {
                time_edge $from $to $edge $corner "== $wires, side arcs on"
            }]
            set disabled [disable_side_arcs $from $to $corner]
            set own_times [lmap edge {fall rise} {
                time_edge $from $to $edge $corner "== $wires, side arcs off"
            }]
            foreach {instance side_name output} $disabled {
                unset_disable_timing -from $side_name -to $output $instance
            }
            unset_case_analysis [get_ports $held]

            foreach edge {fall rise} graph_time $graph_times own_time $own_times {
                lappend rows [list $from $to $edge $corner $wires {*}$graph_time {*}[lrange $own_time 1 2]]
            }
        }
    }
    return $rows
}

# ==================================================================
# Leaf pins only
# ==================================================================

# Every driver must be unannotated, so that these delays hold no wire
tee -variable annotation {report_parasitic_annotation}
set drivers [expr {[llength [get_pins -hierarchical * -filter "direction == output"]]
    + [llength [all_inputs]]}]
if {![regexp {Found ([0-9]+) unannotated drivers} $annotation -> count] || $count != $drivers} {
    fail "the pass without wires found parasitics on some of the $drivers drivers"
}

set results [time_arcs none]

# ==================================================================
# Parasitics
# ==================================================================

# Both corners take one OpenRCX extraction with the kit's nominal rules,
# as the decoder top does
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(OUT_DIR)/$design.spef
foreach {corner leaf_lib transition} $corners {
    read_spef -corner $corner $::env(OUT_DIR)/$design.spef
}

tee -variable annotation {report_parasitic_annotation -report_unannotated}
foreach kind {unannotated {partially unannotated}} {
    if {![regexp "Found (\[0-9\]+) $kind drivers" $annotation -> count]} {
        fail "report_parasitic_annotation printed no $kind count"
    }
    if {$count > 0} {
        fail "$count drivers have $kind parasitics"
    }
}

lappend results {*}[time_arcs spef]

# ==================================================================
# Results
# ==================================================================

foreach row $results {
    lassign $row from to edge corner wires start_edge delay slew paths own_delay own_slew
    puts [format "AGATE %-7s %s  %-8s %s  %-12s  %-4s  delay %10.3f  transition %9.3f  side_arcs_off %10.3f %9.3f ns  paths %d" \
        $from $start_edge $to [dict get {rise ^ fall v} $edge] $corner $wires \
        $delay $slew $own_delay $own_slew $paths]
}
