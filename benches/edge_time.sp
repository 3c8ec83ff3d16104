* edge_time.sp    unloaded NOR3 and NAND3 edges at ss, -40 C
* run: make extract && sed -e "s|PDKROOT|$PDK_ROOT|" benches/edge_time.sp > run.sp && ngspice -b run.sp
.lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include build/extracted/agate_nor3_1.spice
.include build/extracted/agate_nand3_1.spice
.temp -40

Vdd vdd 0 0.5
Vss vss 0 0

* NOR3 output rises when A falls with B and C low
Va a 0 pwl(0 0.5 1u 0.5 1.001u 0)
Xnor a vss vss rise vss vss vdd vdd agate_nor3_1

* NAND3 output falls when C rises with A and B high
Vc c 0 pwl(0 0 1u 0 1.001u 0.5)
Xnand vdd vdd c fall vss vss vdd vdd agate_nand3_1

* NAND3 output rises when A falls with B and C high
Xnand_rise a vdd vdd rise3 vss vss vdd vdd agate_nand3_1

.control
set num_threads=1
tran 10n 400u
meas tran nor3_rise_s when v(rise)=0.45 rise=1
meas tran nand3_fall_s when v(fall)=0.05 fall=1
meas tran nand3_rise_s when v(rise3)=0.45 rise=1
.endc
.end
