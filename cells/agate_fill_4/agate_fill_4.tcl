# ------------------------------------------------------------------
# agate_fill_4.tcl    layout of the 4-site filler
# ------------------------------------------------------------------

source cells/agate_template.tcl
agate::begin agate_fill_4 4

agate::supplies 1

agate::finish "CORE SPACER"
