* leaf_leakage.sp    logic leaf supply current per input state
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

Vnand2_00 vdd pnand2_00 0
Xnand2_00 vss vss ynand2_00 vss vss pnand2_00 pnand2_00 agate_nand2_1
Vnand2_01 vdd pnand2_01 0
Xnand2_01 vss vdd ynand2_01 vss vss pnand2_01 pnand2_01 agate_nand2_1
Vnand2_10 vdd pnand2_10 0
Xnand2_10 vdd vss ynand2_10 vss vss pnand2_10 pnand2_10 agate_nand2_1
Vnand2_11 vdd pnand2_11 0
Xnand2_11 vdd vdd ynand2_11 vss vss pnand2_11 pnand2_11 agate_nand2_1

Vnor2_00 vdd pnor2_00 0
Xnor2_00 vss vss ynor2_00 vss vss pnor2_00 pnor2_00 agate_nor2_1
Vnor2_01 vdd pnor2_01 0
Xnor2_01 vss vdd ynor2_01 vss vss pnor2_01 pnor2_01 agate_nor2_1
Vnor2_10 vdd pnor2_10 0
Xnor2_10 vdd vss ynor2_10 vss vss pnor2_10 pnor2_10 agate_nor2_1
Vnor2_11 vdd pnor2_11 0
Xnor2_11 vdd vdd ynor2_11 vss vss pnor2_11 pnor2_11 agate_nor2_1

Vaoi21_000 vdd paoi21_000 0
Xaoi21_000 vss vss vss yaoi21_000 vss vss paoi21_000 paoi21_000 agate_aoi21_1
Vaoi21_001 vdd paoi21_001 0
Xaoi21_001 vss vss vdd yaoi21_001 vss vss paoi21_001 paoi21_001 agate_aoi21_1
Vaoi21_010 vdd paoi21_010 0
Xaoi21_010 vss vdd vss yaoi21_010 vss vss paoi21_010 paoi21_010 agate_aoi21_1
Vaoi21_011 vdd paoi21_011 0
Xaoi21_011 vss vdd vdd yaoi21_011 vss vss paoi21_011 paoi21_011 agate_aoi21_1
Vaoi21_100 vdd paoi21_100 0
Xaoi21_100 vdd vss vss yaoi21_100 vss vss paoi21_100 paoi21_100 agate_aoi21_1
Vaoi21_101 vdd paoi21_101 0
Xaoi21_101 vdd vss vdd yaoi21_101 vss vss paoi21_101 paoi21_101 agate_aoi21_1
Vaoi21_110 vdd paoi21_110 0
Xaoi21_110 vdd vdd vss yaoi21_110 vss vss paoi21_110 paoi21_110 agate_aoi21_1
Vaoi21_111 vdd paoi21_111 0
Xaoi21_111 vdd vdd vdd yaoi21_111 vss vss paoi21_111 paoi21_111 agate_aoi21_1

Voai21_000 vdd poai21_000 0
Xoai21_000 vss vss vss yoai21_000 vss vss poai21_000 poai21_000 agate_oai21_1
Voai21_001 vdd poai21_001 0
Xoai21_001 vss vss vdd yoai21_001 vss vss poai21_001 poai21_001 agate_oai21_1
Voai21_010 vdd poai21_010 0
Xoai21_010 vss vdd vss yoai21_010 vss vss poai21_010 poai21_010 agate_oai21_1
Voai21_011 vdd poai21_011 0
Xoai21_011 vss vdd vdd yoai21_011 vss vss poai21_011 poai21_011 agate_oai21_1
Voai21_100 vdd poai21_100 0
Xoai21_100 vdd vss vss yoai21_100 vss vss poai21_100 poai21_100 agate_oai21_1
Voai21_101 vdd poai21_101 0
Xoai21_101 vdd vss vdd yoai21_101 vss vss poai21_101 poai21_101 agate_oai21_1
Voai21_110 vdd poai21_110 0
Xoai21_110 vdd vdd vss yoai21_110 vss vss poai21_110 poai21_110 agate_oai21_1
Voai21_111 vdd poai21_111 0
Xoai21_111 vdd vdd vdd yoai21_111 vss vss poai21_111 poai21_111 agate_oai21_1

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
let nand2_00_pa  = i(vnand2_00) * 1e12
let nand2_01_pa  = i(vnand2_01) * 1e12
let nand2_10_pa  = i(vnand2_10) * 1e12
let nand2_11_pa  = i(vnand2_11) * 1e12
let nor2_00_pa   = i(vnor2_00) * 1e12
let nor2_01_pa   = i(vnor2_01) * 1e12
let nor2_10_pa   = i(vnor2_10) * 1e12
let nor2_11_pa   = i(vnor2_11) * 1e12
let aoi21_000_pa = i(vaoi21_000) * 1e12
let aoi21_001_pa = i(vaoi21_001) * 1e12
let aoi21_010_pa = i(vaoi21_010) * 1e12
let aoi21_011_pa = i(vaoi21_011) * 1e12
let aoi21_100_pa = i(vaoi21_100) * 1e12
let aoi21_101_pa = i(vaoi21_101) * 1e12
let aoi21_110_pa = i(vaoi21_110) * 1e12
let aoi21_111_pa = i(vaoi21_111) * 1e12
let oai21_000_pa = i(voai21_000) * 1e12
let oai21_001_pa = i(voai21_001) * 1e12
let oai21_010_pa = i(voai21_010) * 1e12
let oai21_011_pa = i(voai21_011) * 1e12
let oai21_100_pa = i(voai21_100) * 1e12
let oai21_101_pa = i(voai21_101) * 1e12
let oai21_110_pa = i(voai21_110) * 1e12
let oai21_111_pa = i(voai21_111) * 1e12
print inv_0_pa inv_1_pa
print nand3_000_pa nand3_001_pa nand3_010_pa nand3_011_pa nand3_100_pa nand3_101_pa nand3_110_pa nand3_111_pa
print nor3_000_pa nor3_001_pa nor3_010_pa nor3_011_pa nor3_100_pa nor3_101_pa nor3_110_pa nor3_111_pa
print nand2_00_pa nand2_01_pa nand2_10_pa nand2_11_pa
print nor2_00_pa nor2_01_pa nor2_10_pa nor2_11_pa
print aoi21_000_pa aoi21_001_pa aoi21_010_pa aoi21_011_pa aoi21_100_pa aoi21_101_pa aoi21_110_pa aoi21_111_pa
print oai21_000_pa oai21_001_pa oai21_010_pa oai21_011_pa oai21_100_pa oai21_101_pa oai21_110_pa oai21_111_pa
.endc
.end
