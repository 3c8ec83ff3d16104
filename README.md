# agate-decode

agate is a library of near-threshold static CMOS standard cells for the
sky130A PDK at a 0.5 V supply. It serves the 6-to-64 row decoder
`agate_decoder_6to64`, which will be assembled from these cells and will
drive the wordlines of latch-array register files in an always-on island.
Every leaf has at most three series devices, with `nfet_01v8_lvt`
pull-downs and `pfet_01v8` pull-ups, on a template row 2.38 um high with a
0.46 um site. The kit's `sky130_fd_sc_hd` cells serve only as the point of
comparison.

## 1. Cells

The library holds the cells below. Each is built from its xschem schematic
and its Magic layout script.

| cell                                           | function                      |
|------------------------------------------------|-------------------------------|
| `agate_inv_1`                                  | Y = !A                        |
| `agate_inv_4`                                  | Y = !A, four fingers          |
| `agate_nand3_1`                                | Y = !(A & B & C)              |
| `agate_nor3_1`                                 | Y = !(A \| B \| C)            |
| `agate_tap_1`                                  | ties VPB to VPWR, VNB to VGND |
| `agate_fill_1`, `agate_fill_2`, `agate_fill_4` | filler                        |

The decoder macro and its dual-port variant, the other leaves (NAND2,
NOR2, AOI21, OAI21, AOI22 and OAI22), the cells' Liberty and Verilog
timing, the routed block and the minimum-supply, stack and energy studies
are not built yet. Each of them is a row of the pending list,
`signoff/pending`.

## 2. Repository layout

The sources and committed views are placed as follows.

| path              | holds                                                        |
|-------------------|--------------------------------------------------------------|
| `cells/<cell>/`   | schematic, symbol, layout script and Verilog model of a leaf |
| `agate/`          | Python package of the project's benches                      |
| `benches/`        | ngspice decks of the benches                                 |
| `signoff/`        | sign-off configuration, locked limits and the pending list   |
| `lef/`            | committed LEF views                                          |
| `doc/`            | design review, datasheets and reports                        |
| `tests/`          | Python tests                                                 |
| `tests/cases/`    | test inputs written by the project                           |
| `tests/fixtures/` | test files taken from elsewhere                              |
| `tests/faults/`   | planted fault patches                                        |
| `.ci/run`         | CI script                                                    |
| `build/`          | every built view, never committed                            |

## 3. Tools

The tools below must be on `PATH`, and the sky130A PDK must be installed
under `$PDK_ROOT`. The third column gives what the build machine has.

| tool            | required                   | on the build machine | used for                                    |
|-----------------|----------------------------|----------------------|---------------------------------------------|
| ngspice         | 45                         | 45                   | benches and characterisation                |
| Magic           | 8.3                        | 8.3.629              | layout, GDS, LEF and DRC                    |
| Netgen          | any                        | 1.5.321              | LVS, run by `signoff`                       |
| xschem          | 3.4                        | 3.4.7                | schematic netlists                          |
| KLayout         | any                        | 0.30.8               | the kit's DRC deck, GDS of the routed block |
| OpenROAD        | any                        | 26Q2                 | placement and routing of the routed block   |
| OpenSTA (`sta`) | any                        | 3.1.0                | Liberty reading, run by `signoff`           |
| Yosys           | any                        | 0.69                 | Liberty reading, run by `signoff`           |
| Python          | 3.11 or newer, with pytest | 3.11.7, pytest 9.2.0 | benches and tests                           |
| `signoff`       | required                   | installed            | sign-off                                    |

Every tool that the specification names is served on the build machine at
the version it names, so nothing is substituted. OpenSTA there is the `sta`
command (3.1.0) that comes with OpenROAD rather than a package of its own.

## 4. Set-up

On a fresh machine with the tools above, two commands are run from the
repository's root.

```
make          # builds every view into build/ and the committed LEF
make check    # sign-off, then the Python tests
```

`make -j$(nproc)` builds the cells in parallel. `.ci/run` installs the
Python packages and any missing Debian package, checks the tools and their
versions, and runs both commands from a clean clone with an empty `HOME`.
It prints the core count, the wall time of each step and, at the end, the
pending list. With `--tools-only` it stops after the tool check.

## 5. Sign-off

`make check` runs `signoff run signoff/library.toml`. Only a run whose last
line is `SIGNOFF PASS` is signed off. While the pending list holds a row,
the run ends with `SIGNOFF OPEN`, which is not a sign-off.
