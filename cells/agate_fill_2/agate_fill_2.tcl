# ------------------------------------------------------------------
# agate_fill_2.tcl    layout of the 2-site filler
# ------------------------------------------------------------------

source cells/agate_template.tcl
agate::begin agate_fill_2 2

agate::supplies 1

agate::finish "CORE SPACER"
