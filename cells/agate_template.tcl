# ------------------------------------------------------------------
# agate_template.tcl    2.38 um cell template for Magic
# ------------------------------------------------------------------
#
# Coordinates are in um from the cell's lower left corner. Magic's
# internal unit under the kit's magicrc is 5 nm, which is the unit of
# the FIXED_BBOX and MASKHINTS_* properties.

namespace eval agate {
    variable height   2.38
    variable site     0.46
    variable width    0
    variable cell     ""
    variable kind     logic
}

# ==================================================================
# Geometry helpers
# ==================================================================

proc agate::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc agate::units {args} {
    set out {}
    foreach value $args {
        lappend out [expr {int(round($value * 200.0))}]
    }
    return $out
}

# Contact cut column of a given type, centred on x
proc agate::contact {type x y1 y2} {
    agate::rect $type [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Vertical gate: channel of $device over the diffusion, poly beyond it
proc agate::gate {device x length diff_bottom diff_top {poly_bottom ""} {poly_top ""}} {
    set x2 [expr {$x + $length}]
    if {$poly_bottom eq ""} { set poly_bottom [expr {$diff_bottom - 0.13}] }
    if {$poly_top eq ""}    { set poly_top    [expr {$diff_top + 0.13}] }
    agate::rect poly $x $poly_bottom $x2 $diff_bottom
    agate::rect poly $x $diff_top $x2 $poly_top
    agate::rect $device $x $diff_bottom $x2 $diff_top
}

# Poly contact on a landing that overhangs it 0.08 um left and right
proc agate::polycontact {x y} {
    agate::rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    agate::rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# ==================================================================
# Cell frame
# ==================================================================

# Rails, wells, implant strips and the standard-cell marker
proc agate::begin {name sites {kind logic}} {
    variable height
    variable site
    variable width
    variable cell
    set agate::kind $kind
    set cell  $name
    set width [expr {$sites * $site}]

    drc off
    snap internal
    load $cell -silent
    select top cell
    box 0 0 0 0

    # met1 and li1 rails
    agate::rect metal1 0 -0.240 $width 0.240
    agate::rect metal1 0  2.140 $width 2.620
    agate::rect li     0 -0.085 $width 0.085
    agate::rect li     0  2.295 $width 2.465
    for {set k 0} {$k < $sites} {incr k} {
        set x [expr {0.23 + $k * $site}]
        agate::rect mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        agate::rect mcon [expr {$x - 0.085}]  2.295 [expr {$x + 0.085}] 2.465
    }

    # wells
    agate::rect nwell -0.19 1.175 [expr {$width + 0.19}] 2.570
    if {$kind ne "tap"} {
        agate::rect pwell 0 0 $width 1.000
    }

    agate::hints $sites $kind
    property FIXED_BBOX "0 0 [agate::units $width] [agate::units $height]"
}

# Mask hints of the edit cell. Magic keeps them in memory but saves them
# empty in the .mag, so a cell loaded from its .mag gets them again here.
proc agate::hints {sites kind} {
    variable height
    variable site
    set w [agate::units [expr {$sites * $site}]]

    # Implant strips run 0.19 um past the rails, where the flipped row
    # beside shares them. The tap keeps the rail bands of its
    # neighbours and swaps the implant only around its own ties.
    if {$kind eq "tap"} {
        property MASKHINTS_NSDM "0 [agate::units -0.190] $w [agate::units 0.190] 0 [agate::units 1.430] $w [agate::units 2.190]"
        property MASKHINTS_PSDM "0 [agate::units 0.190] $w [agate::units 0.850] 0 [agate::units 2.190] $w [agate::units 2.570]"
    } else {
        property MASKHINTS_NSDM "0 [agate::units -0.190] $w [agate::units 1.045]"
        property MASKHINTS_PSDM "0 [agate::units 1.230] $w [agate::units 2.570]"
    }
    property MASKHINTS_LVTN    "0 [agate::units -0.190] $w [agate::units 0.935]"

    # A full-width NPC strip over the input contact row merges with the
    # neighbours' strips, so no NPC gap under 0.27 um (npc.2) is left
    # where contacts near a cell side meet the next cell
    if {$kind ne "tap"} {
        property MASKHINTS_NPC "0 [agate::units 0.845] $w [agate::units 1.220]"
    }
    property MASKHINTS_STDCELL "0 0 $w [agate::units $height]"
}

# ==================================================================
# Ports
# ==================================================================

proc agate::pin {name layer index class use x1 y1 x2 y2} {
    agate::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    magic::port make $index
    magic::port $name class $class
    magic::port $name use $use
}

# Supply ports after the signal ports, in the kit's order
proc agate::supplies {first} {
    variable width
    variable kind
    set index $first
    agate::pin VGND metal1 $index inout ground 0 -0.240 $width 0.240
    incr index
    if {$kind ne "tap"} {
        agate::pin VNB pwell $index inout ground 0 0 $width 1.000
        incr index
        agate::pin VPB nwell $index inout power 0 1.175 $width 2.570
        incr index
    }
    agate::pin VPWR metal1 $index inout power 0 2.140 $width 2.620
}

# ==================================================================
# Output
# ==================================================================

# Count and print Magic's DRC errors, apart from the rules named by
# the pattern skip, as AGATE DRC lines that make reads
proc agate::report_drc {{skip ""}} {
    set count 0
    foreach {why boxes} [drc listall why] {
        if {$skip ne "" && [regexp "\\(($skip)\\)" $why]} { continue }
        incr count [llength $boxes]
        set places {}
        foreach b [lrange $boxes 0 3] {
            set um {}
            foreach v $b { lappend um [format %.3f [expr {$v / 200.0}]] }
            lappend places "($um)"
        }
        puts "AGATE DRC ERROR $why [llength $boxes] [join $places { }]"
    }
    puts "AGATE DRC $count"
}

# DRC in Magic's full style, then .mag, GDS and LEF under build/
proc agate::finish {{lefclass CORE}} {
    variable cell
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup

    # Well-tap and latch-up rules need taps beside the cell, so they
    # are left to the sign-off run, which places every cell between taps
    agate::report_drc {nwell\.4|LU\.2|LU\.3}

    property LEFclass    $lefclass
    property LEFsite     agate_site
    property LEFsymmetry "X Y"
    gds write build/gds/$cell.gds
    lef write build/lef/$cell.lef
    save build/mag/$cell

    agate::name_generator build/lef/$cell.lef cells/$cell/$cell.tcl
    quit -noprompt
}

# Magic's LEF gets a first line naming its generator
proc agate::name_generator {path source} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle "# [file tail $path] generated by Magic lef write from $source\n$text"
    close $handle
}

# ==================================================================
# Blocks of placed cells
# ==================================================================

# Load a leaf from its .mag and give it back its mask hints
proc agate::leaf {cell sites kind} {
    load $cell -silent
    agate::hints $sites $kind
}

# Place a cell with its boundary's lower left corner at (x, y)
proc agate::place {cell name x y orientation} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$orientation eq "0"} {
        getcell $cell
    } else {
        getcell $cell $orientation
    }
    identify $name
}

# DRC of the whole block in Magic's full style, latch-up rules
# included, then .mag, GDS and LEF under build/
proc agate::finish_block {width height} {
    set cell [cellname list self]
    select top cell
    property FIXED_BBOX "0 0 [agate::units $width] [agate::units $height]"
    drc style drc(full)
    drc on
    drc check
    drc catchup

    agate::report_drc

    property LEFclass BLOCK
    gds write build/gds/$cell.gds
    lef write build/lef/$cell.lef -hide
    save build/mag/$cell

    agate::name_generator build/lef/$cell.lef layout/$cell.tcl
    quit -noprompt
}
