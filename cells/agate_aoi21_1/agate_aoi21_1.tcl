# ------------------------------------------------------------------
# agate_aoi21_1.tcl    layout of the 2-1 AND-OR-invert
# ------------------------------------------------------------------
#
# The pull-down output sits between the B1 and A1 gates, but the
# pull-up output is at the left end of the P diffusion, with the
# p1 strap and the input contact row in between. li1 has no free
# track for the join in four sites, so it is made by a met1 strap
# that is part of the Y pin.

source cells/agate_template.tcl
agate::begin agate_aoi21_1 4

# Gate lines B1, A1, A2 from left to right
set b1_gate 0.400
set a1_gate 0.830
set a2_gate 1.270

# ==================================================================
# Pull-downs
# ==================================================================

# VGND | B1 | Y | A1 | n1 | A2 | VGND, all 0.52 um. The diffusion has
# no step, because one beside the Y contact would lie within 0.25 um of
# the A1 gate (poly.7) or 0.075 um of the B1 poly (poly.4).
agate::rect ndiff 0.135 0.235 1.705 0.755
agate::gate nmoslvt $b1_gate 0.150 0.235 0.755 0.105 0.870
agate::gate nmoslvt $a1_gate 0.150 0.235 0.755 0.105 0.870
agate::gate nmoslvt $a2_gate 0.150 0.235 0.755 0.105 0.870

# The left contact keeps 0.06 um of diffusion below it, because the
# cell's side leaves it only 0.04 um to the left
agate::contact ndc 0.260 0.295 0.465
agate::contact ndc 0.690 0.425 0.595
agate::contact ndc 1.560 0.275 0.445

agate::rect li 0.175 -0.085 0.345 0.545
agate::rect li 1.475 -0.085 1.645 0.525

# ==================================================================
# Pull-ups
# ==================================================================

# Y | B1 | p1 | A1 | VPWR | A2 | p1, with A1 and A2 at L = 0.16
agate::rect pdiff 0.135 1.355 1.705 2.145
agate::gate pmos $b1_gate 0.150 1.355 2.145 1.200 2.275
agate::gate pmos $a1_gate 0.160 1.355 2.145 1.200 2.275
agate::gate pmos $a2_gate 0.160 1.355 2.145 1.200 2.275

agate::contact pdc 0.260 1.450 2.045
agate::contact pdc 0.690 1.415 1.585
agate::contact pdc 1.130 1.935 2.105
agate::contact pdc 1.570 1.415 1.585

# p1 strap along the lower edge, below the VPWR contact
agate::rect li 0.525 1.415 1.735 1.585
agate::rect li 1.045 1.855 1.215 2.465

# ==================================================================
# Inputs
# ==================================================================

# One contact row. A1's landing is centred on its line, B1's and
# A2's reach outward to keep 0.21 um from it.
agate::rect poly 0.130 0.870 0.550 1.200
agate::contact pc 0.265 0.950 1.120
agate::rect poly 0.775 0.870 1.045 1.200
agate::contact pc 0.910 0.950 1.120
agate::rect poly 1.270 0.870 1.660 1.200
agate::contact pc 1.525 0.950 1.120

# ==================================================================
# Output strap
# ==================================================================

agate::rect li     0.605 0.345 0.775 0.675
agate::rect mcon   0.605 0.425 0.775 0.595
agate::rect mcon   0.175 1.445 0.345 1.615
agate::rect metal1 0.545 0.395 0.835 0.625
agate::rect metal1 0.620 0.395 0.760 1.675
agate::rect metal1 0.145 1.385 0.760 1.675

# ==================================================================
# Pins
# ==================================================================

# Each input covers a crossing with the 0.85 um track, A1 at
# (1.15, 0.85), A2 at (1.61, 0.85) and B1 at (0.23, 0.85)
agate::pin A1 li 1 input signal 0.825 0.870 1.235 1.200
agate::rect li 1.065 0.765 1.235 1.200

agate::pin A2 li 2 input signal 1.440 0.765 1.695 1.200

agate::pin B1 li 3 input signal 0.145 0.765 0.350 1.200

# Y covers (0.23, 1.53) and (0.23, 1.87) in li1, and the met1 strap
# runs along the 0.69 um column and the 1.53 um track
agate::pin Y li 4 output signal 0.145 1.370 0.345 2.125

agate::supplies 5

agate::finish
