=============
Design review
=============

The plan was reviewed before any design work by reviewers who had no part
in it and were given only the requirements and the plan. The search was
split by kind of failure (ordinary operation, limits and mode changes,
budgets). Concrete cases were worked through the plan with short ngspice 45
runs at schematic level, the budgets were recomputed, and only faults that
a failing case shows were reported. This gave ten findings (F1 to F10), and
the plan was then fixed. A second review read the plan and the
requirements without simulating and gave three more cases (S1 to S3). A
change to the architecture is reviewed the same way before it is built.
The resizing of the NAND3 and NOR3 changed the template's rule that
cells use met1 only for their rails. A third review read the four-site
NOR3 with its met1 strap and the NAND3 at L = 0.18 um against the
requirements and the plan, with ngspice runs on the extracted cells and
``signoff`` runs of DRC and abutment, and gave four cases (R1 to R4).
The NAND3 case of R3 came from an OpenROAD pin-access run instead.
The characteriser was reviewed the same way once it first passed the
sign-off, with ngspice runs, OpenSTA and patched copies of the code, and
gave seven cases (C1 to C7). The decode bench, the block netlist
converter, the block measurement and the block flows were reviewed the
same way once they first passed, with ngspice, OpenROAD, faulty netlists
and patched copies of the code, and gave nine cases (D1 to D9).
The plan of the macro (its structure, floorplan, timing views and
budgets) was reviewed the same way once the leaves were signed off, with
ngspice runs on a 64-row netlist of the extracted leaves with lumped wire
capacitance, and gave five cases (M1 to M5).
The macro's floorplan, wiring plan and generator interface were reviewed
the same way before the layout existed, with Magic and KLayout runs on
test patterns drawn at the plan's coordinates and a capacitance
extraction of the lines, and gave eight cases (L1 to L8). That plan had
two predecoder units a row under five rows of line drivers. The
generator was written while the review ran, and the predecoder became
one chain a row (NAND3, ``agate_inv_1``, ``agate_inv_4``) when two units
a row could not be wired within the 20 tracks. Each case was then
checked on the layout as built. The layout as built was reviewed once
more, with OpenROAD placing it beside stand-in latch rows, the kit's
KLayout deck on the macro abutted by leaves on every side, ngspice runs
of the coupled lines and patched copies of the generator, and gave five
cases (L9 to L13).
The macro's timing views were checked while they were built, with
ngspice trials of the characteriser's numerics on the extracted macro,
draft files run through ``signoff run --only liberty,arcs`` and OpenSTA
on the routed block, which gave five cases (T1 to T5).
The plan of the variants and the CI budget was reviewed the same way
once the macro was signed off, by a reader of the requirements, the plan
and the help of ``signoff``, who probed a draft configuration with
``signoff validate`` and gave five cases (V1 to V5). The variants then
became generated macros signed off at the transistor level.
The minimum-supply sweep was checked while it was built, with ngspice
trials of operating points and transients on the extracted macro at ss
and -40 C, which gave three cases (N1 to N3).
The NAND2, NOR2, AOI21 and OAI21 were checked while they were sized and
drawn, with ngspice runs of schematic candidates and of the extracted
cells, Magic and ``signoff`` runs, and the routed block with each as a
spare instance, which gave four cases (P1 to P4).
A report on the cells, the abutment array and the routed block, with
the kit's KLayout rule poly.7 as its older deck codes it, gave one more
case (K1).

1. Findings
===========

The table gives each failing case with its severity, the fix or the reason
for none, and the test or run that covers it. Where the covering part is
not built yet, the work that will bring it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 30 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - At fs and 125 C, the three off ``pfet_01v8`` pull-ups of a NAND3
       at L = 0.15 um leak enough to hold its low output at 0.446 V, so no
       wordline asserts. A uniform L = 0.30 um cures that but leaves an
       inverter's high at 0.395 V and a folded NOR3's at 0.280 V at sf
       and -40 C.
     - high
     - Static levels are held from -40 C to 125 C at five process corners,
       and the pull-up length is chosen per cell, together with the rise
       at ss and -40 C. The NAND3 pull-ups are at L = 0.18 um instead of
       the planned 0.30 um. The schematic-level deck
       ``benches/nand3_pullup_length.sp`` gave a high of 0.228 V at sf
       and -40 C with L = 0.30 um and a low of 0.446 V at fs and 125 C
       with L = 0.15 um, while L = 0.18 um gave 0.498 V high and 30 mV
       low. The NOR3 has one series pull-up stack at L = 0.15 um in place
       of two folded stacks, and its low level at fs and 125 C is 24 mV
       on the extracted cell.
     - The ``levels`` bench and the ``leaf_delay`` rise rows inside
       ``signoff run signoff/library.toml``, on every landing.
   * - F2
     - Characterising the macro with one transient per grid point takes
       about 512 settled windows of 1.3 s to 10 s each. That is 20 to 100
       minutes a point and hours for a 3 by 3 grid at two corners.
     - high
     - Arcs are grouped into classes that share a path. Every arc is
       simulated at its table's centre point and one arc of each class on
       the whole grid, and the other entries are scaled from the class
       table and labelled as scaled. The grid is at most 3 slews by
       2 loads, and the work is split by class and corner.
     - ``make macro-liberty``: 67 minutes on 8 cores for both corners.
       Direct runs at the grid's far corner, listed in each file's
       header, agree within 4%, and the writer refuses more than 5%
       (``test_scaled_entry_just_past_five_percent_of_its_direct_run_is_refused``).
   * - F3
     - On 2 cores the budgeted steps add up to 83 minutes before the
       macro's own sign-off, which must simulate at least 1,792 settled
       edges.
     - high
     - The 2-core column is the design target. CI prints the core count
       and the wall time of each step. An 8-row stub of the macro times
       ``signoff run --only logic,arcs`` before the full macro Liberty is
       written, and the budget is rebuilt from that figure.
     - Step times and core count are printed by ``.ci/run``. The stub
       was dropped (M2), and the check was timed on the whole macro
       with draft files instead (M1, README section 4.6).
   * - F4
     - A minimum-supply search by downward transient sweep needs 8 to 25
       supplies of 128 vectors. It takes about 58 minutes at ss and over
       2 hours at tt, past the bench's 30 minutes.
     - high
     - Operating points find the static floor, and transients only bisect
       between it and 0.50 V. CI holds the macro at 0.50 V through
       ``decode``, and the sweep is a make target.
     - ``make vmin`` writes ``doc/vmin.rst``. ``test_static_floor_sets_minimum``,
       ``test_window_sets_minimum`` and the other search tests of
       ``tests/test_vmin.py`` count the runs and fail on a supply
       simulated twice. The macro's floor is bisected instead of swept
       (N3).
   * - F5
     - At ss, -40 C and 0.50 V the hd inv_1 reaches 0.29 V of 0.45 V after
       1 ms and the hd nor3_1 only 0.11 V. A search that only goes down
       from 0.50 V gives no hd figure at ss.
     - high
     - A cell that fails at 0.50 V is searched upward to 1.80 V, and is
       reported as above 1.80 V if it fails there too.
     - ``test_hd_inverter_misses_the_window_at_ss_and_passes_higher``,
       ``test_failing_window_at_start_searches_upward`` and
       ``test_never_passing_stops_at_ceiling``. Every hd cell went
       upward at ss in ``make vmin`` (``doc/vmin.rst``).
   * - F6
     - Verilog delays taken from tt (0.99 us) lie outside the ss tables
       (97 us), and every cell is judged at both corners.
     - high
     - Each ``specify`` delay is a min:typ:max triple with typ from the tt
       table and max from the ss table. The first leaf confirms with
       ``signoff run --only liberty`` that the check reads it this way,
       and a 'tool:' row records it if not. The check accepts the
       triples at both corners, so no 'tool:' row was needed.
     - The ``liberty`` check of ``signoff run signoff/library.toml`` on
       every landing, and ``tests/test_characterize.py``, which reads
       the table entry behind each delay.
   * - F7
     - The stack study's two benches were to agree within sampling error.
       The spread figure from 300 samples has about 4.2% standard error,
       so two correct benches would pass all 12 comparisons only about 1%
       of the time.
     - medium
     - The two figures must agree within three combined standard errors,
       each bootstrapped from its own bench's samples.
     - Not built yet. Comes with the stack study.
   * - F8
     - ss at -40 C is not the slowest corner. A wordline asserts in
       130 us at fs against 112 us at ss, and releases in 36.3 us at sf
       against 30.6 us at ss.
     - medium
     - sf and fs at -40 C are characterised from a make target and
       ``decode`` runs there too. The datasheet states that ss does not
       bound them.
     - ``make liberty CORNER=...`` builds the skew-corner Liberty, and
       ``make decode CORNER="sf_n40C_0v50 fs_n40C_0v50"`` runs ``decode``
       on the decoder's schematic there. It gave an access of 97.9 us at
       sf against 73.1 us at ss, and a release of 61.2 us at fs against
       46.9 us at ss, so ss bounds neither. The datasheet and the
       extracted macro's run are not built yet.
   * - F9
     - A single tap at the start of a row reaches 14.9 um, not 28 um. The
       predecoder rows (about 14.4 um) and the dual-port rows (about
       20 um) would then break LU.2 and LU.3.
     - medium
     - Every diffusion lies within 14 um of a tap contact in its own row.
       A row wider than 14 um gets a tap at each end, and taps are at most
       28 um apart.
     - Magic's full DRC in ``signoff run`` checks the latch-up rules on
       every leaf placed between taps, and on the routed block, whose
       rows have ``agate_tap_1`` at both ends and every 27.6 um. The
       macro's rows come with the macro layout.
   * - F10
     - The macro had no schematic, so ``signoff extract``, which matches
       against one, could not write its netlist. ``decode``, the vmin
       sweep and the Liberty then had nothing to simulate.
     - medium
     - The macro gets an xschem hierarchy (top, predecoder and row sheets)
       written apart from the layout generator.
     - The sheets in ``cells/agate_decoder_6to64/``. The ``decode`` row of
       ``signoff run signoff/decoder.toml`` is judged on their netlist at
       both corners on every landing, and the block converter's tests
       simulate the flattened netlist against the Verilog model. LVS and
       the extracted ``decode`` come with the macro layout.
   * - S1
     - With ``en_n`` high and ``addr`` at 5, one edge sets ``addr`` to 6
       and drives ``en_n`` low. The enable arrives through strong inverters
       while ``pa_n[5]`` is still rising through one weak NAND3 pull-up
       loaded by eight NOR3 inputs and 150 um of met2. ``wl_n[5]`` pulses
       low before ``wl_n[6]`` asserts, and a write lands in row 5. A change
       of ``addr`` while ``en_n`` is low does the same. ``decode`` looks
       only at settled outputs, and combinational arcs give OpenSTA
       nothing to check.
     - high, because a row that was not addressed is overwritten and no
       planned check sees it
     - ``addr`` must be stable from before ``en_n`` falls until after it
       rises, and the ``decode`` bench must fail on any pulse on an
       unselected wordline. Both are written into the decoder's pending
       row. The bench fails a wordline that is high in the judged states
       on both sides of an input edge and dips under 0.9 VDD in between.
       On the schematic netlist, with the address moving as ``en_n``
       falls, no row pulsed at tt or at ss in the eight address changes
       of the walk 5, 6, 4, 5, 7, 8, 0, 63. The extracted macro, with
       its met2 lines, is still to be run the same way.
     - ``decode`` in ``signoff run signoff/decoder.toml``, and
       ``test_address_moving_after_the_enable_pulses_the_old_row`` and
       ``test_pulse_on_an_unselected_wordline`` in
       ``tests/test_decode.py``.
   * - S2
     - Input poly contacts sit between the diffusions. Held 0.19 um from
       a 0.52 um NMOS by licon.14, a contact spans at least 0.945 um to
       1.115 um, and a PSDM strip starting at 1.045 um overlaps it by
       0.07 um where licon.9 asks for 0.11 um of spacing. Magic models the
       rule as 0.235 um from contact to P diffusion, so its DRC passes.
     - high, because the implant mask breaks a foundry rule in every
       logic cell and the DRC does not see it
     - The PSDM strip starts at 1.230 um, which keeps 0.125 um of
       enclosure around the P diffusion and 0.115 um to the contact. The
       tap swaps the implant only around its own ties and keeps the
       0.38 um bands that the rows share over each rail.
     - The licon.9 spacing check (``make rules``, part of ``make check``)
       on each cell's GDS, alone and between two taps in both flips, with
       its tests in ``tests/test_licon9.py``.
   * - S3
     - The dual-port variant has no port table, select signal, enable
       polarity or rule for a read and a write requested together. With
       read address 5 and write address 9 both enabled either may win, so
       the wrong row can be written. The AOI22 multiplexer inverts the
       address, and taking its output as true turns address 5 into row 58.
       No sign-off configuration holds the variant.
     - medium, because the variant is not built and its pending row keeps
       it out of every release until it has its own sign-off
     - The variant gets a port and truth table that covers a read and a
       write together, a Verilog model, and a sign-off configuration of its
       own with LVS and an exhaustive ``decode`` over both ports. These are
       listed in the dual-port pending row.
     - Not built yet. Comes with the dual-port decoder.
   * - R1
     - The four-site NOR3's C contact sits 0.18 um from the cell edge, so
       its NPC ends 0.08 um from it. A mirrored NOR3 beside it leaves an
       NPC gap of 0.16 um, and ``agate_inv_4`` one of 0.215 um, both
       under the 0.27 um of npc.2, and the abutment check fails.
     - high, because the library's sign-off fails
     - The template draws a full-width NPC strip from 0.845 um to
       1.220 um in every cell but the tap, so that neighbouring NPC
       merges. Every diffusion contact keeps 0.09 um from it.
     - The ``abutment`` and ``drc`` checks of ``signoff run
       signoff/library.toml``, on every landing.
   * - R2
     - The single NOR3 stack at L = 0.15 um leaks more than two stacks at
       0.18 um. Over its eight input states the mean supply current at
       tt grows from 2.37 pA to 4.30 pA at 25 C and from 607 pA to
       1604 pA at 125 C. The NAND3 with all inputs high goes from 1.77 pA
       to 3.06 pA at 25 C and from 478 pA to 1613 pA at 125 C.
     - medium, because leakage is the macro's weak figure
     - Accepted as a trade. The NOR3's rise at ss is 1.8 times faster and
       its area is half, and the one longer stack tried (L = 0.16 um)
       misses the 25 us rise. Both cells' notes give the figures per
       state. These figures were taken at ngspice's default gmin, which
       adds 0.5 pA across each reverse-biased junction. With the gmin of
       1e-18 that every simulation now uses, the NOR3's mean is 3.28 pA
       at 25 C and 1603 pA at 125 C, and the NAND3's all-high state
       1.56 pA and 1612 pA.
     - The ``leaf_leakage`` bench of ``signoff/library.toml`` reports
       every state at both corners on every landing, and the energy
       study will report the macro's leakage.
   * - R3
     - The NOR3's A and C pins could each be reached only on the 1.19 um
       track, so two met1 stubs arriving from the left on that track
       would cross. The NAND3's inputs ended just above the 0.85 um track
       and 0.12 um short of its Y strap, so a router reached them only
       between tracks.
     - low, because a router can still reach every pin off the track
       grid, at the cost of met1 tracks
     - The NOR3's C pin reaches down over the 0.85 um track, so its
       inputs sit on the 0.85, 1.19 and 1.53 um tracks. The NAND3's
       inputs reach down over the 0.85 um track.
     - An OpenROAD ``pin_access`` and routing run on every logic cell in
       both row orientations, kept outside the project, found an access
       point on both track grids for every pin. The routed block
       (``make block``) routes every pin of its 155 cells on every
       landing, and the ``routed`` check runs its DRC and LVS.
   * - R4
     - The README's cell table, the NOR3 test case netlist and the NAND3
       width bound still described the earlier cells. With Magic's
       0.055 um contact spacing for the drawn ``pmos`` layer, four sites
       leave NAND3 pull-ups of at most 0.16 um, not 0.17 um.
     - low
     - The README, ``tests/cases/levels/agate_nor3_1.spice`` and the
       NAND3's notes were brought up to date. The plan's sections 4, 5
       and 9.3 still describe folded NOR3 stacks and met1 only for rails,
       and this table and the README carry the change.
     - This table.
   * - C1
     - At fs and -40 C, agate_inv_1 with a falling input of 81 us slew
       into 1 fF has a delay of -9.4 us, because the output trips long
       before the input's midpoint. The characteriser refused every
       delay that was not positive, so the skew corners could not be
       built.
     - medium
     - Negative delays are kept, as Liberty allows. A transition that
       is not positive is still an error.
     - ``make liberty CORNER="sf_n40C_0v50 fs_n40C_0v50"`` and a test
       of both cases in ``tests/test_characterize.py``.
   * - C2
     - Two load grids that end at the same load gave two templates of
       one name, and the later one silently replaced the other, so a
       cell's 6 fF entry was read at 12 fF by OpenSTA and the Verilog
       writer.
     - medium, once a second grid ends at 48 fF
     - Template names hold the whole load grid, the writer refuses two
       grids of one name and the reader refuses a template defined
       twice.
     - ``tests/test_characterize.py``.
   * - C3
     - With abstol at 1e-18 in every simulation, 22 of 50 agate_inv_1
       transients at 1.8 V stopped with "timestep too small".
     - medium, because the energy study reaches 1.8 V
     - Only gmin is set (1e-18). The default abstol moved the NOR3's
       leakage at ss by 0.4% against abstol at 1e-18.
     - The ``arcs`` leakage items of ``signoff run``, which compare
       each state at the configured gmin.
   * - C4
     - The time step was a thousandth of the window, so a retry with a
       four times longer window moved entries, for example agate_inv_1's
       fall energy at 10 ns and 48 fF by 45%, and the tables depended on
       the retry history.
     - medium
     - The step is taken from the first window and kept on every retry.
       Entries near zero (small negative fall energies) still move by a
       few percent with any change of numerics, which the 1% of the
       rebuilt check may catch on another machine with another ngspice
       build.
     - The ``rebuilt`` check of ``signoff run`` on every landing.
   * - C5
     - At fs and 125 C the static low of agate_inv_1 is 24.8 mV and of
       the NAND3 30.3 mV, more than the 5 mV from the rail that an edge
       had to reach to count as settled, so every falling edge failed.
     - low, because no hot corner is characterised yet
     - An edge is settled within 1% of VDD of the after state's own
       operating point, which the leakage run already solves.
     - ``test_settling_just_past_its_bound``.
   * - C6
     - A table entry was taken from whatever side states were present,
       so a result missing the slowest side state gave a faster delay
       without an error.
     - low
     - Each entry must hold every side state that passes the edge.
     - ``test_missing_table_point_fails``.
   * - C7
     - The tests read the committed Liberty and Verilog files, so
       patched copies of the code with the leakage states swapped, the
       pin capacitance halved or the max_capacitance limit at the first
       slew passed them.
     - medium
     - The tests write both views from the characteriser's results with
       the current code, and test the energy, capacitance and limit
       code with unequal values in both orders. Copies of the four
       patches above (the fourth swaps the Verilog rise and fall) and
       five more (half the load's C V^2, the capacitance unit doubled,
       settling against the rail, the limit from the first slew row
       alone, the limit from rising outputs alone) each fail at least
       one test. The two limit patches passed until a test of the
       output pin's limit was added.
     - ``tests/test_characterize.py``.
   * - D1
     - After ``en_n`` rose, the old row was judged only for crossing
       mid-supply once in the whole window. A netlist whose ``wl_n[5]``
       dipped to 0.35 V just after the address moved from 5 to 6 passed
       with no error.
     - medium, because the bench is the check against pulses on rows
       that are not addressed
     - Each stretch between two judged states is judged apart. A
       wordline that keeps its value over a stretch stays within its
       band, and one that changes crosses mid-supply once.
     - ``test_dip_on_the_old_row_after_the_address_moves`` and
       ``test_dip_before_en_n_reaches_mid_supply``.
   * - D2
     - The walk counted up from 0, so no address group ever stepped from
       0 to 2. A schematic without the B pull-up of a NAND3 leaves
       ``pa_n[0]`` floating low at address 2 and passed the whole walk at
       both corners.
     - medium, because an error common to schematic and layout passes
       LVS and only ``decode`` can catch it
     - The walk first steps both address groups together through every
       single-bit change in both directions, so that each NAND3 pull-up
       raises its line alone once, then visits the other addresses
       (65 in all).
     - ``test_default_walk_turns_on_each_pull_up_alone`` and
       ``test_open_nand3_pull_up_fails_when_a_group_steps_from_0_to_2``
       with the planted ``tests/faults/nand3_open_pullup.patch``.
   * - D3
     - Both flows asked for 50% utilisation, but the hd platform moved its
       core onto the site grid and lost most of a row, so the agate block
       ended at 0.519 and the hd block at 0.553. The agate core then read
       5% smaller, where at equal utilisation it is about 11% smaller.
     - medium, because the comparison is a reported result
     - Both cores are given as boxes of whole rows and sites, for 50% of
       each block's logic cell area (0.501 and 0.499). The comparison
       fails when the two achieved utilisations differ by more than 0.01.
     - ``make compare-block`` and ``tests/test_blockstats.py``.
   * - D4
     - ``signoff`` held only the error count, so a walk shortened to
       eight addresses still passed the ``decode`` row.
     - low, because a shortened walk needs a change of the bench's code
     - The spec row ``decode_combinations`` holds the judged
       combinations of ``addr`` and ``en_n`` at 128 or more.
     - ``signoff run signoff/decoder.toml`` and
       ``test_default_walk_reaches_every_combination``.
   * - D5
     - The second deck of the access-delay cross-check took its load
       from the bench's own setting, so a bench with no wordline load
       passed it.
     - low
     - The second deck states its own 20 fF.
     - ``test_access_delay_agrees_with_a_second_deck``.
   * - D6
     - The bench's own model, temperature and option lines were tested
       only at tt, and a bench that always loaded tt or dropped gmin
       passed. signoff's runs use its own header and were not affected.
     - low, because the skew-corner decode runs use these lines
     - Tests of the header at ss and of signoff's header in its place.
     - ``test_own_header_follows_the_corner``.
   * - D7
     - Patched copies that ignored ngspice's exit status, missed "no
       convergence", dropped the check of a row that must stay low, or
       dropped any of six netlist checks of the converter passed every
       test, and so did copies of the block measurement that ignored the
       DEF's units, the row count of a row array, ENDCAP cells or the
       SHIELD form of a route. The stay-low check cannot trigger in the
       protocol's walk.
     - low
     - Tests for each. The stay-low check stays, because the judgement
       does not depend on the walk, and is tested on a synthetic walk.
     - ``tests/test_decode.py``, ``tests/test_block.py`` and
       ``tests/test_blockstats.py``.
   * - D8
     - The README gives the address change half a window after ``en_n``
       rises, and a bench with a quarter window passed every test.
     - low
     - A test of the default timing.
     - ``test_default_setup_is_half_a_window``.
   * - D9
     - The power wiring of the comparison counted the DRC fill wires under
       the via stacks as length (66.2 um of met2 in the agate block),
       while the signal wiring counted patches as none.
     - low
     - DRC fill wires are patches with no length in both sections.
     - ``tests/test_blockstats.py``.
   * - M1
     - The ``arcs`` check re-simulates the 1,792 edges of the macro's 448
       arcs on the whole extracted macro. One settled edge took 5 s to
       24 s at ss and -40 C and 6 s to 8 s at tt, so the check would take
       84 to 184 minutes on 2 cores and the characteriser's centre points
       48 to 105, against the 60 minutes of CI.
     - high
     - The macro's Liberty is built and signed off whole by make targets
       outside CI, with their run time and commit recorded. A 'tool:'
       pending row holds the measured cost, and CI runs the smallest own
       stand-in: OpenSTA and Yosys read the committed Liberty, and one arc
       of each class is simulated again within 5% or 2 ps.
     - Draft runs of ``signoff run --only liberty,arcs`` measured 13.9 s
       a transient at tt and 66 s at ss, and the whole check projects to
       9.6 to 22 hours on 8 cores, so ``make macro-signoff`` has not been
       run whole. The 'tool:' row ``decoder_timing:arcs`` holds the cost,
       and ``make standin`` runs in CI, with its tests in
       ``tests/test_macro_timing.py``.
   * - M2
     - An 8-row stub of the macro (230 devices) costs 7 to 15 times less
       per edge than the whole macro, because an edge costs in proportion
       to the devices and not to the arcs, so scaling the stub by its arc
       count understates the check 5 to 10 times.
     - high
     - The stub is dropped, and timing is measured on the whole extracted
       macro.
     - The draft runs of M1 and the characteriser's runs, all on the
       whole extracted macro.
   * - M3
     - On the template's 0.46 um grid the 20 vertical predecode and
       enable lines need 20 sites (9.20 um), and with 71 rows the macro
       is 1,555 um2, over the 1,524 um2 core of the routed block of the
       same netlist.
     - medium
     - The lines run on met2 at the via-limited 0.34 um pitch (15 sites,
       about 1,215 um2 at 74 rows), or on met2 and met3.
     - The macro is drawn with its lines on met2 at 0.34 um and is
       17 sites wide (the 20 lines and the two supply straps), 82 rows
       high and 1,526.2 um2 inside its boundary. The routed block of the
       same netlist, which now holds the line buffers of M5, has a core of
       1,813.0 um2 (``make block``). ``signoff run signoff/decoder.toml``
       gives 1,604.2 um2 for the layout's bounding box, which includes
       the N-well and rails past the boundary. ``tests/test_macro_layout.py``
       holds the pitch and the outline.
   * - M4
     - With gmin at 1e-18, ngspice's gmin and source stepping both fail on
       the decoder over its extracted leaves (1,038 devices) at sf and fs
       at -40 C. Its transient-op fallback left every wordline at 0.36 V
       to 0.37 V at sf and 22 of them at 0.18 V to 0.43 V at fs. The
       decode bench judged that point and reported 127 errors at sf (64
       levels at 0 ns and 63 pulses in the first window) and 44 at fs,
       while on the schematic the operating point converged. At
       ss, -40 C and 0.35 V an operating point puts every wordline at
       0.209 V while the circuit decodes.
     - medium
     - The decode bench holds its first state for one window before the
       first judged state and judges nothing in that window, and its
       report says whether the operating point came from the fallback.
       The minimum-supply sweep settles such a point by a transient.
     - ``test_wordlines_wrong_before_the_first_state_pass``,
       ``test_wordlines_still_wrong_at_the_first_state_fail`` and
       ``make decode-leaves CORNER="sf_n40C_0v50 fs_n40C_0v50"``, which
       gives no error at either corner on the same netlist.
       ``test_macro_decodes_statically_at_ss_and_0v35`` and
       ``test_macro_point_from_the_fallback_is_settled_by_a_transient``
       run the sweep's static check on the extracted macro there (N1).
   * - M5
     - Each predecode line carries 21 fF to 33 fF (eight NOR3 inputs and
       about 150 um of met2), past the NAND3's ``max_capacitance`` of
       19.0 fF at ss, and its rise of 87 us to 132 us lies past the
       NOR3's last slew point of 81 us.
     - low
     - Every internal net of the extracted macro stays within its
       driver's ``max_capacitance`` at both corners, by a buffer or a
       stronger predecoder drive, and the limit is never raised.
     - ``make loads`` (``python3 -m agate.macro.loads``) and
       ``test_extracted_macro_is_within_every_limit``, which read the
       extracted macro and both Liberty files. See L1 for the loads as
       extracted.
   * - L1
     - A pair of ``agate_inv_1`` does not buffer a predecode line enough.
       Of the 36.6 fF to 43.7 fF of wire on each ``pa_n`` line, 31 fF to
       37 fF couples to its two neighbours at 0.34 um, so ``pa_n[7]``
       carries 51.0 fF to 53.1 fF at ss against the inverter's
       ``max_capacitance`` of 48 fF. Neighbouring lines switch in opposite
       directions when the address steps by one.
     - high
     - Each line is driven through an ``agate_inv_1`` and an
       ``agate_inv_4`` (192 fF), and the load check counts every coupling
       capacitor in full. As built the lines carry 31 fF to 62 fF.
     - ``make loads`` and ``test_extracted_macro_is_within_every_limit``
   * - L2
     - With 15 rows below the array, array row 0 is flipped, with VPWR at
       its bottom. A latch array whose first row is unflipped, as
       OpenROAD starts a core, would put its VGND rail against the
       macro's VPWR rail at the shared edge.
     - medium
     - 18 rows lie below the array, so array row 0 is unflipped with VGND
       at its bottom, like a core's first row. The README gives the
       parity and each wordline's track.
     - ``test_array_starts_with_an_unflipped_row``,
       ``test_wordline_pins_leave_their_own_rows``
   * - L3
     - The plan set no fixed boundary for the macro, so Magic's LEF would
       take the N-well and rails past the edges (8.20 um wide, off the
       site grid). The leaves' ``agate::finish`` drops LU.2, LU.3 and
       nwell.4 from its DRC count and writes a site and symmetry.
     - medium
     - ``agate::finish_block`` sets ``FIXED_BBOX`` to the rows' boundary,
       writes CLASS BLOCK with no site, and counts every Magic rule. The
       make rule fails unless that count is 0.
     - ``signoff`` ``lef`` on the macro (SIZE 7.82 by 195.16 um); the
       ``AGATE DRC 0`` line of ``make macro``
   * - L4
     - In the 8 array rows on ``pa_n[1]`` the A input's via pad and its
       jog leave a notch 0.10 um wide on one net, which Magic and KLayout
       both flag as met1.2.
     - low
     - Wires overlap by half their width at every bend, a via near its
       contact shares one rectangle with it, and any gap under 0.14 um
       between two pieces of one net is filled.
     - ``signoff`` ``drc`` on the macro (Magic and the kit's deck);
       ``test_notches_are_filled``
   * - L5
     - The planned bar of ``en`` puts four via1 on adjacent tracks at one
       height, whose met2 pads are 0.08 um apart and whose met1 pads leave
       0.02 um notches.
     - low
     - As built ``en`` takes two adjacent tracks, and the gaps between
       the pieces of one net are filled as in L4.
     - ``signoff`` ``drc`` on the macro
   * - L6
     - The generator's own check compares only shapes of different nets,
       so it passes L4 and L5. An mcon at the 1.19 um crossing of a NAND3
       input grows the li to 0.12 um from the Y li, and a lone mcon pad is
       under the met1 minimum area.
     - low
     - Every contact is placed wholly inside its pin's li, every contact
       is joined by a run or a via pad, and the generated script runs
       Magic's full DRC, whose count must be 0. The generator's own check
       stays a quick filter for different nets.
     - ``signoff`` ``drc`` on the macro; the ``AGATE DRC 0`` line of
       ``make macro``
   * - L7
     - Two line drivers on adjacent tracks can never share a driver row,
       because their four vias need a span of 1.38 um in y and only
       1.36 um fits between the rails.
     - low
     - There are no driver rows as built. The generator keeps the met2
       pads of different nets on adjacent tracks 0.46 um apart in y in
       every row, and orders two nets that share a track.
     - ``test_generated_layout_is_clean_by_its_own_check``; ``signoff``
       ``drc`` on the macro
   * - L8
     - The array rows contact the NOR3 pins at fixed points, so nothing
       fails when a leaf's pin moves. A folder option of the generator
       either enters the committed Tcl or is checked but never used.
     - low
     - A fixed contact that does not lie on its pin is an error. The Tcl
       names no option of the generator, and leaf layouts are always read
       from ``build/mag``.
     - ``test_moved_leaf_pin_fails``, ``test_leaf_of_wrong_height_fails``,
       ``test_leaf_of_part_site_width_fails``; ``signoff`` ``rebuilt``
   * - L9
     - The macro's GDS had none of the template's full-width LVTN, NSDM
       and PSDM strips, because Magic saves mask hints empty in a .mag
       and the macro loads its leaves from ``build/mag``. With an endcap
       tap at the right edge the kit's deck gave 13 lvtn.2 and 13 nsdm.1
       errors in the rows with a three-site slot, and more with leaves
       below. Magic found none, and the macro alone is clean.
     - high
     - The generated script loads each leaf and sets its mask hints
       again (``agate::leaf``) before placing it. The leaves' own
       scripts set them through the same procedure, and their GDS is
       unchanged.
     - ``signoff`` ``drc`` on the macro. The reviewer's ring of leaves
       around the macro, run again on the fixed GDS with the kit's
       KLayout deck, gave no marker at the macro's edges (35 before), and
       its two nwell.2a markers lie between the ring's own cells. The
       ring is a probe, not a test of the project.
   * - L10
     - The supply straps were 0.26 um wide, and the kit needs 0.28 um of
       met2 under a via2, so ``pdngen`` could not drop 41 vias from met3
       stripes onto the macro and ``check_power_grid`` failed for both
       supplies.
     - high
     - Both straps are 0.28 um wide, widened outward, so their spacing
       to the outer lines is unchanged. The met1 rails stay out of the
       supply pins, because a latch array in the same template joins
       them by abutment.
     - ``signoff`` ``lef`` and ``drc`` on the macro;
       ``test_lines_keep_the_via_limited_pitch``
   * - L11
     - The generator accepts pieces of one net that Magic and KLayout
       reject: two pads 0.065 by 0.060 um apart on a diagonal, and a
       filler that leaves a 0.075 um neck.
     - low
     - None in the generator. Pieces of one net can be closer than the
       space wherever a third piece joins them, so only the merged
       shapes can be judged, and Magic's full DRC judges them in the
       generated script. ``make`` fails unless its count is 0.
     - the ``AGATE DRC 0`` line of ``make macro``; ``signoff`` ``drc``
   * - L12
     - The NOR3's met1 strap and the li1 joins in the chains and rows
       were fixed numbers, so a leaf whose Y pin moved or narrowed left
       a join open with no error, and a LEF cut off partway was read.
     - low
     - The strap is read from the NOR3's LEF, every li1 join must touch
       both pins that it joins, and a LEF whose MACRO has no END is an
       error.
     - ``test_moved_leaf_pin_fails``, ``test_join_that_misses_its_pin_fails``,
       ``test_cut_leaf_lef_fails``
   * - L13
     - Nothing states that the macro sits with its bottom on a VGND
       rail. Placed one row up, every rail it abuts shorts VGND to VPWR.
     - low
     - The README gives the orientation and each wordline's height.
     - ``test_array_starts_with_an_unflipped_row``
   * - T1
     - ngspice reaches the operating point of the extracted macro at ss
       and -40 C only through its transient-op fallback, which leaves it
       in states that are not settled. Leakage taken from such points
       ranged from 0.2 pA to 3.5 nA across addresses.
     - medium
     - Leakage is the supply current over the last tenth of each window
       whose wordlines have settled within 1% of VDD, the mean over the
       windows with ``en_n`` high and low.
     - ``test_leakage_is_the_mean_of_settled_windows_by_en_n``,
       ``test_a_window_ending_with_no_supply_current_is_refused``
   * - T2
     - With ngspice's default integration and truncation tolerance and a
       largest step of a fiftieth of the window, the wordline's
       transition came out 136 ns where a tight tolerance gave 77.5 ns
       (``addr[0]`` to ``wl_n[33]`` at tt), far outside the arcs check's
       5%.
     - high
     - Gear integration with ``trtol=0.15`` and ``reltol=1e-3``, the
       options of the check's own decks. A largest step of a twentieth
       of the window gave the same figures to 0.1%.
     - ``make standin`` in CI, whose 28 entries agree within 0.43%
   * - T3
     - signoff's ``arcs`` check drives each wordline's side inputs
       through histories before the edge, 29 transients a wordline in
       the drafts, besides its table points and capacitance samples, so
       the whole check projects to 9.6 to 22 hours on 8 cores.
     - high
     - The whole timing run is left to ``make macro-signoff``, which has
       not been run, and the 'tool:' row ``decoder_timing:arcs`` holds
       the cost. ``make standin`` stands in for it in CI.
     - README section 4.6, ``tests/test_macro_timing.py``
   * - T4
     - The arcs check compares one arc's rise plus fall energy with the
       supplies' energy over both edges of its input, 49.96 fJ for
       ``addr[0]`` to ``wl_n[0]`` at tt. An address edge moves two
       wordlines, so a file that split the edge's energy between its two
       arcs would be half of that.
     - medium
     - Each address arc carries the whole energy of its edge, 49.7 fJ in
       the committed file there, and the header says that a power tool
       adding every switching arc counts an address edge twice.
     - The draft run of M1; ``test_energy_by_hand``
   * - T5
     - A timing model from the leaves' Liberty with the routed block's
       wires, timed by OpenSTA, gave delays 10% to 29% and fall
       transitions up to 43% shorter than the extracted macro, because
       the block's lines are not the macro's.
     - medium
     - The macro's Liberty is characterised by arc classes on the
       extracted macro, not written by OpenSTA.
     - ``make block-timing``; README section 4.5
   * - V1
     - The block kind of ``signoff`` times every mode at a slow corner
       with maximum RC and a fast one with minimum RC. Only tt and ss at
       0.50 V exist for the leaves and the macro, so a variant built as
       a block of leaves around the macro cannot be timed.
     - high
     - The dual-port variant is a generated macro in a configuration of
       kind cells, like the single-port macro.
     - The dual-port variant's configuration, which comes with that
       variant
   * - V2
     - A block needs a buffer or inverter at every port that switches.
       ``ra``, ``wa`` and the enables meet select gates and the 64
       wordlines meet only macro pins, so all 78 ports fail, and an x1
       gate cannot drive a 13 fF to 20 fF address pin within its slew at
       ss.
     - high
     - As V1. Inside the variant every net stays within its driver's
       ``max_capacitance``.
     - ``make loads`` on the variant, which comes with that variant
   * - V3
     - With write priority, a write that starts during a read moves the
       address while the merged enable stays asserted. At ss, from
       ``ra`` = 1 to ``wa`` = 62, row 63 asserts in 94.2 us through
       ``addr[2]`` while row 1 releases in 93.0 us through ``addr[0]``,
       so a wrong row is written unless 1.2 us of 94 us holds.
     - high
     - A simultaneous request asserts no row. The merged enable negates
       before any selected bit moves and asserts after the selected
       address settles, and a port switch is simulated on the extracted
       variant with the decode bench's pulse rule.
     - The port-switch walk of the variant's decode bench at tt and ss,
       which comes with that variant
   * - V4
     - The 2-core steps of ``.ci/run`` added to 48 minutes. The decode
       bench's largest step alone held it near 15 minutes, so six leaves
       and a variant left 7 to 9 minutes of the 60.
     - medium
     - A convergence study kept the decode bench's largest step at a
       hundredth of the window, because every longer step or looser
       tolerance moved a figure by 1% or more, and added the KLU solver.
       The stand-in's toggles run in the decode bench's sessions, the
       project's decks load the model files without ``.lib``, and tests
       that repeated a CI run read its output. ``.ci/run`` took 38.0
       minutes on 2 cores, with signoff's ``logic`` check holding 31 of
       them. The variant's cost is measured when it lands.
     - README section 4.8 (the convergence study) and section 11 (the
       budget table), from the 2-core run of ``.ci/run``
   * - V5
     - The routed top kept a 0.92 um halo around the macro, so the taps
       placed beside it left 0.54 um between the two N-wells against the
       1.27 um of nwell.2a. The kit's KLayout deck gave 328 nwell.2a
       errors on the top's GDS.
     - medium
     - The top's halo is 1.84 um, and the same deck gives no error.
     - ``make top-drc`` in CI
   * - N1
     - With gmin at 1e-18 and ngspice's default abstol of 1 pA, operating
       points of the extracted macro at ss and -40 C converged to false
       solutions without an error. At 0.50 V, address 1 with ``en_n`` low
       gave every wordline near 0.059 V. At 0.35 V, address 1 gave every
       wordline near 0.041 V, and with abstol at 1e-18 alone addresses 1,
       2 and 63 still gave every wordline near 0.04 V.
     - high
     - Operating points of the sweep add ``klu itl1=1000 abstol=1e-18``,
       with which five trial vectors at 0.35 V and at 0.50 V gave the
       right levels on the wordlines printed, and the test's four vectors
       at 0.35 V give all 64 right. A point that fails the bounds, or that came from the
       transient-op fallback, is settled by a 100 ms transient from
       power-up before it counts. Transients keep the default abstol,
       because 1e-18 stops them at 1.8 V.
     - ``test_macro_decodes_statically_at_ss_and_0v35`` and
       ``test_macro_point_from_the_fallback_is_settled_by_a_transient``
   * - N2
     - ngspice writes its convergence notes to stderr and the echoed
       vector markers to stdout, which is buffered when it goes to a
       file. In a log of five operating points, the fallback of the
       fifth vector was written beside the fourth.
     - medium
     - The sweep runs ngspice under ``stdbuf -o0 -e0``, and a rerun of
       the same deck put the fallback beside its own vector.
     - ``test_fallback_leaves_vector_unsettled`` (the parser), and the
       run logs of ``make vmin``
   * - N3
     - One operating point of the macro at ss and -40 C took 4 s to 58 s
       (five vectors at 0.35 V, with the options of N1). A downward sweep
       of about 30 supplies of 128 vectors would take about 10 hours on
       one core at that corner alone.
     - medium
     - The macro's static floor is bisected between the grid's bottom and
       0.50 V, which assumes that once its levels fail they fail at every
       lower supply. Each supply that its transients probe also gets the
       operating points of all 128 vectors. The leaves keep the downward
       sweep.
     - ``test_bisected_floor_matches_the_sweep`` and
       ``test_bisected_floor_runs_operating_points_before_each_window``
   * - P1
     - A NAND2 of three sites holds pull-ups of at most L = 0.15 um. Its
       low output at fs and 125 C with both inputs high is 120 mV, and
       narrower pull-ups of 0.42 um to 0.64 um still give 54 mV to 98 mV.
     - medium
     - The NAND2 is four sites wide, one more than the kit's, with
       pull-ups of L = 0.17 um and 29.5 mV of margin.
     - ``levels_nand2_1`` of ``signoff/library.toml``
   * - P2
     - At the template's height, li1 cannot join the AOI21's two outputs
       or the OAI21's inner pull-down node and outputs in four sites. The
       contact row would rise 5 nm to 25 nm past the 1.120 um that
       licon.9 allows.
     - low
     - Both cells join those nets in met1, as the NOR3 does, which takes
       met1 tracks over the cells from the router. The cells stay at the
       kit's four sites.
     - the ``routed`` check, on the block that holds each cell as a spare
       instance with every pin a port
   * - P3
     - Schematic candidates without drain and source areas gave edges up
       to a fifth faster than the same sizes with them (the AOI21's rise
       at ss, 16.2 us against 20.5 us), enough to pass a size that misses
       25 us.
     - medium
     - Every committed candidate carries areas of 0.29 um times its
       width, as the NAND3's do, and the rows of ``leaf_delay`` hold the
       extracted cells.
     - the ``leaf_delay`` rows of ``signoff/library.toml``
   * - P4
     - The ``leaf_delay`` deck reuses one measure vector for every stage,
       and a measure that fails keeps the value of the stage before. A
       run at tt with the hd cells in place of the NAND2, NOR2, AOI21
       and OAI21, whose slowest edges outlast the 3 us window, printed the
       stage before's figures for each stage that did not cross (the
       NOR2's B figures for the AOI21's A1).
     - high
     - Each stage unsets the vectors before it measures, so a stage whose
       output never crosses prints an empty figure, which the sign-off
       cannot read as met. No run of the agate cells had a failed measure.
     - ``test_stage_that_never_switches_prints_no_figure``
   * - K1
     - The AOI21's N diffusion was 0.42 um high under B1 and 0.52 um
       under the A1 and A2 stack. Its step faced the A1 gate 0.15 um
       away, under the 0.25 um source/drain length of poly.7. The report
       counted it once in the cell, 29 times in the abutment array and
       once in the routed block. ``signoff run`` passed it, because its
       KLayout deck does not code poly.7 and Magic's rules report no
       error there.
     - high
     - The B1 pull-down is 0.52 um, so the diffusion has no step. No
       step fits in the 0.28 um between the B1 and A1 gates. The worst
       level margin stays 15.8 mV. ``python3 -m agate.verify.poly7``
       (``make rules``) checks the rule on the cells, the macro and the
       routed block.
     - ``tests/test_poly7.py``; ``make rules``
