# ------------------------------------------------------------------
# agate_nor2_1.tcl    layout of the 2-input NOR
# ------------------------------------------------------------------

source cells/agate_template.tcl
agate::begin agate_nor2_1 3

# Gate lines A and B, left edges
set a_gate 0.400
set b_gate 0.830

# Diffusion contact columns, VGND | A | Y | B | VGND
set column_1 0.260
set column_2 0.690
set column_3 1.120

# ==================================================================
# Pull-downs
# ==================================================================

# nfet_01v8_lvt 0.42/0.15
agate::rect ndiff 0.135 0.235 1.245 0.655
foreach x [list $a_gate $b_gate] {
    agate::gate nmoslvt $x 0.150 0.235 0.655 0.105 0.900
}

# The end contacts sit 0.06 um above the diffusion edge, because the
# cell's sides leave them only 0.04 um across
foreach x [list $column_1 $column_3] {
    agate::contact ndc $x 0.295 0.465
    agate::rect li [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.545
}
agate::contact ndc $column_2 0.425 0.595

# ==================================================================
# Pull-up stack
# ==================================================================

# pfet_01v8 0.79/0.15 in series, VPWR - A - B - Y
agate::rect pdiff 0.135 1.355 1.245 2.145
foreach x [list $a_gate $b_gate] {
    agate::gate pmos $x 0.150 1.355 2.145 0.900 2.275
}
agate::contact pdc $column_1 1.915 2.085
agate::rect li [expr {$column_1 - 0.085}] 1.835 [expr {$column_1 + 0.085}] 2.465
agate::contact pdc $column_3 1.535 1.705

# ==================================================================
# Inputs
# ==================================================================

# Both landings reach outward from their gate lines, so the Y column
# passes between the two contacts
agate::rect poly 0.185 0.895 [expr {$a_gate + 0.150}] 1.165
agate::contact pc 0.350 0.945 1.115
agate::rect poly $b_gate 0.895 1.195 1.165
agate::contact pc 1.030 0.945 1.115

# ==================================================================
# Pins
# ==================================================================

agate::pin A li 1 input signal 0.145 0.765 0.435 1.275
agate::pin B li 2 input signal 0.945 0.765 1.235 1.275

# Y rises from the pull-down drain through the contact row and turns
# right above it to the stack's end
agate::pin Y li 3 output signal 0.605 0.345 0.775 1.615
agate::rect li 0.605 1.445 1.205 1.615
agate::rect li 1.035 1.445 1.205 1.785

agate::supplies 4

agate::finish
