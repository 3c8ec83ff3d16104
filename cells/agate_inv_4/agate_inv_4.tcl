# ------------------------------------------------------------------
# agate_inv_4.tcl    layout of the x4 inverter
# ------------------------------------------------------------------

source cells/agate_template.tcl
agate::begin agate_inv_4 5

# Four fingers between contact columns VGND/VPWR | Y | V | Y | V
set gates    {0.495 0.925 1.355 1.785}
set supplies {0.280 1.140 2.000}
set outputs  {0.710 1.570}

# ==================================================================
# Devices
# ==================================================================

# nfet_01v8_lvt 4 x 0.42/0.15
agate::rect ndiff 0.135 0.235 2.145 0.655
# pfet_01v8 4 x 0.79/0.15
agate::rect pdiff 0.135 1.355 2.145 2.145
foreach x $gates {
    agate::gate nmoslvt [expr {$x - 0.075}] 0.150 0.235 0.655 0.105 0.895
    agate::gate pmos    [expr {$x - 0.075}] 0.150 1.355 2.145 1.045 2.275
}
foreach x $supplies {
    agate::contact ndc $x 0.275 0.445
    agate::contact pdc $x 1.935 2.105
    agate::rect li [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.525
    agate::rect li [expr {$x - 0.085}]  1.855 [expr {$x + 0.085}] 2.465
}
foreach x $outputs {
    agate::contact ndc $x 0.335 0.615
    agate::contact pdc $x 1.395 2.045
}

# ==================================================================
# Input
# ==================================================================

# One poly bar joins the fingers in the gap
agate::rect poly 0.320 0.895 1.860 1.045
agate::rect poly 0.155 0.895 0.485 1.165
agate::contact pc 0.320 0.945 1.115

# ==================================================================
# Pins
# ==================================================================

agate::pin A li 1 input signal 0.145 0.865 0.405 1.195
agate::pin Y li 2 output signal 0.625 0.255 0.795 2.125
agate::rect li 1.485 0.255 1.655 2.125
agate::rect li 0.625 0.865 1.655 1.035
agate::supplies 3

agate::finish
