# ------------------------------------------------------------------
# agate_fill_1.tcl    layout of the 1-site filler
# ------------------------------------------------------------------

source cells/agate_template.tcl
agate::begin agate_fill_1 1

agate::supplies 1

agate::finish "CORE SPACER"
