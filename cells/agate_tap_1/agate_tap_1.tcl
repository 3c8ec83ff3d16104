# ------------------------------------------------------------------
# agate_tap_1.tcl    layout of the well and substrate tap
# ------------------------------------------------------------------

source cells/agate_template.tcl
agate::begin agate_tap_1 1 tap

# ==================================================================
# Ties
# ==================================================================

# substrate tie to VGND
agate::rect psd 0.135 0.315 0.325 0.725
agate::contact psc 0.230 0.435 0.605
agate::rect li 0.145 0.085 0.315 0.685

# N-well tie to VPWR
agate::rect nsd 0.135 1.555 0.325 2.065
agate::contact nsc 0.230 1.775 1.945
agate::rect li 0.145 1.695 0.315 2.295

# ==================================================================
# Pins
# ==================================================================

agate::supplies 1

agate::finish "CORE WELLTAP"
