* nand3_pullup_length.sp    NAND3 pull-up length against static levels at 0.5 V
* run: sed -e "s|PDKROOT|$PDK_ROOT|" -e s/CORNER/sf/ -e s/TEMP/-40/ benches/nand3_pullup_length.sp > run.sp && ngspice -b run.sp
.lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param lp=0.30

* ==================================================================
* Schematic-level NAND3 in its two weakest static states
* ==================================================================

Vdd vdd 0 0.5

* high: A = B = 1, C = 0, one pull-up against the off stack
XNh1 high vdd nh1 0 sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XNh2 nh1 vdd nh2 0 sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XNh3 nh2 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XPh1 high vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}
XPh2 high vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}
XPh3 high 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}

* low: A = B = C = 1, the stack against three off pull-ups
XNl1 low vdd nl1 0 sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XNl2 nl1 vdd nl2 0 sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XNl3 nl2 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XPl1 low vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}
XPl2 low vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}
XPl3 low vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}

.control
set num_threads=1
foreach length 0.15 0.18 0.20 0.22 0.25 0.30
  alterparam lp=$length
  reset
  op
  echo "length_um = $length"
  print v(high) v(low)
end
.endc
.end
