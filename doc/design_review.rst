Design review
=============

Every finding of the plan's design review is listed here with its failing case, severity, the fix and the test or run that covers it. A part that is not built yet names the issue that builds it, and its row stays on ``signoff/pending`` until then. The second review of the plan added four cases (R1 to R4), entered below in our own words. The changes made for them were reviewed once more, by one reader given only the requirements and the changed plan, and that reader's findings are RV1 to RV5. The routed block was reviewed by one reader given only the block issue, the plan, and the block and frame notes as first written, and that reader's findings are B1 to B8. The stage chosen by the stress study was reviewed by one reader given the study's requirements, the plan and the change, and its findings are S1 to S5. The planted faults come next, then the findings R19-1 to R19-5 of the review of the redraw of ``ovel_lsup_1`` on that stage, then the findings L1 to L5 of the review of the loop whose answer becomes the library's cell, and last the plan's fourth review (RL1 to RL4) with the findings RR1 to RR14 of the review of the rested latch.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - A VDD NWell band across the whole cell leaves no room for a VDDH well 1.8 um (NW.b1) away, so no thick-oxide PMOS fits.
     - The band is cut into a piece at each side and over the thin-oxide PMOS. The VDDH well sits between, 1.8 um from every piece and 2.04 um from the sides. ``ovel/frame.py`` refuses a well that breaks either distance.
     - ``signoff run signoff/ovel.toml``: drc and abutment pass for ``ovel_lsup_1`` beside ``sg13g2_inv_1``, ``sg13g2_dfrbp_1`` and ``sg13g2_fill_1``. ``tests/test_frame.py`` holds wells 5 nm inside each distance, which are refused. The minimum width is in ``doc/frame.md``.
   * - DR2
     - high
     - At VDDH 3.3 V a full-swing latch node overshoots the 3.3 V thick-oxide gate limit, and a loop that ignores stress favours the small PMOS that make it worse.
     - Stress becomes a fourth loop criterion and a bench with a zero-margin row; an unmet margin stays pending with the measured overshoot.
     - ``benches/stress.sp`` with ``ovel stress`` as its post script: the rows ``stress`` and ``stress_switches`` in ``signoff/ovel.toml`` (tt and ss, VDDH 3.0 and 3.3 V) and ``signoff/ovel_fast.toml`` (ff). ``ovel_lsup_1`` misses by 549 mV at tt and VDDH 3.3 V, and both rows stand on ``signoff/pending`` with the measured figures (``ovel:spec:stress``, ``ovel_fast:spec:stress``). The datasheet gives the overshoot and the highest VDDH that meets the limits (2.74 V at tt). ``tests/test_stress.py`` holds every row of ``limits/devices.toml`` 5 mV inside and past its limit. ``ovel size`` measures the stress margin of every candidate at tt and ss and chooses only a point no worse than the start in it; ``tests/test_search.py`` holds a candidate better in delay, energy and area but worse in margin, which is not chosen, and one with a negative margin, which is not chosen when the start's margin is not negative.
   * - DR3
     - medium
     - A thick-oxide NMOS at L = 0.45 um passes a limit that the specification states only from 0.6 um.
     - The generators refuse thick-oxide NMOS below 0.6 um and PMOS below 0.5 um. The limits file will carry each row's conditions.
     - ``tests/test_devices.py``: a thick-oxide NMOS at 0.59 um is refused and one at 0.60 um is drawn; a PMOS at 0.495 um is refused. ``tests/test_sizing.py`` refuses a sizing at 0.59 um. ``limits/devices.toml`` states L of 0.6 um (NMOS) and 0.5 um (PMOS) on the thick-oxide gate rows, and ``tests/test_stress.py`` fails an NMOS at 0.59 um and a PMOS at 0.49 um with a legal 3.0 V on the gate and passes them at 0.60 and 0.50 um. ``sg13g2_LevelUp``, drawn at 0.45 um, fails the check on this count (``doc/stress.md``).
   * - DR4
     - medium
     - signoff drives a 3.3 V input from 0 to vdd, so a thick-oxide PMOS gated by it never turns off.
     - Every 3.3 V pin states its levels in the configuration.
     - ``ovel_lsup_1`` has no 3.3 V input; its output X states its levels in ``signoff/ovel.toml``, and its Liberty ties X to VDDH and A to VDD. ``signoff run signoff/ovel.toml``: logic passes for ``ovel_lsup_1`` against both Liberty files and the Verilog model. The cells with ISO, CLK and 3.3 V A inputs are not drawn yet (``plan:cell:ovel_lsupiso_1``, ``plan:cell:ovel_isolo_1``, ``plan:cell:ovel_isohi_1``, ``plan:cell:ovel_clk4ph_1``).
   * - DR5
     - medium
     - signoff holds each vector 6 ns, while the floating shifter's OUT settles only after its second sampling phase.
     - ``step_ns = 1000`` and ``start`` values for the floating nodes.
     - Not yet built: ``ovel_fls`` (``plan:cell:ovel_fls``).
   * - DR6
     - medium
     - A 12 V junction row passes the floating shifter near 11.9 V, though 12 V is only a typical value.
     - The junction row is 11 V, our own derating, and the shift range follows from it.
     - ``limits/devices.toml`` holds the junction row at 11 V with a note that it derates a typical value, and ``tests/test_stress.py`` runs it 5 mV inside and past. The shift range waits for ``ovel_fls`` (``plan:cell:ovel_fls``).
   * - DR7
     - medium
     - The loop scored ss at VDDH 3.0 V, while the contention row judges ss at 3.3 V; overshoot and non-overlap are worst at the fast end, which tt and ss never see.
     - Candidates are gated on the contention point, and stress and non-overlap also run at ff in a second configuration.
     - The contention row runs in ``signoff/ovel.toml`` on ss at VDDH 3.3 V (``benches/contention.sp``) and passes. ``signoff/ovel_fast.toml`` runs the stress rows at ff (VDD 1.32 V, VDDH 3.3 V, -40 C) in CI and characterises nothing; its cost is in ``doc/ci_time.md``. Every loop candidate must switch at the contention point and at sf and fs, -40 C and 125 C, before it is scored; ``tests/test_loop.py`` rejects a candidate that fails at one point only, for each point. Non-overlap at ff waits for ``ovel_clk4ph_1`` (``plan:bench:clk4ph``).
   * - DR8
     - high
     - The loop fault rebuilt the whole default run in CI, 12 min on 2 cores that the budget did not hold.
     - The fault runs the patched loop on the start point alone, and CI time is measured on all cores and under ``taskset -c 0,1``.
     - The ``[[fault]]`` ``unextracted_loop`` in ``signoff/ovel.toml`` patches the loop to score the schematic, builds by running it on the start alone (``ovel size --start-only``) and is caught by ``ovel recheck``, which fails on delay (2.2 %), energy (4.6 %) and wiring (100 %) against tolerances of 0.5, 0.5 and 1 % (``doc/loop.md``). ``doc/ci_time.md`` records ``make test`` and ``signoff run`` on 8 cores and on 2.
   * - DR9
     - medium
     - ``differential_evolution`` at its default popsize and with polish runs 5.6 to 11 times the budgeted evaluations.
     - popsize, maxiter, ``polish=False`` and the weights live in ``limits/loop.toml``; the default is exactly 48 evaluations.
     - ``tests/test_search.py`` counts exactly 48 evaluations of a stub objective for the default settings and refuses generations = 4 (60) and popsize = 3 (72).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - The plan's VDDH bar ran from y = 0.50 to 7.06 um, across the VDD rail. A power-grid via stack on the VDD rail lands Metal2 on the bar and joins 1.2 V to 3.3 V, and only a block that happens to place a stripe there shows it.
     - Fixed in the frame: no cell Metal2 comes within 0.50 um of any rail centre, so the bar stays in one half (the upper half in ``ovel_lsup_1``), and signals cross the VDD rail on GatPoly.
     - ``tests/test_frame.py`` checks every Metal2 of the cell against all three rails. In the routed block (``make block``, ``doc/block.md``) a VDD TopMetal1 stripe with its rail via stacks passes over the bars of two copies of each cell and a VSS stripe over the other two, and ``signoff run signoff/ovel.toml`` passes routed DRC and LVS on it. ``tests/test_block.py`` checks that placement refuses a bar off the stripe.
   * - R2
     - medium
     - The contention point (ss, 125 C) is not the hardest one for the pull-downs: slow NMOS against fast PMOS at -40 C is. In a schematic probe at VDD 1.08 V and VDDH 3.3 V, pull-downs of 3 um with latch PMOS of 0.45 um switched at the contention point and stuck at sf, -40 C.
     - ``signoff/ovel_skew.toml`` runs the contention row at tt, sf and fs, each at -40 C and 125 C, with VDD 1.08 V and VDDH 3.3 V. The loop gate uses the same points.
     - ``signoff run signoff/ovel_skew.toml`` passes for ``ovel_lsup_1`` (pull-downs of 3.6 um, latch PMOS of 0.30 um). ``ovel size`` gates every candidate on the contention bench at sf and fs, -40 C and 125 C, and ``tests/test_loop.py`` rejects a candidate that fails at one of them.
   * - R3
     - high
     - The block flow may buffer a 3.3 V net with a 1.2 V kit cell, which routed DRC and LVS accept while the thin gate is destroyed.
     - Keep every 3.3 V net don't-touch with no port buffering, and fail the block if a kit cell pin is on a 3.3 V net.
     - ``make block`` marks every net on a VDDH-domain pin don't-touch before the flow's first repair, buffers no port, and fails when ``python3 -m ovel thick-nets`` finds a kit cell pin or a 1.2 V pin on a 3.3 V net of ``6_final.v``. ``tests/test_block.py`` runs that check on a clean netlist and on cases with a kit buffer, a kit gate and a shifter input on an output net, which must fail. The block's final netlist had no fault.
   * - R4
     - medium
     - No row bounds static supply current, so a stage that rests with 8 to 40 uA from VDDH passes every planned row.
     - Rows ``static_vdd`` and ``static_vddh`` bound the current from each supply at 100 nA in both settled input states, at tt and ss in ``signoff/ovel.toml`` and at tt, sf and fs, -40 C and 125 C, in ``signoff/ovel_skew.toml``. The loop rejects a candidate over the bound at tt or ss.
     - ``benches/static.sp``; ``tests/test_loop.py`` rejects a loop candidate 1 nA past the bound; ``tests/test_benches.py`` checks the worse state is taken in both orders and a current just past 100 nA is reported as such. ``ovel_lsup_1`` draws at most 6.2 nA (VDD, sf, 125 C) in ``signoff run signoff/ovel_skew.toml``.

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - RV1
     - high
     - One 100 nA static bound for every cell fails the current-mirror shifter of the first release, which draws static current by its topology with A high, and would make every loop candidate of it infeasible.
     - Every spec row names its cell (``cell = "ovel_lsup_1"``), and each cell gets its own bench and rows. A mirror cell states its own bound, measured and given in its datasheet.
     - ``signoff run`` on both configurations checks that each row's bench holds its cell. The mirror cell's rows come with it (``plan:cell:ovel_lsupcm_1``).
   * - RV2
     - medium
     - The benches drive A from 0 to vdd and settle two states. An isolation cell, whose A is a 3.3 V input, would sit with a thick PMOS half on, and the ISO states would never be settled.
     - Each cell's static bench lists all of its settled input states, ISO included, each driven at its own domain's level. Contention and lowest-VDD rows only exist for cells with a 1.2 V input.
     - Not yet built: the isolation-clamped shifter and the isolation cells (``plan:cell:ovel_lsupiso_1``, ``plan:cell:ovel_isolo_1``, ``plan:cell:ovel_isohi_1``).
   * - RV3
     - medium
     - Signals that cross the VDD rail on GatPoly carry resistance (about 110 ohm on the X jumper of ``ovel_lsup_1``) that a capacitance-only extraction drops, and the error grows with the output width.
     - Both configurations extract with ``parasitics = "rc"``, so the netlist that the spec rows and the characterisation simulate holds the poly resistance. Output stages of larger drives are to keep X off poly.
     - ``signoff run signoff/ovel.toml``: pex reports 42 resistors of wiring for ``ovel_lsup_1``. The larger drives are not drawn yet (``plan:cell:ovel_lsup_2``, ``plan:cell:ovel_lsup_4``).
   * - RV4
     - medium
     - With the bar in one half and cells placed either way up, one VDDH stripe per row pair misses half of the bars, and a Metal3 stub across the VDD rail can meet the power grid's via stack there.
     - VDDH Metal3 stripes run in every row, inside each bar's window, the block script joins every bar shape, and no VDDH shape on any layer comes within 0.50 um of a rail centre. A cell with a bar in each half lists VDDH in ``joined``.
     - ``block/pdn.tcl`` draws a VDDH Metal3 stripe in the middle of every row, 1.49 um from each rail centre, and ``block/shifters.tcl`` joins every bar of every shifter with a Via2, refusing a bar that no stripe crosses and a VDDH stripe within 0.50 um of a rail. ``tests/test_block.py`` covers both halves, a stripe just under the via's height, a stripe 1 nm inside the rail clearance and the empty list. In the routed block, shifters stand N and FS, ``check_power_grid`` reports every VDDH shape connected, and routed DRC and LVS pass.
   * - RV5
     - low
     - Static current was judged only at VDD 1.08 V and at tt and ss, while leakage is largest with VDD at 1.32 V and hot.
     - ``signoff/ovel_skew.toml`` runs the static rows at VDD 1.08 V and 1.32 V, -40 C and 125 C, at tt, sf, fs and ff.
     - ``signoff run signoff/ovel_skew.toml``: the worst is 16.6 nA from VDD at ff, 1.32 V, 125 C, which a separate ngspice deck on the same extracted netlist also gave.

Review of the block
-------------------

The routed block and the frame change it forced were reviewed by one reader given only the block issue's requirements, the plan, and the block and frame notes as first written. The reader saw no code and ran nothing. Its findings are B1 to B8.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - B1
     - high
     - The frame kept ThickGateOx 0.43 um from the top and bottom sides only. Two of our cells side by side, in any flip, fail TGO.e where their oxide faces across the side less than 0.86 um apart.
     - The frame keeps ThickGateOx 0.43 um from every side and refuses a cell that does not (``frame.check_oxide``). ``ovel_lsup_1`` keeps 2.86 um on the left and 1.00 um on the right.
     - ``tests/test_frame.py`` checks the drawn cell, and a box 5 nm inside the margin on each of the four sides, which must fail. signoff's abutment check places every side-by-side pair in every flip.
   * - B2
     - high
     - Only VDD stripes passed over the bars, so a cell Metal2 within reach of a VSS rail's via stack was never shown in the block.
     - Two copies of each cell stand under a VSS stripe. Every cell Metal2 is kept 0.50 um from all three rail centres across the whole cell width.
     - ``tests/test_frame.py`` checks every Metal2 of the cell against all three rails. ``make block`` and ``signoff run signoff/ovel.toml``: routed DRC and LVS pass with two copies under each kind of stripe.
   * - B3
     - medium
     - A 3.3 V input of a later cell (ISO, CLK, the isolation cells' A) left open passed the 3.3 V net check, which only asked outputs to reach a block pin.
     - The generated top gives each VDDH-domain input a block input pin of its own, and ``ovel thick-nets`` fails every 3.3 V net that reaches no block pin.
     - ``tests/test_block.py`` with a probe cell that has a 3.3 V input: on its pin it passes, on an internal net and on a tie cell it fails.
   * - B4
     - medium
     - The fixed die holds a limited number of shifters under the stripes, and a wide cell with its bars in different columns cannot be placed.
     - The die holds 28 shifters under each kind of stripe, 14 row cells at four copies, and placement stops naming the stripe kind that ran out. ``doc/block.md`` states both limits.
     - ``tests/test_block.py``: four shifters fit in a three-row case and the fifth fails, and a cell whose second bar lies outside the stripe is refused.
   * - B5
     - medium
     - The kit cells beside the shifters were found with a query that was not kept, and only bottom-to-bottom junctions between our cells had been placed.
     - ``make block`` writes ``build/block/neighbours.txt`` with ``block/neighbours.py``. A pair under VDD meets top to top and a pair under VSS bottom to bottom. The neighbours are reported, not gated, because the placer chooses them.
     - ``make block``: three of the four shifters touch a kit logic cell, and both junction kinds are placed.
   * - B6
     - low
     - The VDDH current was sized at 10 fF, which understates the charge at larger loads.
     - ``doc/block.md`` sizes the via at the largest Liberty load (0.1 pF), 446 fC per input cycle, which one Via2 carries up to 0.90 GHz. A larger drive repeats the sum at its own load.
     - Hand calculation in ``doc/block.md`` from ``lib/ovel_tt.lib``.
   * - B7
     - low
     - The strap tests asked for by the issue (a cell at the core's edge, two shifters side by side, an empty list) were not named in the note, and the Metal3 stub had never been drawn.
     - The tests exist in ``tests/test_block.py``. The stub is drawn for a stripe that starts past the bar at the core's edge and for a broken stripe.
     - ``tests/test_block.py``. No stub is drawn in the present block, because every stripe runs across the core.
   * - B8
     - low
     - VDDH stripes in every row depart from the double-row pitch of the issue's text without saying so, and cost Metal3 tracks over the logic.
     - ``doc/block.md`` gives the reason (a bar in either half) and the cost (about three of nine Metal3 tracks a row). The plan's block section and finding RV4 ask for a stripe in every row.
     - ``doc/ci_time.md`` holds the block's time on 8 and 2 cores.

Planted faults
--------------

The plan names a fault for each part that a check must be shown to catch. Each is a patch under ``tests/faults/`` that signoff plants in a copy of the project on every ``signoff run signoff/ovel.toml``.

.. list-table::
   :header-rows: 1
   :widths: 14 30 26 30

   * - Fault
     - Patch
     - Caught by
     - Tests
   * - ``unextracted_loop``
     - ``tests/faults/unextracted_loop.patch`` hands the sizing loop the schematic in place of the extracted netlist, still named as kpex's, and the build runs the patched loop on the start alone and adopts it.
     - ``ovel recheck`` (a ``command`` fault), which must say ``recheck fails on delay at 1 fF``. Energy at both loads and the wiring total fail as well.
     - See DR8 and L1.
   * - ``swapped_inputs_lvs`` and ``swapped_inputs_logic``
     - ``tests/faults/swapped_inputs.patch`` gives the first pull-down AB and the second A in the ``ovel_lsup_1`` generator of the kicked latch. The A bar under the thin strip runs thin under the first pull-down and meets only the second one's gates, and the first pull-down's piece of the cut AB bar gets a contact of its own under the AB Metal2 track. The patched layout breaks Gat.a, Gat.b and Gat.d, and the kit's LVS matches it exactly to the schematic with the two gate nets exchanged.
     - ``lvs`` of ``ovel_lsup_1`` (m1 and m2 wired differently) and ``logic`` of ``ovel_lsup_1``, two entries with the build ``python3 -m ovel build``. On the redrawn start logic missed the fault, because X floated while A was high; on the sizing adopted from the loop it catches it again (``signoff run signoff/ovel.toml`` in a clean clone of f1b3552).
     - ``tests/test_faults.py`` builds a clean and a patched copy, extracts both with kpex and names each thin pull-down finger's drain and gate by its place in the circuit from X back: clean, four fingers on M1 are gated by A and four on M2 by AB, patched the reverse, with A, AB, XN and the P, D and M nets of both sides distinct and every finger and both kick capacitors present. The kit's LVS must match the patched layout to the swapped schematic.

Review of the stress study's stage
----------------------------------

The stage chosen by the stress study (``kicked_latch``, ``doc/stress_study.md``) changes the architecture of ``ovel_lsup_1``. It was reviewed by one reader given only the study's requirements, the plan and the change written as a plan section (the stage's devices, operation and figures). The reader rebuilt the stage from that table in ngspice, with its own guesses at the bulks and fingers the table left out, and simulated the cases below. Its findings are S1 to S5.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - high
     - The two 5.5 um MIM capacitors need Metal5 plates of at least 6.7 um (MIM.c), which cover the VDD rail in a 7.56 um cell, and the block's TopMetal1 stripes (VDD, VSS and VDDH, placed over the shifters' bars) would short to or crowd their top plates. Nothing in the frame or the block stops it. The reviewer's rebuild still switched with 4.5 um capacitors, with a faster worse edge at ss.
     - The redraw keeps the 5.5 um MIMs and stands one on each side of the VDDH bar. Their Metal5 plates cross the VDD rail, which is safe because the power grid's via stacks come down only under TopMetal1 stripes, and every TopMetal1 shape of the cell stays 2.74 to 16.16 um from the bar, clear by TM1.b of the stripe over the bar and of the stripes 18.9 um to either side (``doc/frame.md``). The LEF carries Metal3 to TopMetal1 as obstructions, and ``ovel straps`` refuses a placement where a TopMetal1 stripe of any net comes within TM1.b of a TopMetal1 obstruction, or a VDDH Metal3 stripe within Mn.b (Mn.e beside a wide stripe) of a Metal3 obstruction. The cell grew to 60 sites for it.
     - ``tests/test_block.py`` runs the clearance check at its limits in both flips. The routed block places the redrawn cell under VDD and under VSS stripes, and signoff's routed DRC and LVS judge it.
   * - S2
     - medium
     - With VDD off and VDDH at 3.3 V, the gates of the floors, clamps and output PMOS cascode fall to 0 V, so their gate-to-bulk and gate-to-drain pairs sit at exactly 3.300 V for as long as VDD is off. The plan's claim that no thick-oxide gate sees the full swing does not hold in that mode, and no row runs it.
     - ``benches/study/vdd_off.sp`` ramps VDD to 0 V in both input states and is judged by ``ovel stress``. The study gives the chosen stage 0 mV inside there, the present cell 114 mV over. A signoff row with VDD off, and a bias of those gates that stays up without VDD, are not built.
     - ``tests/test_study.py`` reads the VDD-off figure of every stage at tt. ``plan:bench:vdd_off`` on ``signoff/pending``.
   * - S3
     - medium
     - The study's least margin is at sf and -40 C, where neither signoff nor the loop judged stress. The margin rests on the capacitive divider between the MIM and the P node, so the cap corner and the extracted wiring on P move it (30 mV for ``cap_wcs`` and 70 mV for 0.5 fF of wiring in the reviewer's rebuild).
     - ``signoff/ovel_skew.toml`` now holds the stress rows at sf, -40 C and 125 C. The cross-coupled stage missed there by 535 and 471 mV. The redrawn cell keeps 501 and 509 mV (the worst thick-oxide pair 675 and 673 mV) on its extracted netlist, with the MIM as ``cap_cmim`` and the wiring of ``signoff extract``. The loop's stress criterion at sf and the cap corners are left to the loop's own issue.
     - ``signoff run signoff/ovel_skew.toml``: the stress rows run at both sf points.
   * - S4
     - medium
     - The pulled side's P node floats between the clamp's cut-off near VDD - Vtn and the floor's near VDD + abs(Vtp), and settles over tens of microseconds, so the next fall depends on how long A was high. Liberty, the loop and the re-check all start at the DC point, which gives the fastest fall.
     - ``benches/study/history.sp`` times the fall three ways. The chosen stage falls in 430 ps from the DC point at tt, 512 ps after 10 ns high following 10 ns low and 626 ps after 10 ns high from a settled low (45 %, 67 % at ss). The P node needs a resting level that it reaches within nanoseconds. ``boosted_latch`` stays within 4 %, but draws 143 nA at ff and 125 C. The redraw draws the stage as the study chose it, without such a level. On the extracted cell ngspice finds no settled operating point for the pulled P node with the arc benches' tolerances: its pseudo-transient fallback leaves P1 at 0.68 V at tt, gmin stepping under signoff's looser tolerances reaches 1.78 V, and the fall at a 566 ps input edge and 1 fF then takes 520 and 379 ps. The characteriser runs each point after a reset, so that a point does not follow the one before it, and takes leakage from an operating point that Newton reaches at reltol 1e-4, refusing a run that needed the fallback.
     - ``tests/test_study.py`` keeps the case that the chosen stage falls within 5 % whatever came before as a listed miss, and ``study:history:kicked_latch`` and the two fall arcs that signoff's arcs check finds off the tables stand on ``signoff/pending``.
   * - S5
     - low
     - The study gave the static current at tt, ss, the contention point, sf and ff at -40 C, but the static rows also run at ff, 1.32 V and 125 C, where the reviewer's rebuild drew 87.7 nA from VDD with A high, and each um of the off pull-down adds about 11 nA.
     - The study now runs ff at 125 C as a seventh point. The chosen stage draws 89.3 nA there and ``boosted_latch`` 143 nA. Bounding the pull-down width in the loop is left to the loop's issue.
     - ``python3 -m ovel study`` at commit 004cc44 (``doc/stress_study.md``).

The reader also checked ordinary operation at every point, input edges from 20 ps to 5 ns at sf and -40 C (711 to 766 mV of thick-oxide margin), VDDH rising and falling with VDD on (585 mV), VDD returning, the thin-oxide devices' limits and the MIM voltage, and found them sound.

Review of the redraw
--------------------

The redraw of ``ovel_lsup_1`` on the chosen stage changes the frame (kick capacitors over the cell), the LEF, the block's stripes and placement check, and the characteriser's start state and leakage. It was reviewed by one reader given only the issue's requirements, the plan and the change written as a plan section, who rebuilt the stage in schematic with its own guesses at the sizes the section left out. Its findings are R19-1 to R19-5.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R19-1
     - high
     - The pulled side's P node is held by leakage alone, so delay and the lowest VDD depend on how long A was held. In the reader's rebuild the fall at sf and -40 C takes 776 ps after a 1 us hold and 1771 ps after 1 s, at 125 C the drift goes the other way, and at VDD 0.80 V X has not fallen 30 ns after the edge once A was held 10 ms.
     - The drawn stage is now the rested latch, whose rest switches hold the pulled P node on VDD (RL1 to RL4 and RR1 to RR14 below).
     - The history rows at tt, ss, sf cold and ff hot, and the lowest-VDD rows after a 1 s hold.
   * - R19-2
     - medium
     - The leakage averaged at the end of a 1 us hold, as the change first took it, is mostly the kick capacitor settling, and every characterisation point starts from the same unsettled operating point after its reset, with the failed gmin and source stepping repeated each time.
     - Signoff's arcs check also found that leakage 80 % over its own operating point with A low. Leakage is now taken from an operating point that Newton reaches at reltol 1e-4, and a run that needed the pseudo-transient fallback is refused. The reset before each delay point stays, because it makes a point independent of the points before it, which the datasheet's 1 % agreement with Liberty needed, but each point still starts from the fallback's unsettled state (R19-1). The characterisation time is in ``doc/ci_time.md``.
     - ``tests/test_views.py`` compares both supplies' leakage in both states with a metered second deck. On the sizing adopted from the loop, whose fall is faster, signoff's arcs check passes both tt fall arcs (``signoff run signoff/ovel.toml`` at 5561ad4), and their rows left ``signoff/pending``.
   * - R19-3
     - medium
     - The TopMetal1 window of 2.74 um from the bar assumed a stripe centred on the bar, but a placement on the site grid leaves it up to half a site off, and the plan's stripes 18.9 um to either side did not match the grid, which put a VDDH stripe 6.3 um from a VSS stripe.
     - Found by the block script before this review. The window is 2.98 um (half a site more), and the block's VDDH stripe moved so that the three nets' stripes stand 25.2 um apart.
     - The routed block with shifters under a VDD and a VSS stripe in both flips, and ``tests/test_block.py``.
   * - R19-4
     - medium
     - A user's grid with Metal5 stripes over the rails would short the Metal5 plates, which cross the VDD rail, and a placer left free would put TopMetal1 stripes over most positions of the cell.
     - ``doc/frame.md`` states that only a TopMetal1 stripe over the bar may cross the cell and that no Metal4 or Metal5 strap may. The placement check runs in the project's block only.
     - ``review:R19-4`` on ``signoff/pending``.
   * - R19-5
     - medium
     - Detailed placement runs again after the check and could move or flip a shifter.
     - ``block/shifters.tcl`` places every shifter FIRM (FIXED in DEF), which the later placement steps leave alone, and signoff's routed DRC and LVS read ``6_final``.
     - ``signoff run signoff/ovel.toml``, routed.

Review of the loop's answer as the library's cell
-------------------------------------------------

The plan's third review covers the change that makes the loop search finger counts, score the load range and hand its chosen sizing to the library. That review was made on the plan, with the requirements, before this project built the change, and no review of the built change was run here. Its findings are L1 to L5, entered here in our own words with what was built for each.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - high
     - With a committed chosen sizing, the fault that feeds the loop the schematic could be caught for the wrong reason: a re-check of the chosen point against the start's scores fails whatever netlist the loop used, and ratios to the start are 1.0 on both sides, which leaves only the wiring total.
     - ``scores.toml`` carries a ``[sizing]`` table of exactly the sizing it scored and the raw delay and energy of each corner, edge, load and supply. ``ovel recheck`` refuses a ``chosen.yaml`` that differs from that table and compares the worst delay and the mean energy at each load. The fault's build runs the patched loop on the start alone and adopts it, and its ``says`` is ``recheck fails on delay at 1 fF``. On the start the patched scores are 6.5 % under the re-check in delay at 1 fF and 6.9 % in energy, against 0.5 % allowed.
     - The ``unextracted_loop`` entry of ``signoff/ovel.toml``. ``tests/test_loop.py`` runs the clean start alone, adopts it and re-checks it in a copy of the project, which must pass.
   * - L2
     - high
     - The loop judged stress at tt (VDDH 3.3 V) and ss (3.0 V) only, while signoff holds the cell at ss with 3.3 V and at ff, and the lowest-VDD rows had no counterpart in the loop, so a result could be adopted that turns CI red.
     - Before a result is written, the best point runs ``loop.FINAL``: stress at tt with VDDH 3.0 V, ss with 3.3 V, ff at -40 C and sf at -40 C and 125 C, the lowest VDD at tt and ss and at tt, sf, fs and ff cold and hot, and the static current at every corner, supply and temperature of the static rows that the search's tt and ss runs leave out. A point that misses one gives way to the next of the ranking, and the reason is printed.
     - ``tests/test_loop.py``, a stubbed run whose best point misses only at ff cold and is not written.
   * - L3
     - medium
     - Finger counts double the variables, and scipy's popsize times the variable count would need 96 evaluations at 12 variables, which the settings refuse.
     - ``limits/loop.toml`` sets the population (16) rather than popsize, and the first population is the start and 15 points of a seeded Latin hypercube, so a run is 16 x 3 = 48 evaluations at any count of up to 15 variables. A count the population cannot span is refused with a message. ``ovel_lsup_1`` has 11 variables.
     - ``tests/test_search.py`` counts 48 evaluations at 6, 12 and 13 variables and refuses 16.
   * - L4
     - medium
     - A ``make size`` that wrote into ``cells/`` would let a user's run, or one scored through Magic, change the library's sizing and fail ``[[rebuilt]]``.
     - ``ovel size`` writes only under ``runs/CELL/`` and prints how its result differs from the committed sizing and scores. ``ovel adopt CELL`` (``make adopt``) copies ``chosen.yaml`` and ``scores.toml`` into ``cells/CELL/`` with their origin, and ``make adopt`` renews the views. A result not scored by kpex is refused. The library draws ``chosen.yaml`` where one is committed and the start otherwise.
     - ``tests/test_loop.py``: a stubbed run leaves every file of ``cells/`` as it was, adopt refuses a Magic-scored result, a garbled ``chosen.yaml`` fails with its path, and the library draws the start where nothing is adopted.
   * - L5
     - none
     - The reader priced a re-check at about 50 s, so that re-checks of several cells weigh on CI's 2-core budget.
     - No change to the plan. On the kicked latch at two loads the re-check now costs 48 s on an idle machine, close to the reader's price (10.7 s on the cross-coupled stage at one load). ``make test`` runs it on every cell with a ``chosen.yaml``, and its cost is in ``doc/ci_time.md``.
     - ``doc/ci_time.md``.

Resting levels
--------------

The plan's fourth review found that the pulled P node of the kicked latch had no resting level, so the cell's next edge depended on how long A was held. Its findings RL1 to RL4 are entered here in our own words with what was built for each. The rested latch that repairs the cell (``doc/stress_study.md``, "The rested latch") was then reviewed by one reader given only the issue's requirements, the plan, its earlier reviews and the change written as a plan section. The reader saw no code and ran nothing, and marked the findings that need a simulation. The review was made after the generator had drawn the rest switches, not before. Its findings are RR1 to RR14.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - RL1
     - medium
     - The characteriser closed each energy window 3 ns plus 40 ns/pF after the ramp and took the last sample as leakage, which read the ss fall 7.5 % low while the D node was still recharging.
     - Every arc starts 10 ns after the opposite edge and is metered until its supply current stays within 1 % of the settled leakage, or within 20 nA where that is larger, and at least 10 ns after the edge. The leakage subtracted is the settled state's.
     - The toggling second simulation at tt and ss in ``tests/test_liberty.py``. The 20 nA floor departs from the plan's 1 % and stands on ``signoff/pending`` (``liberty:energy_window``).
   * - RL2
     - medium
     - A long hold answers differently at reltol 1e-3 and 1e-4 where a node is held by leakage alone, and signoff's ``[spice]`` options reach every deck.
     - ``benches/history.sp`` sets its own options and repeats the 1 s holds at reltol 1e-4 as its self-check, judged by the row ``history_self_check``.
     - ``tests/test_history.py`` (a pair just past and just inside the bound), and the history rows of the three configurations.
   * - RL3
     - medium
     - At sf and -40 C a floating node leaks so little that holds of up to 1 s hardly move it, so only the DC start, which depends on the solver, could show it.
     - The bench pushes each internal node 0.3 V up and down 10 ns after each edge, and the rows ``history_push`` and ``history_return`` judge the next edge's delay and the node's own level when that edge starts.
     - ``tests/test_history.py``, in which a schematic whose node is held only by capacitors fails the push, and the history rows at sf cold.
   * - RL4
     - medium
     - The floating shifter holds OUT on its capacitor between phases and would fail a rule that every node rests.
     - The rule covers static row cells with a Liberty view. The floating shifter gets a droop bench when it is built.
     - ``plan:bench:fls_droop`` on ``signoff/pending``.
   * - RR1
     - high
     - The DC point might not be unique: with the released side's D left near 0 V its rest switch could hold P on VDD against the latch, worst at ff and 125 C.
     - None needed. In schematic, 100 ns transients from three wrong starts (the old state, both P nodes on VDD, both P nodes on VDD with both D nodes at 0 V), for both input levels at tt, ss, sf and ff at -40 and 125 C, all end in the one state with under 100 nA from each supply. The operating points from the same starts agree except one at ff, where ngspice needed its pseudo-transient fallback.
     - ``test_rested_latch_leaves_every_wrong_state`` in ``tests/test_study.py`` (the ff operating point a listed miss), and the static current rows.
   * - RR2
     - high
     - Nodes other than the pulled P node had no stated resting path. The output stack's middle nodes did not rest: pushed 0.3 V, XN (X high) and XP (X low) were still 275 and 265 mV off 10 ns later at ss on the extracted cell, while the next edge's delay moved by under 1 %.
     - XN rests on VDD through a thin PMOS gated by AB, and XP through a thick PMOS gated by X in an NWell tied to XP. The M nodes already rest through their precharge PMOS and the D and P nodes through the floors, rest switches and latch. The XN precharge holds the output's thin NMOS at the full VDD, which raises the VDD current with A high at ff, 1.32 V and 125 C from 78.2 to 106.6 nA, over the 100 nA row (``ovel_skew:spec:static_vdd`` on ``signoff/pending``).
     - The row ``history_return`` at tt, ss, sf cold and ff hot. In schematic the worst node was 0.9 mV off at ss after the change.
   * - RR3
     - high
     - A push test that judges only the next edge's delay passes a node whose level does not set that delay, and a push switch left in the holds could itself give a floating node a level.
     - The row ``history_return`` judges the node's own level (30 mV, when the next ramp starts). The switches are open during every hold with an off resistance of 1e20 ohm. The push is an ideal switch onto a source set from the unpushed run's level, and the bench fails where the node does not reach its target within 30 mV.
     - ``tests/test_history.py`` and the history rows.
   * - RR4
     - medium
     - The return within 10 ns at ss was argued only from tt figures.
     - None needed. The pulled P node pushed down 0.3 V at ss is 20 mV off after 5 ns and 1.6 mV off after 9.5 ns on the extracted cell.
     - The row ``history_return`` at ss.
   * - RR5
     - medium
     - The released P node rises against its own rest switch, hardest at ff, where no switching row of the loop runs.
     - The loop's final check runs the history rows at ff and 125 C, and the history bench switches the cell at ff hot in ``signoff/ovel_fast.toml``. No switching row at ff and -40 C was added.
     - The history rows at ff hot.
   * - RR6
     - medium
     - The rest switch's gate sees the difference of P and D, which a slow input edge could widen.
     - No change. The stress bench judges every pair of every device, the rest switch's too, at the Liberty grid's fastest edge. The slowest edge was not run.
     - The stress rows. The slow-edge case was not run and is named in the closing note of issue 25.
   * - RR7
     - medium
     - Without the clamps, a kick below VDD forward-biases the rest switch's source into its island, whose parasitic PNP to the substrate is modelled by neither netlist.
     - Not changed. With 100 ps edges into 10 fF the pulled P node goes 0.53 V below VDD at ss and 0.77 V below at ff and -40 C on the extracted cell (0.39 and 0.62 V in schematic), so the junction does conduct at ff.
     - ``review:RR7`` on ``signoff/pending``.
   * - RR8
     - medium
     - The energy windows close at floors of 2 nA (history bench) and 20 nA (characteriser) rather than the plan's 1 % of leakage, and the two rules differ.
     - Not changed. The floors are stated where they are set.
     - ``liberty:energy_window`` on ``signoff/pending``.
   * - RR9
     - medium
     - The change keeps the D node's recharge on every edge, so the energy aim (no more than ``sg13g2_LevelUp``) is likely missed.
     - Measured and listed.
     - ``goal:ovel_lsup_1:energy`` on ``signoff/pending`` with the toggling figures.
   * - RR10
     - low
     - The area misses the aim of 210.5 um2.
     - Measured and listed.
     - ``goal:ovel_lsup_1:area`` on ``signoff/pending``.
   * - RR11
     - low
     - The rest switches add leakage paths from VDDH into VDD that could cancel a net VDD reading.
     - None needed. The static rows judge each supply's current by its magnitude (``benches/static.sp``).
     - The static current rows at every corner.
   * - RR12
     - low
     - Near the lowest VDD the rest switch is below threshold and the pulled P node floats again.
     - The lowest-VDD bench also switches each edge after a 1 s hold.
     - The lowest-VDD rows.
   * - RR13
     - low
     - The change as written left out the bench's own options, step cap and self-check rule.
     - They are in ``benches/history.sp``.
     - The history rows.
   * - RR14
     - medium
     - The change left out several items of the issue.
     - Each is built or listed under issue 25.
     - The closing note of issue 25.
