* leaf_leakage.sp    INV, NAND3 and NOR3 supply current per input state
* run: make extract && signoff sim signoff/library.toml leaf_leakage --corner tt_025C_0v50
*      (add --at temp=125 for the hot figures)

* Each instance draws VPWR and VPB through its own 0 V source, and its
* inputs sit on vdd or vss, so gate current into the inputs is not
* counted. Figures are in pA.

Vdd vdd 0 {vdd}
Vss vss 0 0

* ==================================================================
* One instance per input state, named by its inputs (A first)
* ==================================================================

Vinv_0 vdd pinv_0 0
Xinv_0 vss yinv_0 vss vss pinv_0 pinv_0 agate_inv_1
Vinv_1 vdd pinv_1 0
Xinv_1 vdd yinv_1 vss vss pinv_1 pinv_1 agate_inv_1

Vnand3_000 vdd pnand3_000 0
Xnand3_000 vss vss vss ynand3_000 vss vss pnand3_000 pnand3_000 agate_nand3_1
Vnand3_001 vdd pnand3_001 0
Xnand3_001 vss vss vdd ynand3_001 vss vss pnand3_001 pnand3_001 agate_nand3_1
Vnand3_010 vdd pnand3_010 0
Xnand3_010 vss vdd vss ynand3_010 vss vss pnand3_010 pnand3_010 agate_nand3_1
Vnand3_011 vdd pnand3_011 0
Xnand3_011 vss vdd vdd ynand3_011 vss vss pnand3_011 pnand3_011 agate_nand3_1
Vnand3_100 vdd pnand3_100 0
Xnand3_100 vdd vss vss ynand3_100 vss vss pnand3_100 pnand3_100 agate_nand3_1
Vnand3_101 vdd pnand3_101 0
Xnand3_101 vdd vss vdd ynand3_101 vss vss pnand3_101 pnand3_101 agate_nand3_1
Vnand3_110 vdd pnand3_110 0
Xnand3_110 vdd vdd vss ynand3_110 vss vss pnand3_110 pnand3_110 agate_nand3_1
Vnand3_111 vdd pnand3_111 0
Xnand3_111 vdd vdd vdd ynand3_111 vss vss pnand3_111 pnand3_111 agate_nand3_1

Vnor3_000 vdd pnor3_000 0
Xnor3_000 vss vss vss ynor3_000 vss vss pnor3_000 pnor3_000 agate_nor3_1
Vnor3_001 vdd pnor3_001 0
Xnor3_001 vss vss vdd ynor3_001 vss vss pnor3_001 pnor3_001 agate_nor3_1
Vnor3_010 vdd pnor3_010 0
Xnor3_010 vss vdd vss ynor3_010 vss vss pnor3_010 pnor3_010 agate_nor3_1
Vnor3_011 vdd pnor3_011 0
Xnor3_011 vss vdd vdd ynor3_011 vss vss pnor3_011 pnor3_011 agate_nor3_1
Vnor3_100 vdd pnor3_100 0
Xnor3_100 vdd vss vss ynor3_100 vss vss pnor3_100 pnor3_100 agate_nor3_1
Vnor3_101 vdd pnor3_101 0
Xnor3_101 vdd vss vdd ynor3_101 vss vss pnor3_101 pnor3_101 agate_nor3_1
Vnor3_110 vdd pnor3_110 0
Xnor3_110 vdd vdd vss ynor3_110 vss vss pnor3_110 pnor3_110 agate_nor3_1
Vnor3_111 vdd pnor3_111 0
Xnor3_111 vdd vdd vdd ynor3_111 vss vss pnor3_111 pnor3_111 agate_nor3_1

* ==================================================================
* Supply current of each state
* ==================================================================

.control
set num_threads=1
op
let inv_0_pa     = i(vinv_0) * 1e12
let inv_1_pa     = i(vinv_1) * 1e12
let nand3_000_pa = i(vnand3_000) * 1e12
let nand3_001_pa = i(vnand3_001) * 1e12
let nand3_010_pa = i(vnand3_010) * 1e12
let nand3_011_pa = i(vnand3_011) * 1e12
let nand3_100_pa = i(vnand3_100) * 1e12
let nand3_101_pa = i(vnand3_101) * 1e12
let nand3_110_pa = i(vnand3_110) * 1e12
let nand3_111_pa = i(vnand3_111) * 1e12
let nor3_000_pa  = i(vnor3_000) * 1e12
let nor3_001_pa  = i(vnor3_001) * 1e12
let nor3_010_pa  = i(vnor3_010) * 1e12
let nor3_011_pa  = i(vnor3_011) * 1e12
let nor3_100_pa  = i(vnor3_100) * 1e12
let nor3_101_pa  = i(vnor3_101) * 1e12
let nor3_110_pa  = i(vnor3_110) * 1e12
let nor3_111_pa  = i(vnor3_111) * 1e12
print inv_0_pa inv_1_pa
print nand3_000_pa nand3_001_pa nand3_010_pa nand3_011_pa nand3_100_pa nand3_101_pa nand3_110_pa nand3_111_pa
print nor3_000_pa nor3_001_pa nor3_010_pa nor3_011_pa nor3_100_pa nor3_101_pa nor3_110_pa nor3_111_pa
.endc
.end
