# ------------------------------------------------------------------
# agate_oai21_1.tcl    layout of the 2-1 OR-AND-invert
# ------------------------------------------------------------------
#
# n1 and Y are joined in met1. An li1 strap for n1 has to pass over
# the VGND contact, which puts the A1 and A2 poly contacts 5 nm above
# the 1.120 um limit, and an li1 column for Y beside B1's contact
# would end 0.03 um from the cell's side.

source cells/agate_template.tcl
agate::begin agate_oai21_1 4

# ==================================================================
# Pull-downs
# ==================================================================

# nfet_01v8_lvt 0.52/0.15, n1 | A1 | VGND | A2 | n1 | B1 | Y
agate::rect ndiff 0.135 0.235 1.705 0.755
foreach x {0.400 0.830 1.260} {
    agate::gate nmoslvt $x 0.150 0.235 0.755 0.105 0.865
}
agate::contact ndc 0.260 0.335 0.595
agate::contact ndc 0.690 0.275 0.445
agate::contact ndc 1.120 0.335 0.595
agate::contact ndc 1.580 0.335 0.595

agate::rect li 0.605 -0.085 0.775 0.525
agate::rect li 0.175  0.255 0.345 0.675
agate::rect li 1.035  0.255 1.205 0.675

# ==================================================================
# Pull-ups
# ==================================================================

# pfet_01v8 0.79, VPWR | A1 | p1 | A2 | Y | B1 | VPWR, with the
# A1 and A2 stack at L = 0.16 and B1 at L = 0.17
agate::rect pdiff 0.135 1.355 1.705 2.145
agate::gate pmos 0.400 0.160 1.355 2.145 1.195 2.275
agate::gate pmos 0.830 0.160 1.355 2.145 1.195 2.275
agate::gate pmos 1.270 0.170 1.355 2.145 1.195 2.275

# End contacts keep 0.06 um of diffusion above them, because the
# cell's sides leave them less than that
agate::contact pdc 0.260 1.915 2.085
agate::contact pdc 1.130 1.935 2.105
agate::contact pdc 1.580 1.915 2.085

agate::rect li 0.175 1.835 0.345 2.465
agate::rect li 1.495 1.835 1.665 2.465
agate::rect li 0.635 1.800 1.295 2.105

# ==================================================================
# Inputs
# ==================================================================

# One contact row. A2's landing is centred on its line, A1's and
# B1's reach outward to keep 0.21 um from it.
agate::rect poly 0.130 0.865 0.560 1.195
agate::contact pc 0.265 0.945 1.115
agate::rect poly 0.770 0.865 1.040 1.195
agate::contact pc 0.905 0.945 1.115
agate::rect poly 1.250 0.865 1.520 1.195
agate::contact pc 1.385 0.945 1.115

# ==================================================================
# Straps
# ==================================================================

# n1 on the 0.51 um track
agate::rect mcon   0.175 0.425 0.345 0.595
agate::rect mcon   1.035 0.425 1.205 0.595
agate::rect metal1 0.115 0.395 1.265 0.625

# Y over the top and down the right edge. The upper via stays left of
# 0.865 um and the top run is 0.14 um wide, so that a router's via on
# B1 at (1.15, 1.53) keeps 0.14 um from both.
agate::rect mcon   0.635 1.800 0.805 1.970
agate::rect mcon   1.525 0.485 1.695 0.655
agate::rect metal1 0.575 1.770 0.865 2.000
agate::rect metal1 0.575 1.860 1.725 2.000
agate::rect metal1 1.495 0.425 1.725 2.000

# ==================================================================
# Pins
# ==================================================================

# A1 covers (0.23, 1.19), A2 (0.69, 1.19), and B1 reaches over its
# pull-up to (1.15, 1.53)
agate::pin A1 li 1 input signal 0.145 0.865 0.350 1.275

agate::pin A2 li 2 input signal 0.605 0.865 0.990 1.275

agate::pin B1 li 3 input signal 1.065 1.445 1.235 1.615
agate::rect li 1.065 1.445 1.470 1.615
agate::rect li 1.300 0.865 1.470 1.615

agate::pin Y li 4 output signal 1.495 0.255 1.695 0.675

agate::supplies 5

agate::finish
