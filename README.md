# agate-decode

agate is a library of near-threshold static CMOS standard cells for the
sky130A PDK at a 0.5 V supply. It serves the 6-to-64 row decoder
`agate_decoder_6to64`, which is built from these cells and drives the
wordlines of latch-array register files in an always-on island.
Every leaf has at most three series devices, with `nfet_01v8_lvt`
pull-downs and `pfet_01v8` pull-ups, on a template row 2.38 um high with a
0.46 um site. The kit's `sky130_fd_sc_hd` cells serve only as the point of
comparison.

## 1. Cells

The library holds the cells below. Each is built from its xschem schematic
and its Magic layout script. Areas are the `area_um2` figures of
`signoff run signoff/library.toml`, and the hd areas come from the SIZE
lines of the kit's `sky130_fd_sc_hd` LEF.

| cell            | function                      | sizes (W/L, um)                    | area, um2 | hd cell         | hd area, um2 |
|-----------------|-------------------------------|------------------------------------|----------:|-----------------|-------------:|
| `agate_inv_1`   | Y = !A                        | N 0.42/0.15, P 0.79/0.15           |     3.284 | `inv_1`         |        3.754 |
| `agate_inv_4`   | Y = !A                        | four fingers of `agate_inv_1`      |     5.474 | `inv_4`         |        6.256 |
| `agate_nand3_1` | Y = !(A & B & C)              | N 0.52/0.15 in series, P 0.79/0.18 |     5.474 | `nand3_1`       |        5.005 |
| `agate_nor3_1`  | Y = !(A \| B \| C)            | N 0.42/0.15, P 0.79/0.15 in series |     4.379 | `nor3_1`        |        5.005 |
| `agate_nand2_1` | Y = !(A & B)                  | N 0.52/0.15 in series, P 0.79/0.17 |     4.379 | `nand2_1`       |        3.754 |
| `agate_nor2_1`  | Y = !(A \| B)                 | N 0.42/0.15, P 0.79/0.15 in series |     3.284 | `nor2_1`        |        3.754 |
| `agate_aoi21_1` | Y = !((A1 & A2) \| B1)        | see below                          |     4.379 | `a21oi_1`       |        5.005 |
| `agate_oai21_1` | Y = !((A1 \| A2) & B1)        | see below                          |     4.379 | `o21ai_1`       |        5.005 |
| `agate_tap_1`   | ties VPB to VPWR, VNB to VGND | -                                  |     1.095 | `tapvpwrvgnd_1` |        1.251 |
| `agate_fill_1`  | filler                        | -                                  |     1.095 | `fill_1`        |        1.251 |
| `agate_fill_2`  | filler                        | -                                  |     2.190 | `fill_2`        |        2.502 |
| `agate_fill_4`  | filler                        | -                                  |     4.379 | `fill_4`        |        5.005 |

The AOI21 has `nfet_01v8_lvt` 0.52/0.15 for A1 and A2 in series and
0.52/0.15 for B1, with `pfet_01v8` 0.79/0.16 for A1 and A2 in parallel
and 0.79/0.15 for B1 in series with them. The OAI21 has `nfet_01v8_lvt`
0.52/0.15 for all three, A1 and A2 in parallel under B1, with a
`pfet_01v8` stack of 0.79/0.16 for A1 and A2 beside 0.79/0.17 for B1.

The logic leaves were sized against three figures together: the static
levels at the skew corners, every edge of at most 25 us into four
`agate_inv_1` inputs at ss and -40 C, and their width. Their notes in
`cells/<cell>/notes.rst` give the candidates and the runs behind each
choice. The NOR3 is four sites wide with one pull-up stack. The NAND3
stays at five sites, one more than the kit's, because pull-ups short
enough for four sites cannot hold its low level at fs and 125 C. The
NAND2 is one site wider than the kit's for the same reason. Three sites
hold pull-ups of at most L = 0.15 um, whose low level is 120 mV there.
The slowest edge of the NAND2, NOR2, AOI21 and OAI21 is the OAI21's rise
from A1, 22.9 us at ss (`signoff sim signoff/library.toml leaf_delay
--corner ss_n40C_0v50`). The decoder's dual-port variant, the AOI22 and
OAI22, the datasheets and the stack and energy studies are not built
yet. The decoder's Liberty and Verilog timing views are committed, but
their whole sign-off has not been run (section 4.5). Each of these is a
row of the pending list, `signoff/pending`.

## 2. Timing views

Every cell has a Liberty view at the two signed-off corners and a
behavioural Verilog model. The characteriser
(`python3 -m agate.characterizer.characterize`)
simulates the netlist that `signoff extract` writes, with the combined
sky130 models, in ngspice 45. One ngspice session serves one cell at one
corner and runs every arc, input slew and load from a `.control` block
with `alterparam` and `reset`. Sessions are spread over a pool of
`nproc` workers, each in its own folder under `build/char/<corner>/<cell>/`.
The definitions of every figure are in the header comment of each Liberty
file.

The corners and their slew grids are in `char/corners.toml`, and the
cells' functions and load grids in `char/cells.toml`. The files below are
committed.

| file                          | corner                 | signed off |
|-------------------------------|------------------------|------------|
| `lib/agate_tt_025C_0v50.lib`  | tt, 0.50 V, 25 C       | yes        |
| `lib/agate_ss_n40C_0v50.lib`  | ss, 0.50 V, -40 C      | yes        |
| `verilog/<cell>.v`            | both, as min:typ:max   | yes        |

A delay at ss and -40 C is about a hundred times the tt one, so each
`specify` delay is a triple of Liberty entries at one slew and load, with
min and typ from the tt table and max from the ss table. The slew is
90 ns at tt and 9 us at ss, and the load is 6 fF, four `agate_inv_1`
inputs. `make liberty CORNER=sf_n40C_0v50` (or `fs_n40C_0v50`) builds a
skew corner into `build/lib/`. Those corners are not signed off, and the
ss file does not bound them.

At 0.5 V, tt and 25 C, into four `agate_inv_1` inputs, the agate cells'
rise is 6 to 26 times faster than that of the hd cell of the same
function, and their fall 1.7 to 4.7 times. At ss and -40 C three of the
four hd cells never complete an output edge, and `inv_4` takes 1.7 ms to
rise. The agate cells leak 27 to 320 times more at tt, because of their
`nfet_01v8_lvt` pull-downs. The figures are in `doc/hd_comparison.rst`,
which `make compare` writes.

## 3. Cell template

Every cell is 2.38 um high on the 0.46 um site `agate_site`
(`lef/agate_site.lef`), with met1 rails 0.48 um wide and li1 pins. The
layout scripts draw it through `cells/agate_template.tcl`. The vertical
plan below is the one built, in um from the cell's bottom edge.

| feature         | bottom | top   | note                                         |
|-----------------|-------:|------:|----------------------------------------------|
| VGND met1 rail  | -0.240 | 0.240 |                                              |
| VGND li1 rail   | -0.085 | 0.085 |                                              |
| N diffusion     |  0.235 | 0.755 | at most                                      |
| LVTN strip      | -0.190 | 0.935 | full width                                   |
| NSDM strip      | -0.190 | 1.045 | full width                                   |
| NPC strip       |  0.845 | 1.220 | full width, none in the tap                  |
| poly contacts   |      - | 1.120 | top at most (licon.9)                        |
| PSDM strip      |  1.230 | 2.570 | full width                                   |
| N-well          |  1.175 | 2.570 | 0.19 um past each side                       |
| P diffusion     |  1.355 | 2.145 | at most                                      |
| VPWR li1 rail   |  2.295 | 2.465 |                                              |
| VPWR met1 rail  |  2.140 | 2.620 |                                              |

The PSDM strip starts at 1.230 um rather than at the NSDM edge, so that it
keeps 0.11 um from the input contacts. The implant strips run 0.19 um past
the rails, where the flipped row shares them. The tap keeps those 0.38 um
rail bands and swaps the implant only around its own ties (PSDM from 0.19
to 0.85 um, NSDM from 1.43 to 2.19 um). Diffusion keeps 0.135 um from a
cell's sides, and every cell carries `areaid.standardc` over its boundary.

The NPC strip covers the row of input contacts, so that a contact near a
cell side merges its NPC with the next cell's strip instead of leaving a
gap under the 0.27 um of npc.2. It keeps 0.09 um from every diffusion
contact, because those stay inside the diffusion limits above.

Cells wire in li1 and leave met1 to the router, with three exceptions,
whose notes give the reasons. `agate_nor3_1` joins its two pull-down
drains with a met1 strap on the 0.51 um track, from x = 0.575 to
1.725 um, which is part of its Y pin. `agate_aoi21_1` joins its pull-down
and pull-up outputs in met1 up the 0.69 um column and along the 1.53 um
track, as part of its Y pin. `agate_oai21_1` joins its inner pull-down
node in met1 along the 0.51 um track (an obstruction in its LEF), and
its Y pin runs in met1 along the top of the cell and down its right
side.

Cells are tapless. Magic's latch-up rules LU.2 and LU.3 in the kit's
technology file reach 15 um from a tap contact, so the library's rule is
that every diffusion lies within 14 um of a tap contact in its own row.

## 4. Decoder

`agate_decoder_6to64` asserts exactly one wordline while the enable is
asserted, and none while it is negated. Its ports are listed below.

| port         | direction | function                                          |
|--------------|-----------|---------------------------------------------------|
| `addr[5:0]`  | input     | row address, `addr[0]` is the LSB                 |
| `en_n`       | input     | enable, active low                                |
| `wl_n[63:0]` | output    | `wl_n[k]` is low when `en_n` is low and `addr` is k |
| `VPWR`       | supply    | 0.5 V                                             |
| `VGND`       | supply    | ground                                            |

### 4.1 Schematic

The schematic is an xschem hierarchy in `cells/agate_decoder_6to64/`. The
top sheet holds two 3-to-8 predecoders, the enable buffer (one
`agate_inv_1` and four `agate_inv_4`, each driving 16 rows) and the
64 rows (`agate_decoder_row`, an `agate_nor3_1` and an `agate_inv_4`) as
the instance array `xrow[63:0]`. Each predecoder
(`agate_predecoder_3to8`) holds three `agate_inv_1` for the complements
and eight `agate_nand3_1`, and each NAND3 drives its line through an
`agate_inv_1` and an `agate_inv_4`, because a line with its eight NOR3
inputs carries up to 62 fF as extracted (section 4.3). Row k takes
`pa_n[k % 8]`, `pb_n[k / 8]` and `row_en_n[k / 16]` through bus
notation, with the enable on the NOR3 input next to the output because it
arrives last. The sheets are written apart from any layout, and the
behavioural Verilog model `cells/agate_decoder_6to64/agate_decoder_6to64.v`
states the function above.

### 4.2 Layout

`python3 -m agate.macro` writes the macro's layout as Magic Tcl into
`build/layout/agate_decoder_6to64.tcl`, and the committed copy in
`layout/` is the one that Magic runs. The script places the leaves' own
layouts by instance and draws the wiring and pins with the template's
procedures, then runs Magic's DRC in its full style, latch-up rules
included, and writes the macro's `.mag`, GDS and LEF. The generator reads
the leaves' LEF for their sizes and pins, chooses the met1 track of every
stub by a short search per row, and refuses any two shapes of different
nets on met1 or met2 closer than 0.14 um before Magic runs. The address
width is its parameter (`--address-bits`). It draws 6 bits and refuses any
other width, because the 7-bit decoder needs a predecoder of its own.

Every row is one template row that starts with `agate_tap_1`, and rows are
flipped alternately so that they share rails. The rows are listed below
from the bottom.

| rows  | contents                                                                 |
|-------|--------------------------------------------------------------------------|
| 0-15  | one predecoder chain each: NAND3, `agate_inv_1`, `agate_inv_4`, joined in li1, and a slot of three sites for an address inverter or the enable inverter |
| 16-17 | the four `agate_inv_4` of the enable buffer, three and one             |
| 18-81 | array row k = row - 18: tap, NOR3 mirrored, `agate_inv_4`, fill        |

Group a fills rows 0 to 7 and group b rows 8 to 15, each from its unit 7
down, so that every complement is made in a slot below its first use. In
an array row the NOR3's Y meets the `agate_inv_4`'s A in li1, and the three
inputs and the wordline each take their own met1 track.

The 20 predecode and enable lines run on met2 at the via-limited pitch of
0.34 um, from x = 0.68 um to 7.14 um. The address and complement columns
of the predecoder share those tracks below the rows where the lines
begin, and at most 20 nets cross any row. Supply straps of met2, 0.28 um
wide, run the full height at both sides, VGND on the left and VPWR on the
right, with a via on every rail of their own net. The pins are listed
below.

| pin          | layer | place                                                  |
|--------------|-------|--------------------------------------------------------|
| `addr[5:0]`  | met2  | bottom edge, on its column                             |
| `en_n`       | met1  | right edge of row 6                                    |
| `wl_n[k]`    | met1  | right edge, inside array row k on the 1.53 um track (0.85 um when flipped) |
| `VPWR`, `VGND` | met2 | the two straps, and the met1 rails for an abutting row |

The macro's bottom edge is a VGND rail and array row k is row 18 + k,
so array row 0 is unflipped and `wl_n[k]` lies at y = 42.84 + 2.38 k
+ 1.53 um for even k and 42.84 + 2.38 k + 0.85 um for odd k. A latch
array in the same template abuts it at the right edge row for row when
its first row is unflipped and at the same height, and the macro must
not be placed one row off, which would short the rails.

The macro is 17 sites wide, the 20 lines and the two straps, and 82 rows
high. Its size is compared below with the routed blocks of the same
netlist (section 5). The LEF size is the boundary of the placement rows,
like a block's core, and `signoff run signoff/decoder.toml` gives the
layout's bounding box, which also holds the N-well and rails that reach
0.19 um and 0.24 um past the boundary.

| figure                                  | width, um | height, um | area, um2 |
|-----------------------------------------|----------:|-----------:|----------:|
| macro, LEF size                         |      7.82 |     195.16 |    1526.2 |
| macro, layout (`signoff` `area_um2`)    |      8.20 |     195.64 |    1604.2 |
| agate block, core                       |     42.78 |      42.84 |    1832.7 |
| hd block, core                          |     44.62 |      46.24 |    2063.2 |

The macro is 17% smaller than the agate block and 26% smaller than the hd
block, whose cores also hold one spare of each of the four logic cells
that the decoder does not use (17.5 um2 of agate cells). It misses the 1,524 um2 that the plan set from the block of the
netlist without line buffers by 2.2 um2. Sixteen chains of 13 sites leave
no gap of five sites for the fourth enable driver, which takes a row of
its own.

### 4.3 Line loads

Every net inside the extracted macro is held to its driver's
`max_capacitance` in the committed Liberty at both corners by
`make loads` (`python3 -m agate.macro.loads`). The load of a net is the sum
of every extracted capacitor on it, coupling included, plus the Liberty
capacitance of the inputs it drives. The table below gives the largest
load of each kind of net from `make loads`. The smallest margin is on
`en`.

| net            | driver        | load at tt, fF | limit, fF |
|----------------|---------------|---------------:|----------:|
| `row_en_n[3]`  | `agate_inv_4` |           69.2 |     192.0 |
| `pa_n[6]`      | `agate_inv_4` |           61.7 |     192.0 |
| `en`           | `agate_inv_1` |           34.2 |      48.0 |
| `xrow[k]_sel`  | `agate_nor3_1`|            7.1 |      23.5 |

A predecode line that runs the full height couples about 18 fF to each
neighbour at 0.34 um, so the lines carry 31 fF to 62 fF in all. The
longest are past `agate_inv_1`'s limit of 48 fF as well as the NAND3's,
which is why each line has an `agate_inv_4`.

### 4.4 Decode bench

`addr` must be stable from before `en_n` falls until after it rises. The
decode bench (`python3 -m agate.macro.decode`) checks the function on any
netlist of the macro. For each address of its walk it drops `en_n`,
raises it again and moves to the next address half a window later. The
walk first steps both 3-bit groups of the address together through every
single-bit change in both directions, so that each NAND3 pull-up of the
predecoders is the only one to raise its line in some step, and then
visits the addresses not yet reached. It holds 65 addresses, and all
128 combinations of `addr` and `en_n` are judged. Each wordline drives
20 fF. At every judged state each wordline must match the Verilog model
(run in Icarus Verilog) within the swing of 0.9 VDD and 0.1 VDD. Between
two judged states a wordline whose value does not change must stay
within its band, so a row that pulses while it is not addressed fails,
and one that changes must cross mid-supply exactly once. The window is
100 times the corner's `settle_ns` of `char/corners.toml` (3 us at tt,
300 us at ss), and the input ramps are the corner's Verilog slew. The
transient's largest step is a hundredth of the window, and it is solved
with KLU (section 4.8). The
inputs hold the walk's first state for one window before it is first
judged, and nothing is judged in that window, so that no figure depends
on the initial operating point. With gmin at 1e-18 ngspice reaches that
point on the extracted leaves at the -40 C skew corners only through its
transient-op fallback, which leaves wordlines mid-supply (design review
M4), and the bench's report says when it did.
`signoff run signoff/decoder.toml` runs the bench on the extracted
macro at both corners, and holds its error count at 0 and its
combinations at 128. The table below gives the bench's figures on the
extracted macro from `make decode-macro CORNER="tt_025C_0v50 ss_n40C_0v50"`
on the layout as first committed (71cce9a), beside those on the
schematic from `make decode` with the same corners and the schematic's
figures before the line buffers (at 6953b4f). The bench with KLU gives
the same extracted figures to six digits (1164.14 ns and 878.298 ns at
tt, 124.472 us and 89.5927 us at ss, section 4.8).

| corner         | netlist             | errors | access (en_n to wl_n falling) | release (en_n to wl_n rising) |
|----------------|---------------------|-------:|------------------------------:|------------------------------:|
| tt_025C_0v50   | extracted macro     |      0 |                       1164 ns |                      878.3 ns |
| tt_025C_0v50   | schematic           |      0 |                      695.8 ns |                      473.4 ns |
| tt_025C_0v50   | schematic, 6953b4f  |      0 |                      696.2 ns |                      473.4 ns |
| ss_n40C_0v50   | extracted macro     |      0 |                      124.5 us |                       89.6 us |
| ss_n40C_0v50   | schematic           |      0 |                       73.0 us |                       46.9 us |
| ss_n40C_0v50   | schematic, 6953b4f  |      0 |                       73.1 us |                       46.9 us |

The access delay is the slowest over all 64 addresses, from 50% of `en_n`
to 50% of the wordline. On the extracted macro the slowest access is the
enable path to row 33 at both corners. The enable inverter drives 34 fF,
four `agate_inv_4` inputs and the climb of `en` to the enable rows, and
`row_en_n[2]` carries 65 fF of line and NOR3 inputs.

With the address moving at the same time as `en_n` falls
(`--setup-ns 0 --addresses 5,6,4,5,7,8,0,63`), no row pulsed on the
extracted macro at either corner in the eight address changes of that
walk (`python3 -m agate.macro.decode --netlist
build/extracted/agate_decoder_6to64.spice --corner tt_025C_0v50
ss_n40C_0v50 --setup-ns 0 --addresses 5,6,4,5,7,8,0,63`, 25 states, 0
errors). A row does pulse when the address moves 900 ns after `en_n`
falls at tt, and the bench fails it (`tests/test_decode.py`).

`make decode-macro CORNER="sf_n40C_0v50 fs_n40C_0v50"` runs the same
bench on the extracted macro at the two skew corners, which are not
signed off, and `make decode` does so on the schematic. The table below
gives both, the schematic's figures from 6953b4f.

| corner         | netlist             | errors | access (en_n to wl_n falling) | release (en_n to wl_n rising) |
|----------------|---------------------|-------:|------------------------------:|------------------------------:|
| sf_n40C_0v50   | extracted macro     |      0 |                      162.7 us |                       60.2 us |
| sf_n40C_0v50   | schematic, 6953b4f  |      0 |                       97.9 us |                       31.2 us |
| fs_n40C_0v50   | extracted macro     |      0 |                       59.9 us |                      112.4 us |
| fs_n40C_0v50   | schematic, 6953b4f  |      0 |                       31.4 us |                       61.2 us |

Both decode with no error on the extracted macro. At both skew corners
ngspice reached its operating point only through the transient-op
fallback, which the first held window absorbs (design review M4). The ss
figures bound neither corner: the access at sf is 31% slower than at ss
and the release at fs 25% slower.

`make decode-leaves` runs the bench on the decoder's schematic hierarchy
with every leaf taken from its extracted netlist (written by
`python3 -m agate.macro.leaves` into `build/leaves/`). Before the macro's
layout existed it stood in for the extracted macro. At commit 8216102,
before the line buffers, it gave access and release of 841.1 ns and
565.8 ns at tt, 89.4 us and 56.6 us at ss, 121.7 us and 35.8 us at sf,
and 36.0 us and 75.0 us at fs, with no error. At 86ff9b9, before the
bench held its first state for a window, it reported 127 errors at sf and
44 at fs on the same netlist.

### 4.5 Timing views

The macro's Liberty at the two signed-off corners is
`lib/agate_decoder_6to64_tt_025C_0v50.lib` and
`lib/agate_decoder_6to64_ss_n40C_0v50.lib`, and its Verilog model with
`specify` delays is `verilog/agate_decoder_6to64.v`. `make macro-liberty`
writes the Liberty into `build/lib/` from the extracted macro, in two
steps. `python3 -m agate.macro.characterize` runs ngspice and keeps its
raw figures in `build/macro_char/`, and `python3 -m agate.macro.liberty`
writes the files from them. `make macro-views` copies them into `lib/`,
and `make macro-verilog` writes the model from the committed files, so
CI rebuilds the model and the `rebuilt` check of
`signoff/decoder.toml` holds it to the committed one.

The 448 arcs run from the six address bits and `en_n` to the 64
wordlines. Each has exactly one side state that passes its edge: `en_n`
low with the other address bits at the row's own, or, for `en_n`, the
row's address. The grid, in `char/decoder.toml`, is three input slews by
two loads on every wordline at once, 20 fF (the decode bench's load) and
64 fF (a row of 32 latch enables and its wire).

| corner       | input slews, ns      | loads, fF | centre point   |
|--------------|----------------------|-----------|----------------|
| tt_025C_0v50 | 30, 90, 270          | 20, 64    | 90 ns, 20 fF   |
| ss_n40C_0v50 | 3000, 9000, 27000    | 20, 64    | 9000 ns, 20 fF |

Every arc is simulated at the centre point, and the arc of each input to
`wl_n[33]` (the row of the decode bench's slowest access) on the whole
grid. Every other entry of an arc is its input's `wl_n[33]` entry moved
by the arc's own offset from it at the centre (delays) or scaled by its
ratio there (transitions and energies). An offset fits the delays
because the input slew acts only on the first gates and the load only on
the wordline driver, while the row sets the line in between. The header
comment of each file says which entries were simulated and which were
moved or scaled.

The address arcs are timed by one closed walk over every directed edge
of the six-cube, so that each address toggle times the rising edge of the
row it leaves and the falling edge of the row it reaches, and the 384
toggles time every address arc both ways once. The enable arcs are timed
on the 64 addresses in Gray order, with `en_n` falling and rising on each
and the address moving on while `en_n` is high. A window of 6 us at tt
and 600 us at ss follows each input edge, and every wordline must have
settled within 1% of VDD of its rail by its end, or the run stops. The
walks are cut into 16 and 8 stretches, and the work is spread over
`nproc` workers, each an ngspice session in its own folder that loads
the models once. The transients use the sparse solver and Gear
integration with a tight truncation tolerance
(`klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-13`) and
the configured gmin. ngspice's defaults gave output transitions up to 76%
longer on the same edges (design review T2).

Internal energy is what VPWR delivers in the window of one input edge,
less the leakage of the state after it and less C V^2 of the wordline
that rises. An address edge moves two wordlines, and each of its two
arcs carries the whole edge's energy, because signoff's `arcs` check
compares one arc's rise plus fall energy with the supplies' energy over
both edges of the input (design review T4). A power tool that adds up
every arc that switches therefore counts an address edge twice. Leakage
is the supply current over the last tenth of each settled window, the
mean over the windows that end with `en_n` high and low, because
ngspice's operating point of the macro at ss and -40 C comes only
through its transient-op fallback and is not settled (design review T1).

`python3 -m agate.macro.characterize tt_025C_0v50 ss_n40C_0v50 --jobs 8`
took 67 minutes on the 8 cores of the build machine (396 CPU minutes),
with the characteriser as committed in 3a7c8f2. It was not run on 2 cores,
where its CPU time projects to about 3.3 hours. The Liberty and Verilog
writers take about a second each.

Each file's header lists arcs that were also simulated apart at the
grid's far corner (the last slew and 64 fF), beside their moved or
scaled entries, and `python3 -m agate.macro.liberty` refuses to write a
file whose entry is off such a run by more than 5% or 2 ps. The table
below gives the largest differences from that run.

| corner       | figure     | largest difference | arc and edge                      |
|--------------|------------|-------------------:|-----------------------------------|
| tt_025C_0v50 | delay      |             -0.91% | `addr[0]` to `wl_n[0]`, rise      |
| tt_025C_0v50 | transition |             -3.95% | `addr[0]` to `wl_n[0]`, rise      |
| ss_n40C_0v50 | delay      |             -0.59% | `addr[0]` to `wl_n[0]`, rise      |
| ss_n40C_0v50 | transition |             -1.12% | `addr[0]` to `wl_n[0]`, fall      |

The centre entries also agree with the decode bench on the extracted
macro (section 4.4), a separate simulation of a whole walk. Its slowest
access, `en_n` to `wl_n[33]`, is 1164 ns at tt and 124.5 us at ss, and
its slowest release 878.3 ns and 89.6 us. The slowest `en_n` entries of
the tables at the centre are 1165.4 ns and 124.5 us for the fall, and
878.7 ns and 89.7 us for the rise.

Pin capacitance and leakage, which only the whole sign-off would
simulate again, were each compared once with a second figure in one-off
runs that are not committed. The extracted wire on `addr[0]` (9.12 fF)
and the Liberty capacitance of its five receivers (6.77 fF) add up to
15.9 fF, and the tt file gives 16.0 fF. For `addr[3]` the figures are
21.5 fF and 20.2 fF, and for `en_n` 2.1 fF and 1.7 fF. ngspice's
operating points of the extracted macro at tt, at addresses 0, 21, 42
and 63, give 0.18 nW to 0.20 nW with `en_n` high and 0.29 nW to
0.31 nW with it low, and the file gives 0.165 nW and 0.321 nW.

An extracted timing model from the leaves' Liberty was the other way to
build the file. `make block-timing` (`flow/block_timing.tcl`) times the
same arcs with OpenSTA on the routed block `agate_block`, which is the
macro's netlist placed and routed by OpenROAD, with the leaves' Liberty
and the block's wires extracted by OpenRCX, at the centre slews and
20 fF. The macro itself has no SPEF, because Magic extracts it to SPICE.
The table below compares the two at tt, and the ss figures differ in the
same way (delays 11% to 29% shorter, fall transitions 40% to 43%
shorter).

| arc                     | edge | characterised delay, ns | OpenSTA on the block, ns | difference | characterised transition, ns | OpenSTA, ns | difference |
|-------------------------|------|------------------------:|-------------------------:|-----------:|-----------------------------:|------------:|-----------:|
| `en_n` to `wl_n[33]`    | fall |                  1165.4 |                    957.1 |     -17.9% |                        100.0 |        63.8 |     -36.2% |
| `en_n` to `wl_n[33]`    | rise |                   878.7 |                    658.9 |     -25.0% |                         73.3 |        67.1 |      -8.4% |
| `addr[0]` to `wl_n[33]` | fall |                   919.0 |                    824.0 |     -10.3% |                        102.4 |        63.8 |     -37.7% |
| `addr[0]` to `wl_n[33]` | rise |                   841.5 |                    654.9 |     -22.2% |                         77.5 |        67.1 |     -13.4% |
| `addr[5]` to `wl_n[33]` | fall |                   897.8 |                    774.5 |     -13.7% |                         99.5 |        63.8 |     -35.9% |
| `addr[5]` to `wl_n[33]` | rise |                   739.9 |                    577.7 |     -21.9% |                         73.3 |        67.1 |      -8.5% |
| `en_n` to `wl_n[63]`    | fall |                  1143.1 |                    951.5 |     -16.8% |                         99.4 |        63.3 |     -36.4% |
| `en_n` to `wl_n[63]`    | rise |                   860.0 |                    659.9 |     -23.3% |                         72.8 |        66.7 |      -8.3% |
| `addr[0]` to `wl_n[0]`  | fall |                  1179.1 |                    962.9 |     -18.3% |                        100.2 |        64.9 |     -35.2% |
| `addr[0]` to `wl_n[0]`  | rise |                   989.1 |                    746.5 |     -24.5% |                         74.2 |        66.9 |      -9.9% |

The block's wires are not the macro's. The predecode and enable lines of
the macro run the full height beside each other and carry 31 fF to 62 fF
(section 4.3), while the block's SPEF gives `pa_n[0]` 20 fF and
`row_en_n[2]` 8 fF. The leaves' Liberty also cannot see the slow input
edge that the NOR3 hands the wordline driver. No such model came within
the arcs check's 5%, so the files are characterised.

### 4.6 Sign-off of the timing views

`signoff/decoder_timing.toml` includes `signoff/decoder.toml` and adds
the macro's Liberty at both corners and the committed Liberty to its
`rebuilt` check, and `make macro-signoff` runs it whole. That run has not
been made, because its `arcs` check does not finish in any practical
time. The check re-simulates every delay and slew table of the 448 arcs
at grid points of its own choosing, on the whole extracted macro, and
for each wordline its decks also drive the side inputs through histories
before the edge. Two draft files measured it with
`signoff run --only liberty,arcs` on this macro. A draft of four arcs
(to `wl_n[0]` and `wl_n[1]`) planned 34 transients of table points and
pin capacitances, 182 of capacitance samples and 29 side-state
histories for each wordline at tt. It took 13.9 s a transient at tt and
66 s at ss, and was stopped after 30 minutes with 27 of the first 33 ss
transients done. A draft of two arcs to `wl_n[0]` with energy tables
and no capacitances took 20.5 minutes at tt alone, for 6 transients of
table points, one of energy and 29 of histories. Scaled to 448 arcs
and 64 wordlines, the check needs 3,500 to 8,100 transients a corner,
the range being whether the histories go by wordline or by arc. That is
77 to 180 CPU hours, or 9.6 to 22 hours on 8 cores and 38 to 90 hours
on 2, against CI's hour. The drafts' runs also showed that the check
compares one arc's rise plus fall energy with the supplies' energy over
both edges of its input. It gave 49.96 fJ for `addr[0]` to `wl_n[0]` at
30 ns and 20 fF at tt, and the committed file gives 49.7 fJ there.
The committed file cut to the seven arcs of `wl_n[33]` was also started
through `--only arcs` on 6 cores beside a CI run. Its ss transients of
table points took 1 to 20 minutes each, so 66 s a transient is a lower
bound at ss, and the run was stopped before it reported.

The pending list therefore holds `decoder_timing:arcs` as a 'tool:' row
with that cost, and `agate:view:decoder_views` stays until the whole run
ends with SIGNOFF PASS. `signoff run signoff/decoder_timing.toml --only
liberty,rebuilt,lock` passes: OpenSTA and Yosys read both files, the
pins, area, senses and every arc are present, the `specify` delays lie
within their tables, and the committed files equal the built ones. In
CI, `make standin` (`python3 -m agate.macro.standin`) stands in for the
whole run. It fails unless OpenSTA and Yosys read each committed file
without a warning, and then compares, on the extracted macro at both
corners and at the centre point, one toggle of each address bit (the
rising edge of the row left and the falling edge of the row reached)
and `en_n` rising and falling, simulated with the characteriser's
options. All 28 delays and transitions must agree with the committed
entries within 5% or 2 ps.

The toggles are simulated in the decode bench's ngspice sessions of
`signoff run signoff/decoder.toml`, so that the extracted macro is
loaded once a corner. The sign-off's bench command,
`python3 -m agate.macro.session`, runs the decode walk and then, in the
same session, the stand-in's transient with the characteriser's
options (`klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
abstol=1e-13`, set by `option` after the walk), and leaves the figures
in `standin.json` in each corner's folder under
`build/signoff/decoder/spec/decode/`. `make standin` reads them with
`--from-bench` and refuses a file that is missing, names another corner
or centre point, holds an error or was simulated on another netlist
than `build/extracted/agate_decoder_6to64.spice` (comment lines aside).
Without `--from-bench` it runs its own session at each corner, as
before.

The table below gives the stand-in's transient at each corner inside
the decode bench's session of the 2-core CI run at 9190d08 (the
difference of ngspice's `rusage all` before and after it in
`decode.log`), and the stand-in's own sessions on 8 cores shared with
two other runs (`python3 -m agate.macro.standin`, in the working tree
before 91165b0). The 28 figures of the two agreed to every printed
digit, and the largest difference from the committed Liberty was
0.43% (`addr[1]` to `wl_n[46]`, fall, at ss).

| corner       | transient in the decode session | own session, with loading |
|--------------|--------------------------------:|--------------------------:|
| tt_025C_0v50 |                           106 s |                      99 s |
| ss_n40C_0v50 |                           112 s |                     131 s |

The session saves the stand-in its own loading of the macro, about 8 s
a corner with the models named file by file as signoff names them, and
`make standin` itself now takes about a second.

The Verilog model keeps the behavioural source
`cells/agate_decoder_6to64/agate_decoder_6to64.v` and adds one
`specify` path for each arc, a min:typ:max triple for the rise and the
fall of the wordline at the centre point, with min and typ from tt and
max from ss. Icarus Verilog ignores the block unless `-gspecify` is
given, and with it cannot apply a path to one bit of a bus, so the
decode bench and the tests compile the model without it.

### 4.7 The macro in a routed top

`make top` places the macro as a hard macro in a small top
(`flow/agate_top.v`, `flow/agate_top.tcl`), drives `addr[5:0]` and `en_n`
from `agate_inv_4` cells and brings `wl_n[63:0]` to ports. The inverters
make the top's inputs the complements, `addr_n[5:0]` and `en`. OpenROAD
reads the kit's technology LEF with `agate_site`, the leaves' and the
macro's LEF and Liberty, cuts rows around the macro with a halo of
1.84 um at its sides and one row above and below, places
and routes the inverters to the macro's pins, joins the macro's met2
straps to a met4 grid, and extracts the wires with OpenRCX. OpenSTA then
reports the worst path from `en` and from any address input at both
corners, with 20 fF on every wordline and the centre slews on the
inputs. A Liberty file read with a warning, a pin with no access point,
an unrouted net or a route violation fails the run. The six `addr` pins
lie off the met2 track grid at the 0.34 um pitch of the lines, and the
router reaches each of them from below all the same. `make check` runs
it, in about 6 s.

The halo keeps the N-well of the taps that `tapcell` places beside the
macro 1.27 um (nwell.2a) from the macro's own. With the earlier halo of
0.92 um the gap was 0.54 um, and the kit's KLayout deck found 328
nwell.2a errors on the top's GDS (design review V5). `make top-drc`
streams the top's GDS from its DEF and the cells' and macro's GDS
(`flow/stream.py`) and runs the kit's deck
(`libs.tech/klayout/drc/sky130A_mr.drc`, front end, back end and grid
rules) through `python3 -m agate.verify.kitdrc`, which fails on any
violation or on a missing or unreadable report. `make check` runs it,
and it finds no violation with the 1.84 um halo.

The worst `en` path in `make top` is compared below with the decode
bench's access on the extracted macro plus the inverter's delay from
the top's report.

| corner       | `make top`, `en` to `wl_n[33]` | inverter | macro, from Liberty | decode bench access plus inverter |
|--------------|-------------------------------:|---------:|--------------------:|----------------------------------:|
| tt_025C_0v50 |                      1199.6 ns |  73.2 ns |           1126.4 ns |                         1237.3 ns |
| ss_n40C_0v50 |                      127.6 us |  7.6 us  |            120.0 us |                          132.1 us |

The top is 3.0% and 3.4% faster, because the inverter hands `en_n` an
edge of 18 ns at tt and 1.5 us at ss, against the bench's 90 ns and
9 us. Those edges lie below the grid's first slew, and OpenSTA
extrapolates the tables there without a warning. The worst address
path runs from `addr_n[0]` to `wl_n[6]`, 1267.4 ns at tt and 131.3 us
at ss.

### 4.8 Time step and error control of the decode bench

The decode bench solves its transient with ngspice's sparse solver KLU
(`.option klu`) and a largest time step of a hundredth of the window,
with ngspice's own truncation error control beside the configured
gmin. The step and the error control were chosen by the convergence
study below, on the whole walk of 196 states on the extracted macro
at both signed-off corners. The reference has a largest step of a
thousandth of the window. A candidate had to report no error and keep
the access and the release within 1% of the reference. The lowest high
and highest low levels lie within 0.1 mV of the reference for every
candidate that passed that far, which is 0.02% of VDD. The highest low
of the reference is 0.1 uV to 11 uV, so a bound of 1% of that figure
itself is not applied.

Each row is
`python3 -m agate.macro.decode --netlist build/extracted/agate_decoder_6to64.spice --corner CORNER --steps STEPS --numerics "OPTIONS" --workdir build/study/NAME/CORNER`
on the extracted macro of the layout of f3c2681, which this issue did
not change. The runs with `trtol` and no `klu` were made before the
option was named `--numerics`, as `--trtol`, which wrote the same
`.option` line, and `(none)` stands for `--numerics ""`. The rows
without `klu` ran with ngspice's default solver. Time points and
transient time are from ngspice's
`rusage all` in `decode.log` (the reference's point count is from its
waveform file). The runs shared the 8 cores with up to seven others,
so their times compare only roughly, and the row at ss with `klu` and
a hundredth of the window ran alone on a core.

| steps | options                   | corner       |              access |            release | lowest high, mV | highest low, mV | time points | transient, s |
|------:|---------------------------|--------------|--------------------:|-------------------:|----------------:|----------------:|------------:|-------------:|
|  1000 | `(none)`                  | tt_025C_0v50 |          1165.87 ns |          878.61 ns |        499.9996 |          0.0107 |      132178 |            - |
|   100 | `(none)`                  | tt_025C_0v50 | 1164.14 ns (-0.15%) | 878.30 ns (-0.04%) |        499.9996 |          0.0107 |       14278 |          998 |
|   100 | `klu`                     | tt_025C_0v50 | 1164.14 ns (-0.15%) | 878.30 ns (-0.04%) |        499.9996 |          0.0107 |       14278 |          596 |
|    50 | `klu`                     | tt_025C_0v50 | 1155.60 ns (-0.88%) | 866.48 ns (-1.38%) |        499.9607 |          0.0107 |        7525 |          269 |
|    30 | `klu`                     | tt_025C_0v50 | 1152.29 ns (-1.16%) | 868.08 ns (-1.20%) |        498.3573 |          0.0281 |        5154 |          219 |
|    20 | `klu`                     | tt_025C_0v50 | 1168.67 ns (+0.24%) | 889.44 ns (+1.23%) |        499.2595 |          0.1352 |        4149 |          198 |
|    10 | `klu trtol=1`             | tt_025C_0v50 | 1154.54 ns (-0.97%) | 874.03 ns (-0.52%) |        499.9746 |          0.0206 |        6867 |          359 |
|     5 | `klu trtol=1`             | tt_025C_0v50 | 1154.53 ns (-0.97%) | 874.03 ns (-0.52%) |        499.9746 |          0.0249 |        6733 |          358 |
|    10 | `trtol=0.5`               | tt_025C_0v50 | 1158.95 ns (-0.59%) | 871.80 ns (-0.78%) |        499.9917 |          0.0109 |        8981 |          761 |
|    10 | `klu trtol=2`             | tt_025C_0v50 | 1154.33 ns (-0.99%) | 884.77 ns (+0.70%) |        499.8541 |          0.2144 |        5637 |          287 |
|    10 | `klu method=gear trtol=1` | tt_025C_0v50 | 1151.84 ns (-1.20%) | 876.45 ns (-0.25%) |        499.9996 |          0.0107 |        9366 |          455 |
|  1000 | `(none)`                  | ss_n40C_0v50 |          124.603 us |          89.708 us |        500.0000 |          0.0001 |      132178 |            - |
|   100 | `(none)`                  | ss_n40C_0v50 | 124.472 us (-0.11%) | 89.593 us (-0.13%) |        500.0000 |          0.0001 |       14278 |          985 |
|   100 | `klu`                     | ss_n40C_0v50 | 124.472 us (-0.11%) | 89.593 us (-0.13%) |        500.0000 |          0.0001 |       14278 |          509 |
|    50 | `klu`                     | ss_n40C_0v50 | 123.500 us (-0.89%) | 90.099 us (+0.44%) |        499.8741 |          0.0002 |        7549 |          262 |
|    30 | `klu`                     | ss_n40C_0v50 | 124.270 us (-0.27%) | 89.519 us (-0.21%) |        497.8234 |          0.1516 |        5062 |          216 |
|    20 | `klu`                     | ss_n40C_0v50 | 123.483 us (-0.90%) | 91.655 us (+2.17%) |        491.2692 |         -0.7272 |        3800 |          196 |
|    10 | `klu trtol=1`             | ss_n40C_0v50 | 123.698 us (-0.73%) | 89.657 us (-0.06%) |        499.9829 |          0.0400 |        6660 |          375 |
|     5 | `klu trtol=1`             | ss_n40C_0v50 | 123.632 us (-0.78%) | 89.657 us (-0.06%) |        499.9829 |          0.0960 |        6568 |          361 |
|    10 | `trtol=0.5`               | ss_n40C_0v50 | 123.499 us (-0.89%) | 88.759 us (-1.06%) |        499.9879 |          0.0021 |        8484 |          749 |
|    10 | `klu trtol=2`             | ss_n40C_0v50 | 126.706 us (+1.69%) | 93.658 us (+4.40%) |        497.5047 |          6.0605 |        4329 |          270 |
|    10 | `klu method=gear trtol=1` | ss_n40C_0v50 | 122.994 us (-1.29%) | 88.088 us (-1.81%) |        499.9999 |          0.0001 |        9017 |          422 |

KLU gives the same figures to six digits as the default solver in 40%
to 50% less time, so it is used whatever the step. Every longer step
with ngspice's own `trtol` moves a figure by more than 1%, and so do
`trtol=0.5` and `trtol=2` at a tenth of the window and Gear integration
with `trtol=1`. A tenth or a fifth of the window with
`trtol=1` keeps within 1% on the extracted macro (its access at tt is
0.97% short of the reference), but the same numerics on the schematic
with addresses 3 and 12 (`python3 -m agate.macro.decode --netlist
build/schematic/agate_decoder_6to64.spice --corner tt_025C_0v50
--addresses 3,12 --steps 10 --numerics "klu trtol=1"`) give an access
of 683.6 ns against 696.9 ns at a thousandth of the window, 1.9% short,
and `tests/test_decode.py` fails them against its second deck
(696.83 ns). With a fiftieth of the window that access is 686.9 ns
(1.4% short). Only a hundredth of the window holds every figure within
1%, so the step is unchanged and KLU alone shortens the bench.

## 5. Routed block

The routed block `agate_block` is the decoder's flat netlist, written
from the xschem netlist by `python3 -m agate.block.netlist` with one instance of
every row cell that the decoder does not use (at present `agate_nand2_1`,
`agate_nor2_1`, `agate_aoi21_1` and `agate_oai21_1`), whose pins are
ports of the block. OpenROAD
places and routes it with `flow/agate_block.tcl` on a core of whole rows
and sites, sized from the linked logic cells' area for 50% utilisation
and as near square as the rows allow (18 rows of 93 sites at present),
with a margin of 6 sites and 1 row on each side. `agate_tap_1` serves as
both endcap and tap (`tapcell -distance 14`), and the grid has met1
rails, met4 straps 1.6 um wide every 13.8 um for each supply, and signal
wires on met1 to met5. KLayout then streams its GDS from the DEF and the
cells' own GDS (`flow/stream.py`). `make block` builds it, and the
sign-off's `routed` check runs DRC and LVS on it.

The same netlist in the hd cells of the same functions goes through the
stock sky130hd platform of OpenROAD-flow-scripts (`flow/hd/`), with
synthesis skipped and every repair step that has a switch turned off.
Its core is given as a box (17 rows of 97 unithd sites) worked out in
the same way from the hd cells' area, because the platform's utilisation
option moves the core onto the site grid and loses part of a row.
`make compare-block` runs it and writes `doc/block_comparison.rst`, from
which the table below is taken. It fails when the two blocks' achieved
utilisations (logic cell area over core area) differ by more than 0.01.

| figure                    |  agate |     hd |
|---------------------------|-------:|-------:|
| core area, um2            | 1832.7 | 2063.2 |
| logic cell area, um2      |  919.6 | 1029.7 |
| utilisation               |  0.502 |  0.499 |
| signal wire length, um    | 2544.4 | 2399.8 |

At equal utilisation the agate block's core is 11% smaller than the hd
block's and its cells 11% smaller, while its signal wire is 6% longer,
with more on met2 and met3 and about the same on met1.

## 6. Minimum supply

`make vmin` (`python3 -m agate.studies.vmin`) finds the lowest supply at
which each logic leaf, its nearest hd cell and the macro still work, on
the netlists that `signoff extract` writes, and writes `doc/vmin.rst`.
A supply passes when the operating point of every input vector puts
every output within 0.1 VDD of its rail, and a transient walk that holds
each vector for 1 ms then finds every output within the same bounds at
the end of its window. Each leaf output carries 6 fF and each wordline
20 fF. Supplies lie on a 10 mV grid from 0.05 V to 1.80 V. The operating
points go down from 0.50 V to the first failing supply, which gives the
static floor, and transients then bisect between the floor and 0.50 V.
A cell that fails at 0.50 V is bisected upward to 1.80 V instead, and
no supply is simulated twice. The sweep runs at tt and 25 C and at ss
and -40 C, and finds the static floor alone at sf and fs at -40 C and
125 C. It is not part of CI, which holds the macro at 0.50 V through the
decode bench (section 4.4).

The table gives the minimum supply of each cell at the two signed-off
corners, with what set it (the static floor or the 1 ms window), from
`make vmin` on commit bf6e4d1 (39 minutes on eight cores).

| cell                  | tt, 25 C | set by       | ss, -40 C | set by | hd cell    | hd at tt | hd at ss |
|-----------------------|---------:|--------------|----------:|--------|------------|---------:|---------:|
| `agate_inv_1`         |   0.17 V | static floor |    0.36 V | window | `inv_1`    |   0.28 V |   0.57 V |
| `agate_inv_4`         |   0.17 V | static floor |    0.32 V | window | `inv_4`    |   0.24 V |   0.54 V |
| `agate_nand3_1`       |   0.16 V | static floor |    0.39 V | window | `nand3_1`  |   0.29 V |   0.57 V |
| `agate_nor3_1`        |   0.17 V | static floor |    0.36 V | window | `nor3_1`   |   0.33 V |   0.61 V |
| `agate_nand2_1`       |   0.15 V | static floor |    0.37 V | window | `nand2_1`  |   0.28 V |   0.57 V |
| `agate_nor2_1`        |   0.17 V | static floor |    0.36 V | window | `nor2_1`   |   0.31 V |   0.59 V |
| `agate_aoi21_1`       |   0.18 V | static floor |    0.37 V | window | `a21oi_1`  |   0.31 V |   0.60 V |
| `agate_oai21_1`       |   0.17 V | static floor |    0.37 V | window | `o21ai_1`  |   0.31 V |   0.60 V |
| `agate_decoder_6to64` |   0.17 V | static floor |    0.41 V | window | -          |        - |        - |

The agate leaves reach their static floor at tt, where their transients
still settle within the window, and the window sets every figure at ss,
where their static floors lie at 0.08 V to 0.10 V. The hd cells need
0.24 V to 0.33 V at tt and 0.54 V to 0.61 V at ss, where every one of
them was searched upward, because its output does not reach the bounds
within 1 ms at 0.50 V. The window sets every hd figure. The macro works
down to 0.17 V at tt, set by its static floor, and down to 0.41 V at
ss, set by the window, while its static floor there is 0.16 V. So it
works at 0.50 V at ss with 90 mV of supply to spare.

The table gives the static floor alone at the skew corners.

| cell                  | sf, -40 C | sf, 125 C | fs, -40 C | fs, 125 C |
|-----------------------|----------:|----------:|----------:|----------:|
| `agate_inv_1`         |    0.22 V |    0.10 V |    0.31 V |    0.48 V |
| `inv_1`               |    0.38 V |    0.21 V |    0.07 V |    0.29 V |
| `agate_inv_4`         |    0.22 V |    0.10 V |    0.31 V |    0.48 V |
| `inv_4`               |    0.38 V |    0.20 V |    0.07 V |    0.28 V |
| `agate_nand3_1`       |    0.27 V |    0.13 V |    0.26 V |    0.48 V |
| `nand3_1`             |    0.38 V |    0.22 V |    0.20 V |    0.39 V |
| `agate_nor3_1`        |    0.29 V |    0.19 V |    0.31 V |    0.47 V |
| `nor3_1`              |    0.44 V |    0.30 V |    0.09 V |    0.28 V |
| `agate_nand2_1`       |    0.26 V |    0.12 V |    0.26 V |    0.47 V |
| `nand2_1`             |    0.38 V |    0.22 V |    0.10 V |    0.35 V |
| `agate_nor2_1`        |    0.27 V |    0.14 V |    0.31 V |    0.47 V |
| `nor2_1`              |    0.42 V |    0.26 V |    0.10 V |    0.29 V |
| `agate_aoi21_1`       |    0.27 V |    0.15 V |    0.29 V |    0.49 V |
| `a21oi_1`             |    0.42 V |    0.26 V |    0.10 V |    0.35 V |
| `agate_oai21_1`       |    0.28 V |    0.16 V |    0.29 V |    0.48 V |
| `o21ai_1`             |    0.42 V |    0.27 V |    0.12 V |    0.36 V |
| `agate_decoder_6to64` |   not run |    0.16 V |   not run |    0.48 V |

At fs and 125 C the agate leaves hold their low level only down to
0.47 V to 0.49 V, the same limit that kept the NAND3 at five sites and
the NAND2 at four (section 1). That leaves 10 mV to 30 mV of supply
below 0.50 V, where the hd cells keep 110 mV or more. The AOI21 keeps
the least, in line with its 15.8 mV of level margin at 0.50 V. The sweep judges only the macro's
wordlines, so its internal nets may leave the bounds, and at sf and
125 C its floor of 0.16 V lies below that of its NOR3 (0.19 V).

Operating points of the extracted macro at ss and -40 C converged to
false solutions with ngspice's default abstol, with every wordline near
0.04 V while the circuit decodes, so the sweep's operating points add
`klu itl1=1000 abstol=1e-18` to the configured gmin (design review N1).
A point that came from the transient-op fallback, or that fails the
bounds, is settled by a 100 ms transient from power-up before it
counts. The macro's static floor is bisected between 0.05 V and 0.50 V
instead of swept, because one of its operating points took 4 s to 58 s
at ss and -40 C in trials (design review N3). For the same reason the
macro was not swept at sf and fs at -40 C, where every trial operating
point at sf went through the fallback. That leaves its static floors at
those two corners unmeasured. The second decks of `tests/test_vmin_runs.py`
hold the sweep to its own figures at tt: a DC transfer curve of
`agate_inv_1` at its minimum supply agrees with the sweep's operating
points within 5 mV, and a transient of the macro at its minimum selects
address 45 one window after `en_n` falls.

## 7. Repository layout

The sources and committed views are placed as follows.

| path                   | holds                                                      |
|------------------------|------------------------------------------------------------|
| `cells/<cell>/`        | sheets, symbols and layout script of a leaf or the decoder |
| `agate/characterizer/` | characteriser, SPICE helpers, Liberty and Verilog writers  |
| `agate/macro/`         | layout generator, decode bench and its session with the stand-in, line loads, the macro's characteriser, Liberty and Verilog writers and its Liberty stand-in |
| `agate/block/`         | the routed block's netlist (`netlist.py`) and its area and wire measurement (`stats.py`) |
| `layout/`              | the macro's generated layout Tcl                           |
| `agate/verify/`        | the project's `levels`, licon.9 and poly.7 checks, and the kit's DRC deck on the routed top |
| `agate/studies/`       | hd comparison and the minimum-supply sweep                 |
| `char/`                | corner table, cell functions and index grids, the macro's grid |
| `benches/`             | ngspice decks of the benches                               |
| `flow/`                | place-and-route and GDS streaming of the routed block, the decoder top, block timing |
| `flow/hd/`             | OpenROAD-flow-scripts configuration of the hd block        |
| `signoff/`             | sign-off configuration, locked limits and the pending list |
| `lef/`                 | committed LEF views                                        |
| `lib/`                 | committed Liberty views                                    |
| `verilog/`             | committed Verilog models                                   |
| `doc/`                 | design review, datasheets and reports                      |
| `tests/`               | Python tests                                               |
| `tests/cases/`         | test inputs written by the project                         |
| `tests/fixtures/`      | test files taken from elsewhere                            |
| `tests/faults/`        | planted fault patches                                      |
| `.ci/run`              | CI script                                                  |
| `build/`               | every built view, never committed                          |

The Python package is split by what its modules serve. Corners, cell
functions, arcs and the reduction of results to tables sit in
`agate/characterizer/common.py`, which both the characteriser and the
Liberty writer import, so that neither imports the other back.

## 8. Tools

The tools below must be on `PATH`, and the sky130A PDK must be installed
under `$PDK_ROOT`. The third column gives what the build machine has.

| tool            | required                   | on the build machine | used for                                    |
|-----------------|----------------------------|----------------------|---------------------------------------------|
| ngspice         | 45                         | 45                   | benches and characterisation                |
| Magic           | 8.3                        | 8.3.629              | layout, GDS, LEF and DRC                    |
| Netgen          | any                        | 1.5.321              | LVS, run by `signoff`                       |
| xschem          | 3.4                        | 3.4.7                | schematic netlists                          |
| KLayout         | any                        | 0.30.8               | the kit's DRC deck, GDS of the routed block |
| OpenROAD        | any                        | 26Q2                 | placement, routing and timing of the routed block and the decoder top |
| OpenSTA (`sta`) | any                        | 3.1.0                | Liberty reading, run by `signoff` and the macro's stand-in |
| Yosys           | any                        | 0.69                 | Liberty reading, run by `signoff` and the macro's stand-in |
| Icarus Verilog  | any                        | 13.0                 | Verilog models in the decode bench, tests   |
| Python          | 3.11 or newer, with pytest | 3.11.7, pytest 9.2.0 | benches and tests                           |
| `signoff`       | required                   | installed            | sign-off                                    |

OpenROAD-flow-scripts, installed under `$FLOW_HOME` with its sky130hd
platform, runs the hd block of `make compare-block`, which is not part of
`make check`.

Every tool that the specification names is served on the build machine at
the version it names, so nothing is substituted. OpenSTA there is the `sta`
command (3.1.0) that comes with OpenROAD rather than a package of its own.

## 9. Set-up

On a fresh machine with the tools above, two commands are run from the
repository's root.

```
make          # builds the schematics, layouts, LEF and extracted netlists into build/
make check    # characterisation, routed block, sign-off, then the Python tests
```

`make -j$(nproc)` builds the cells in parallel. `make` also generates the
macro's layout Tcl, runs Magic on the committed copy in `layout/` and
extracts the macro (`make macro`). The macro's Liberty takes about an
hour on 8 cores and is built only by `make macro-liberty`, and
`make macro-views` copies it into `lib/` (section 4.5). `make check` runs
`make liberty verilog` first, which characterises both signed-off corners
and writes the Verilog models into `build/`, and then `make block`. The committed views in
`lef/`, `lib/`, `verilog/` and `layout/` change only through `make views`, which
copies the built ones over them, so that the sign-off's `rebuilt` check
compares the committed files with a separate build. `make compare`
writes the hd comparison. `make compare-block` runs the same block
netlist in hd cells through the stock sky130hd platform of
OpenROAD-flow-scripts (`$FLOW_HOME`) into `build/hd/`, and writes the
area and wire length of both routed blocks to `doc/block_comparison.rst`.
`.ci/run` installs the Python packages and any missing Debian package,
checks the tools and their versions, and runs the build, the
characterisation, the routed block and `make check` from a clean clone
with an empty `HOME`. It prints the core count, the wall time of each step
and, at the end, the pending list. `make check` prints the wall time of
each of its parts as well (section 11). With `--tools-only` it stops
after the tool check.

## 10. Sign-off and checks

`make check` builds the routed block (section 5), runs
`signoff run signoff/decoder.toml` (`make signoff-decoder`) and
`signoff run signoff/library.toml` (`make signoff-library`),
then the macro's Liberty stand-in (`make standin`, section 4.6), the
routed top and the kit's DRC deck on its GDS (`make top` and
`make top-drc`, section 4.7), the line loads (`make loads`), the
project's licon.9 and poly.7 checks (`make rules`) and the Python
tests. Some tests read the sign-off's run folders under `build/signoff/`
rather than run the same simulation again, so `make test` follows
`make signoff`. Only a run whose last
line is `SIGNOFF PASS` is signed off. While the pending list holds a row,
the run ends with `SIGNOFF OPEN`, which is not a sign-off.

The sign-off run includes the `levels` bench (`python3 -m agate.verify.levels`),
which holds the operating point of every input vector of each extracted
logic cell within 0.1 VDD of its rail at 0.50 V, at tt, ss, ff, sf and fs
and at -40 C and 125 C. It also runs the `leaf_delay` deck
(`benches/leaf_delay.sp`) at both signed-off corners, which holds the
rise and the fall of every multi-input leaf into four `agate_inv_1`
inputs to at most 25 us for each input, and for B1 of the AOI21 and
OAI21 at each side state that passes it. The `leaf_leakage` deck
(`benches/leaf_leakage.sp`) reports the supply current of every input
state without a limit. It is a bench of `signoff/library.toml`, but no
row uses it, so the sign-off does not run it and says so in a note.
`tests/test_leaf_benches.py` runs it at tt and 125 C against a second
deck. signoff runs ngspice in its HSPICE mode
(`ngbehavior=hsa`), and a plain run of the same deck can differ by a few
percent, so the cells' notes and `tests/test_leaf_benches.py` pass
`-D ngbehavior=hsa` to ngspice when they run a deck themselves. The
tests' decks also take the configured gmin. Without it, the second deck
of the NOR3 delay gave a rise 5.8% faster than the `leaf_delay` figure
that the sign-off judges, and the test now reads that figure from the
sign-off's own run instead of running the deck again.

The library's planted faults are patches under `tests/faults/` that the
`faults` check applies to a copy of the project. `nand3_inner_cut` cuts
the NAND3's stack between B and C, and `aoi21_pin_swap` and
`oai21_pin_swap` swap the A1 and B1 pin labels of the AOI21 and OAI21.
`lvs` of the cell must fail on each.

Every simulation of the sign-off, and the characteriser, runs with
`gmin=1e-18` from the `[spice]` table of
`signoff/library.toml`. ngspice's default gmin of 1e-12 S puts 0.5 pA
across every reverse-biased junction at 0.5 V, which is more than a
whole cell's leakage at 25 C.

The licon.9 check (`python3 -m agate.verify.licon9`) keeps every poly contact
0.11 um from PSDM on each cell's GDS, alone and between two taps, because
neither the kit's KLayout deck nor Magic's rules check it against the
implant that mask hints draw.

The poly.7 check (`python3 -m agate.verify.poly7`) holds every
source/drain length to at least 0.25 um on the GDS of each cell, of the
macro and of the routed block. It measures each diffusion edge that
faces a gate square to the gate's edge, as the kit's older KLayout deck
(`sky130A.lydrc`) does, so a step in the diffusion beside a gate counts.
The deck that signoff's `drc` runs (`sky130A_mr.drc`) does not code
poly.7, and Magic's rules report no error for a diffusion step 0.15 um
beside a gate. `make rules` gives 0.265 um as the least length in the
library.

`make check` also runs `signoff run signoff/decoder.toml`, which holds
the decoder's layout (DRC, LVS, extraction, LEF, originality and the
committed Tcl, LEF and Verilog model against fresh ones), the `logic` check of its
extracted netlist at both corners and the decode bench on it. The
configuration sets the logic check's time a vector to 200 us, because
the macro has no Liberty there, and the slowest access at ss is 124.5 us
into 20 fF where the check loads each wordline with 1 fF. At 300 us
the check took most of the 2-core CI budget. It also gives the check its vectors:
the 64 addresses in Gray order with `en_n` low and then with `en_n`
high, which is every input vector once. The check's own sample of 300
steps never selected 13 of the wordlines, which it cannot then judge.
Its planted fault `decoder_wrong_group` (`tests/faults/`) wires row 21's
NOR3 to `pb_n[5]` in a copy of the generator, and `lvs` of the macro must
fail on it. `make loads` then holds every internal net of the extracted
macro to its driver's `max_capacitance` (section 4.3).

## 11. CI budget

CI must end within 60 minutes on 2 to 8 cores, and the project's own
target is 40 minutes on 2 cores. The table gives the wall time of each
step of `.ci/run` and of each part of `make check` on a clean clone of
8afc9a1 with an empty `HOME`, on 2 cores (`rm -rf ../main-ci2 && git
clone -q . ../main-ci2 && cd ../main-ci2 && HOME=$(mktemp -d) CI=true
taskset -c 0,1 bash .ci/run`) and then on 8 cores (the same without
`taskset`, in `../main-ci`). Nothing else ran on the machine during
either run.

| step                                                         |           2 cores |           8 cores |
|--------------------------------------------------------------|------------------:|------------------:|
| install and tool versions                                    |               7 s |               6 s |
| build: leaves, macro layout, GDS, LEF, extraction            |              32 s |              17 s |
| leaf Liberty, two corners                                    |             100 s |              40 s |
| routed block                                                 |              28 s |              25 s |
| decoder sign-off (`make signoff-decoder`)                    |            1462 s |             975 s |
| of which `spec`, decode sessions with the stand-in's toggles |             596 s |             592 s |
| of which `logic`, 129 vectors at both corners                |            1446 s |             961 s |
| library sign-off (`make signoff-library`)                    |             118 s |              61 s |
| stand-in, top, top DRC, loads, licon.9 and poly.7            |              19 s |              20 s |
| tests (517, one skipped)                                     |             287 s |             238 s |
| total                                                        | 2053 s (34.2 min) | 1382 s (23.0 min) |

The same runs on a8d0e7c took 2268 s on 2 cores and 1670 s on 8. Of the
change since, only the poly.7 check (1 s in `make rules`) and its 15
tests add to what CI runs. Why the later runs were faster was not looked
into, and the spread between runs of one commit was not measured.

Signoff runs `spec` and `logic` side by side, so on 2 cores the
decoder sign-off takes about half their CPU time together, and `logic`
alone holds it for 1446 s. That check is signoff's, with the project's
129 vectors at 200 us each, and is left as it is. The decode sessions
of `spec` were cut by the KLU solver (section 4.8), and the library
sign-off from 224 s to 67 s on 2 cores at 9190d08, mostly because the `levels`
bench, which signoff runs at both signed-off corners, now loads the
models without `.lib` (about 10 s less for each of its 40 ngspice
sessions). The same change took the leaf Liberty from 90 s to 54 s.
The 224 s and 90 s are from a 2-core run of `.ci/run` at 596d7ac,
whose decode bench still had candidate numerics of section 4.8 that
were not kept. In the working tree, `taskset -c 0,1 python3 -m pytest
-q tests` took 249 s before the change and 175 s after it. The
minimum-supply tests took the 2-core test step from 172 s at 9190d08 to
298 s, mostly for three runs of the extracted macro in
`tests/test_vmin_runs.py`.
