# ------------------------------------------------------------------
# agate_nand3_1.tcl    layout of the 3-input NAND
# ------------------------------------------------------------------

source cells/agate_template.tcl
agate::begin agate_nand3_1 5

# Gate centres of A, B and C
set gates {0.640 1.120 1.600}

# ==================================================================
# Pull-down stack
# ==================================================================

# nfet_01v8_lvt 0.52/0.15, Y - A - B - C - VGND
agate::rect ndiff 0.135 0.235 1.960 0.755
foreach x $gates {
    agate::gate nmoslvt [expr {$x - 0.075}] 0.150 0.235 0.755 0.105 0.865
}
agate::contact ndc 0.280 0.335 0.715
agate::contact ndc 1.815 0.275 0.445

# ==================================================================
# Pull-ups
# ==================================================================

# pfet_01v8 0.79/0.18 in parallel, Y | A | VPWR | B | Y | C | VPWR
agate::rect pdiff 0.135 1.355 1.985 2.145
foreach x $gates {
    agate::gate pmos [expr {$x - 0.090}] 0.180 1.355 2.145 1.195 2.275
}
agate::contact pdc 0.280 1.395 1.565
agate::contact pdc 0.880 1.935 2.105
agate::contact pdc 1.360 1.395 1.565
agate::contact pdc 1.840 1.935 2.105

# ==================================================================
# Inputs
# ==================================================================

# Landings sit between the diffusions, clear of the PSDM strip
foreach x $gates {
    agate::rect poly [expr {$x - 0.135}] 0.865 [expr {$x + 0.135}] 1.195
    agate::contact pc $x 0.945 1.115
}

# ==================================================================
# Supplies
# ==================================================================

agate::rect li 1.730 -0.085 1.900 0.525
agate::rect li 0.795  1.855 0.965 2.465
agate::rect li 1.755  1.855 1.925 2.465

# ==================================================================
# Pins
# ==================================================================

# Each input covers a crossing of its column with the 0.85 um track
agate::pin A li 1 input signal 0.555 0.765 0.725 1.195
agate::pin B li 2 input signal 1.035 0.765 1.205 1.195
agate::pin C li 3 input signal 1.515 0.765 1.685 1.195
agate::pin Y li 4 output signal 0.195 0.255 0.365 1.645
agate::rect li 0.195 1.395 1.525 1.565
agate::supplies 5

agate::finish
