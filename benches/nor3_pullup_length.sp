* nor3_pullup_length.sp    NOR3 pull-up length against static levels at 0.5 V
* run: sed -e "s|PDKROOT|$PDK_ROOT|" -e s/CORNER/fs/ -e s/TEMP/125/ benches/nor3_pullup_length.sp > run.sp && ngspice -b run.sp
.lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param lp=0.15

* ==================================================================
* Schematic-level folded NOR3 in its two weakest static states
* ==================================================================

Vdd vdd 0 0.5

* high: A = B = C = 0, two stacks against three off pull-downs
XNh1 high 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNh2 high 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNh3 high 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPh1 ph1 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}
XPh2 ph2 0 ph1 vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}
XPh3 high 0 ph2 vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}
XPh4 ph4 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}
XPh5 ph5 0 ph4 vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}
XPh6 high 0 ph5 vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}

* low: C = 1 alone, one pull-down against an off device in each stack
XNl1 low 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNl2 low 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNl3 low vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPl1 pl1 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}
XPl2 pl2 0 pl1 vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}
XPl3 low vdd pl2 vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}
XPl4 pl4 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}
XPl5 pl5 0 pl4 vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}
XPl6 low vdd pl5 vdd sky130_fd_pr__pfet_01v8 w=0.79 l={lp}

.control
set num_threads=1
foreach length 0.15 0.18 0.20 0.25 0.30
  alterparam lp=$length
  reset
  op
  echo "length_um = $length"
  print v(high) v(low)
end
.endc
.end
