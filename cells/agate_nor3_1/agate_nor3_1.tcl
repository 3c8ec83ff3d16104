# ------------------------------------------------------------------
# agate_nor3_1.tcl    layout of the 3-input NOR, folded pull-up
# ------------------------------------------------------------------
#
# The pull-up is two stacks VPWR-A-B-C-Y that share VPWR in the middle
# of one diffusion, so the gate lines read C B A | A B C. Only the right
# three lines carry the pull-downs. The left lines end below the P
# diffusion, where each has its own contact clear of the N diffusion.

source cells/agate_template.tcl
agate::begin agate_nor3_1 8

# Gate lines, left stack then right stack
set c_left  0.600
set b_left  1.080
set a_left  1.500
set a_right 2.015
set b_right 2.445
set c_right 2.995

# Diffusion contact columns
set y_left   0.260
set vpwr_mid 1.760
set vgnd_a   1.800
set y_ab     2.230
set vgnd_bc  2.720
set y_right  3.415

# ==================================================================
# Pull-ups
# ==================================================================

# pfet_01v8 0.79/0.18, two stacks sharing the VPWR contact
agate::rect pdiff 0.135 1.355 3.540 2.145
# B and C gates widen to 0.18 um right at their landings, so no narrow
# neck of poly is left between a landing and its gate
foreach {x start} [list $c_left 1.195 $b_left 1.125 $a_left 1.225 \
                        $a_right 1.225 $b_right 1.125 $c_right 1.195] {
    agate::gate pmos [expr {$x - 0.090}] 0.180 1.355 2.145 $start 2.275
}
foreach x [list $a_right $b_right $c_right] {
    agate::rect poly [expr {$x - 0.075}] 0.655 [expr {$x + 0.075}] 1.225
}
agate::contact pdc $y_left   1.415 2.045
agate::contact pdc $vpwr_mid 1.895 2.065
agate::contact pdc $y_right  1.415 2.045

# ==================================================================
# Pull-downs
# ==================================================================

# nfet_01v8_lvt 0.42/0.15 under the right stack. The VGND column
# between B and C reaches down to 0.135 um, so its contact sits low
# and the Y strap can pass over it.
agate::rect ndiff 1.675 0.235 3.540 0.655
agate::rect ndiff [expr {$vgnd_bc - 0.125}] 0.135 [expr {$vgnd_bc + 0.125}] 0.235
foreach x [list $a_right $b_right $c_right] {
    agate::gate nmoslvt [expr {$x - 0.075}] 0.150 0.235 0.655 0.105 0.655
}
agate::contact ndc $vgnd_a  0.295 0.465
agate::contact ndc $y_ab    0.375 0.595
agate::contact ndc $vgnd_bc 0.195 0.365
agate::contact ndc $y_right 0.375 0.595

# ==================================================================
# Inputs
# ==================================================================

# A: left line down to a contact beside it, bridge to the right line
set a_contact [expr {$a_left - 0.100}]
agate::rect poly [expr {$a_left - 0.075}] 0.255 [expr {$a_left + 0.075}] 1.225
agate::rect poly [expr {$a_contact - 0.165}] 0.255 [expr {$a_left + 0.075}] 0.585
agate::contact pc $a_contact 0.335 0.505
agate::rect poly [expr {$a_left - 0.075}] 1.130 [expr {$a_right + 0.075}] 1.280

# B: contacts on both lines at the lower level
foreach x [list $b_left $b_right] {
    agate::rect poly [expr {$x - 0.075}] 0.795 [expr {$x + 0.075}] 1.225
    agate::rect poly [expr {$x - 0.135}] 0.795 [expr {$x + 0.135}] 1.125
    agate::contact pc $x 0.875 1.045
}

# C: contacts on both lines at the upper level
foreach x [list $c_left $c_right] {
    agate::rect poly [expr {$x - 0.075}] 0.865 [expr {$x + 0.075}] 1.225
    agate::rect poly [expr {$x - 0.135}] 0.865 [expr {$x + 0.135}] 1.195
    agate::contact pc $x 0.945 1.115
}

# ==================================================================
# Supplies
# ==================================================================

agate::rect li [expr {$vpwr_mid - 0.165}] 1.895 [expr {$vpwr_mid + 0.165}] 2.465
agate::rect li [expr {$vgnd_a - 0.085}] -0.085 [expr {$vgnd_a + 0.085}] 0.545
agate::rect li [expr {$vgnd_bc - 0.165}] -0.085 [expr {$vgnd_bc + 0.165}] 0.365

# ==================================================================
# Pins
# ==================================================================

# A lands on the 0.51 um track, B on the 0.85 um track of the same column
agate::pin A li 1 input signal 1.130 0.255 [expr {$a_contact + 0.085}] 0.585

agate::pin B li 2 input signal [expr {$b_left - 0.165}] 0.780 [expr {$b_left + 0.085}] 1.045
agate::rect li [expr {$b_left - 0.165}] 0.875 [expr {$b_right + 0.165}] 1.045

agate::pin C li 3 input signal [expr {$c_left - 0.085}] 0.865 0.720 1.385
agate::rect li [expr {$c_left - 0.085}] 1.215 [expr {$c_right + 0.085}] 1.385
agate::rect li [expr {$c_right - 0.165}] 0.945 [expr {$c_right + 0.165}] 1.385

agate::pin Y li 4 output signal [expr {$y_left - 0.085}] 1.335 [expr {$y_left + 0.085}] 2.125
agate::rect li [expr {$y_left - 0.085}] 1.555 [expr {$y_right + 0.085}] 1.725
agate::rect li [expr {$y_right - 0.085}] 0.535 [expr {$y_right + 0.085}] 2.125
agate::rect li [expr {$y_ab - 0.085}] 0.535 [expr {$y_right + 0.085}] 0.705
agate::rect li [expr {$y_ab - 0.085}] 0.295 [expr {$y_ab + 0.085}] 0.705
agate::rect li [expr {$y_right - 0.085}] 0.295 [expr {$y_right + 0.085}] 0.705

agate::supplies 5

agate::finish
