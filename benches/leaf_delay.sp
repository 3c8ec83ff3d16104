* leaf_delay.sp    logic leaf delay into four inverter loads
* run: make extract && signoff sim signoff/library.toml leaf_delay --corner ss_n40C_0v50
*      (at tt_025C_0v50 add --at unit=1n for the 20 ns ramp of the delay table)

* The time unit scales the ramp and the window. 100 ns suits ss at
* -40 C, where a 0.5 V delay is about a hundred times the tt one.
.param unit  = 100n
.param ramp  = {20 * unit}
.param start = {100 * unit}
.param hold  = {3000 * unit}

* ==================================================================
* Supplies and the ramp into each driver
* ==================================================================

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 pwl(0 0 {start} 0 {start + ramp} {vdd} {start + hold} {vdd} {start + hold + ramp} 0)

* ==================================================================
* Each cell driven by agate_inv_1, loaded by four agate_inv_1
* ==================================================================

.subckt four_loads y vdd vss
X1 y o1 vss vss vdd vdd agate_inv_1
X2 y o2 vss vss vdd vdd agate_inv_1
X3 y o3 vss vss vdd vdd agate_inv_1
X4 y o4 vss vss vdd vdd agate_inv_1
.ends

* One input switches, the others sit at their non-controlling level
Xdrv_inv  in a_inv vss vss vdd vdd agate_inv_1
Xdut_inv  a_inv y_inv vss vss vdd vdd agate_inv_1
Xload_inv y_inv vdd vss four_loads

Xdrv_nand3_a  in a_nand3_a vss vss vdd vdd agate_inv_1
Xdut_nand3_a  a_nand3_a vdd vdd y_nand3_a vss vss vdd vdd agate_nand3_1
Xload_nand3_a y_nand3_a vdd vss four_loads
Xdrv_nand3_b  in a_nand3_b vss vss vdd vdd agate_inv_1
Xdut_nand3_b  vdd a_nand3_b vdd y_nand3_b vss vss vdd vdd agate_nand3_1
Xload_nand3_b y_nand3_b vdd vss four_loads
Xdrv_nand3_c  in a_nand3_c vss vss vdd vdd agate_inv_1
Xdut_nand3_c  vdd vdd a_nand3_c y_nand3_c vss vss vdd vdd agate_nand3_1
Xload_nand3_c y_nand3_c vdd vss four_loads

Xdrv_nor3_a  in a_nor3_a vss vss vdd vdd agate_inv_1
Xdut_nor3_a  a_nor3_a vss vss y_nor3_a vss vss vdd vdd agate_nor3_1
Xload_nor3_a y_nor3_a vdd vss four_loads
Xdrv_nor3_b  in a_nor3_b vss vss vdd vdd agate_inv_1
Xdut_nor3_b  vss a_nor3_b vss y_nor3_b vss vss vdd vdd agate_nor3_1
Xload_nor3_b y_nor3_b vdd vss four_loads
Xdrv_nor3_c  in a_nor3_c vss vss vdd vdd agate_inv_1
Xdut_nor3_c  vss vss a_nor3_c y_nor3_c vss vss vdd vdd agate_nor3_1
Xload_nor3_c y_nor3_c vdd vss four_loads

Xdrv_nand2_a  in a_nand2_a vss vss vdd vdd agate_inv_1
Xdut_nand2_a  a_nand2_a vdd y_nand2_a vss vss vdd vdd agate_nand2_1
Xload_nand2_a y_nand2_a vdd vss four_loads
Xdrv_nand2_b  in a_nand2_b vss vss vdd vdd agate_inv_1
Xdut_nand2_b  vdd a_nand2_b y_nand2_b vss vss vdd vdd agate_nand2_1
Xload_nand2_b y_nand2_b vdd vss four_loads

Xdrv_nor2_a  in a_nor2_a vss vss vdd vdd agate_inv_1
Xdut_nor2_a  a_nor2_a vss y_nor2_a vss vss vdd vdd agate_nor2_1
Xload_nor2_a y_nor2_a vdd vss four_loads
Xdrv_nor2_b  in a_nor2_b vss vss vdd vdd agate_inv_1
Xdut_nor2_b  vss a_nor2_b y_nor2_b vss vss vdd vdd agate_nor2_1
Xload_nor2_b y_nor2_b vdd vss four_loads

Xdrv_aoi21_a1  in a_aoi21_a1 vss vss vdd vdd agate_inv_1
Xdut_aoi21_a1  a_aoi21_a1 vdd vss y_aoi21_a1 vss vss vdd vdd agate_aoi21_1
Xload_aoi21_a1 y_aoi21_a1 vdd vss four_loads
Xdrv_aoi21_a2  in a_aoi21_a2 vss vss vdd vdd agate_inv_1
Xdut_aoi21_a2  vdd a_aoi21_a2 vss y_aoi21_a2 vss vss vdd vdd agate_aoi21_1
Xload_aoi21_a2 y_aoi21_a2 vdd vss four_loads
Xdrv_aoi21_b1_00  in a_aoi21_b1_00 vss vss vdd vdd agate_inv_1
Xdut_aoi21_b1_00  vss vss a_aoi21_b1_00 y_aoi21_b1_00 vss vss vdd vdd agate_aoi21_1
Xload_aoi21_b1_00 y_aoi21_b1_00 vdd vss four_loads
Xdrv_aoi21_b1_01  in a_aoi21_b1_01 vss vss vdd vdd agate_inv_1
Xdut_aoi21_b1_01  vss vdd a_aoi21_b1_01 y_aoi21_b1_01 vss vss vdd vdd agate_aoi21_1
Xload_aoi21_b1_01 y_aoi21_b1_01 vdd vss four_loads
Xdrv_aoi21_b1_10  in a_aoi21_b1_10 vss vss vdd vdd agate_inv_1
Xdut_aoi21_b1_10  vdd vss a_aoi21_b1_10 y_aoi21_b1_10 vss vss vdd vdd agate_aoi21_1
Xload_aoi21_b1_10 y_aoi21_b1_10 vdd vss four_loads

Xdrv_oai21_a1  in a_oai21_a1 vss vss vdd vdd agate_inv_1
Xdut_oai21_a1  a_oai21_a1 vss vdd y_oai21_a1 vss vss vdd vdd agate_oai21_1
Xload_oai21_a1 y_oai21_a1 vdd vss four_loads
Xdrv_oai21_a2  in a_oai21_a2 vss vss vdd vdd agate_inv_1
Xdut_oai21_a2  vss a_oai21_a2 vdd y_oai21_a2 vss vss vdd vdd agate_oai21_1
Xload_oai21_a2 y_oai21_a2 vdd vss four_loads
Xdrv_oai21_b1_01  in a_oai21_b1_01 vss vss vdd vdd agate_inv_1
Xdut_oai21_b1_01  vss vdd a_oai21_b1_01 y_oai21_b1_01 vss vss vdd vdd agate_oai21_1
Xload_oai21_b1_01 y_oai21_b1_01 vdd vss four_loads
Xdrv_oai21_b1_10  in a_oai21_b1_10 vss vss vdd vdd agate_inv_1
Xdut_oai21_b1_10  vdd vss a_oai21_b1_10 y_oai21_b1_10 vss vss vdd vdd agate_oai21_1
Xload_oai21_b1_10 y_oai21_b1_10 vdd vss four_loads
Xdrv_oai21_b1_11  in a_oai21_b1_11 vss vss vdd vdd agate_inv_1
Xdut_oai21_b1_11  vdd vdd a_oai21_b1_11 y_oai21_b1_11 vss vss vdd vdd agate_oai21_1
Xload_oai21_b1_11 y_oai21_b1_11 vdd vss four_loads

* ==================================================================
* Delays, 50% to 50%, in ns
* ==================================================================

* The ramp rises first, so the driver's output falls and every cell's
* output rises on the first edge and falls on the second. A failed
* measure keeps the vector of the stage before, so each stage starts
* with none, and a stage whose output never crosses prints no figure.
.tran {unit} {2 * hold}

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
foreach stage inv nand3_a nand3_b nand3_c nor3_a nor3_b nor3_c nand2_a nand2_b nor2_a nor2_b
+ aoi21_a1 aoi21_a2 aoi21_b1_00 aoi21_b1_01 aoi21_b1_10
+ oai21_a1 oai21_a2 oai21_b1_01 oai21_b1_10 oai21_b1_11
  unlet rise_s fall_s rise_ns fall_ns
  meas tran rise_s trig v(a_$stage) val=$&half fall=1 targ v(y_$stage) val=$&half rise=1
  meas tran fall_s trig v(a_$stage) val=$&half rise=1 targ v(y_$stage) val=$&half fall=1
  let rise_ns = rise_s * 1e9
  let fall_ns = fall_s * 1e9
  echo {$stage}_rise_ns = $&rise_ns
  echo {$stage}_fall_ns = $&fall_ns
end
.endc
.end
