# ------------------------------------------------------------------
# agate_nand2_1.tcl    layout of the 2-input NAND
# ------------------------------------------------------------------

source cells/agate_template.tcl
agate::begin agate_nand2_1 4

# Gate centres of A and B, on the 0.69 and 1.15 um tracks
set a_gate 0.690
set b_gate 1.150

# ==================================================================
# Pull-down stack
# ==================================================================

# nfet_01v8_lvt 0.52/0.15, Y - A - B - VGND, n1 left without a contact
agate::rect ndiff 0.330 0.235 1.510 0.755
foreach x [list $a_gate $b_gate] {
    agate::gate nmoslvt [expr {$x - 0.075}] 0.150 0.235 0.755 0.105 0.865
}
agate::contact ndc 0.475 0.335 0.515
agate::contact ndc 1.365 0.275 0.515

# ==================================================================
# Pull-ups
# ==================================================================

# pfet_01v8 0.79/0.17 in parallel, VPWR | A | Y | B | VPWR
agate::rect pdiff 0.320 1.355 1.520 2.145
foreach x [list $a_gate $b_gate] {
    agate::gate pmos [expr {$x - 0.085}] 0.170 1.355 2.145 1.195 2.275
}
agate::contact pdc 0.465 1.935 2.105
agate::contact pdc 0.920 1.395 2.045
agate::contact pdc 1.375 1.935 2.105

# ==================================================================
# Inputs
# ==================================================================

# Landings reach outward from the gates, clear of the Y column
agate::rect poly 0.335 0.865 0.775 1.195
agate::contact pc 0.500 0.945 1.115
agate::rect poly 1.065 0.865 1.505 1.195
agate::contact pc 1.340 0.945 1.115

# ==================================================================
# Supplies
# ==================================================================

agate::rect li 1.280 -0.085 1.450 0.595
agate::rect li 0.380  1.855 0.550 2.465
agate::rect li 1.290  1.855 1.460 2.465

# ==================================================================
# Pins
# ==================================================================

# A covers (0.23, 0.85) and (0.23, 1.19), B (1.61, 0.85) and (1.61, 1.19)
agate::pin A li 1 input signal 0.145 0.765 0.665 1.275
agate::pin B li 2 input signal 1.175 0.765 1.695 1.275

# Y runs up the middle between the input contacts, with straps over
# the pull-down drain (0.69, 0.51) and the pull-ups (0.69 and 1.15, 1.53)
agate::pin Y li 3 output signal 0.835 0.425 1.005 2.125
agate::rect li 0.390 0.255 0.560 0.595
agate::rect li 0.390 0.425 1.005 0.595
agate::rect li 0.605 1.455 1.235 1.625
agate::supplies 4

agate::finish
