# ------------------------------------------------------------------
# agate_nor3_1.tcl    layout of the 3-input NOR, one pull-up stack
# ------------------------------------------------------------------
#
# The two Y pull-down drains sit on either side of a VGND source, and
# the input contact row leaves no li1 track to join them, so they are
# joined by a met1 strap on the 0.51 um track.

source cells/agate_template.tcl
agate::begin agate_nor3_1 4

# Gate lines C, B, A from left to right, at the pull-down contact pitch
set c_gate 0.505
set b_gate 0.935
set a_gate 1.365

# Diffusion contact columns, VGND | C | Y | B | VGND | A | Y
set column_1 0.265
set column_2 0.720
set column_3 1.150
set column_4 1.580

# ==================================================================
# Pull-downs
# ==================================================================

# nfet_01v8_lvt 0.42/0.15
agate::rect ndiff 0.140 0.235 1.705 0.655
foreach x [list $c_gate $b_gate $a_gate] {
    agate::gate nmoslvt [expr {$x - 0.075}] 0.150 0.235 0.655 0.105 0.870
}

# The end contact keeps 0.06 um of diffusion below it, because the
# cell's side leaves it only 0.04 um to the left
agate::contact ndc $column_1 0.295 0.465
agate::contact ndc $column_3 0.275 0.445
foreach x [list $column_1 $column_3] {
    agate::rect li [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.545
}
foreach x [list $column_2 $column_4] {
    agate::contact ndc $x 0.425 0.595
    agate::rect li   [expr {$x - 0.085}] 0.345 [expr {$x + 0.085}] 0.675
    agate::rect mcon [expr {$x - 0.085}] 0.425 [expr {$x + 0.085}] 0.595
}
agate::rect metal1 [expr {$column_2 - 0.145}] 0.395 [expr {$column_4 + 0.145}] 0.625

# ==================================================================
# Pull-up stack
# ==================================================================

# pfet_01v8 0.79/0.15 in series, VPWR - A - B - C - Y
agate::rect pdiff 0.140 1.355 1.705 2.145
foreach x [list $c_gate $b_gate $a_gate] {
    agate::gate pmos [expr {$x - 0.075}] 0.150 1.355 2.145 1.200 2.275
}
agate::contact pdc $column_1 1.525 1.695
agate::contact pdc $column_4 1.915 2.085
agate::rect li [expr {$column_4 - 0.085}] 1.835 [expr {$column_4 + 0.085}] 2.465

# ==================================================================
# Inputs
# ==================================================================

# One row of poly contacts. B's landing is centred on its line; C's
# and A's are pushed outward to keep 0.21 um from it.
agate::rect poly 0.130 0.870 [expr {$c_gate + 0.075}] 1.200
agate::contact pc 0.265 0.950 1.120
agate::rect poly [expr {$b_gate - 0.125}] 0.870 [expr {$b_gate + 0.145}] 1.200
agate::contact pc [expr {$b_gate + 0.010}] 0.950 1.120
agate::rect poly [expr {$a_gate - 0.075}] 0.870 1.560 1.200
agate::contact pc 1.425 0.950 1.120

# ==================================================================
# Pins
# ==================================================================

# C covers (0.23, 0.85) and (0.23, 1.19), B (1.15, 1.53), A (1.61, 1.19)
agate::pin A li 1 input signal 1.260 0.950 1.695 1.275

agate::pin B li 2 input signal 1.065 1.445 1.235 1.615
agate::rect li 0.860 0.870 1.030 1.615
agate::rect li 0.860 1.445 1.235 1.615

agate::pin C li 3 input signal 0.145 0.765 0.350 1.275

# Y rises between the C and B contacts to the stack's end and covers
# the crossing (0.23, 1.53)
agate::pin Y li 4 output signal 0.145 1.445 0.375 1.775
agate::rect li 0.145 1.445 0.690 1.615
agate::rect li 0.520 0.345 0.690 1.615

agate::supplies 5

agate::finish
