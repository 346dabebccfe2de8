Design review
=============

The plan of the library went through a design review before any cell was drawn, in which concrete
cases were worked through it at the worst corner with real loads. A second set of cases was found
later by reading the plan against the specification. Each finding below names its failing case, how it was fixed, and the
test or run that now covers it. Where the part is not built yet, the row names the open item in
``signoff/pending`` that holds it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - ThickGateOx ended at 5.37 um with the LV NMOS Activ at 5.68 um, leaving 0.31 um to every
       thin gate where TGO.d asks 0.34 um.
     - blocking
     - ThickGateOx ends at 5.34 um while the HV NWell still ends at 5.37 um.
     - signoff drc on INV_LV_X1 and LS_DCVSL_X1; the template check measures TGO.d from every
       Activ outside the oxide; the template's edge table (``tests/test_template.py``).
   * - DR2
     - Tie strips ran to the cell's sides flush with ThickGateOx, pSD and NWell, so every row end
       broke TGO.a, pSD.c1 and NW.e.
     - blocking
     - The plan's fix stopped every strip 0.27 um short of each side. The kit's DRC on abutted
       rows then found Act.b slivers and overlapping tie contacts (CntB.a1, CntB.b) wherever the
       cell edges of two rows do not line up, TAP over an offset TAP included. Strips now run the
       full width with a contact at the middle of every site, and only TAP, which ends each row,
       extends its wells, oxide and implants 0.27 um past its sides.
     - signoff drc of each cell between TAPs; signoff abutment in every pair and flip; the
       template check (full-width strips, TAP's extension).
   * - DR3
     - A one-site FILL cannot hold an HV NWell tie (Act.d needs 0.41 um of width), and a one-site
       gap cuts rails, stripe and wells.
     - major
     - No cell is narrower than 2 sites. The block flow fails on a one-site gap (its
       ``check_placement``, DPL-0007, because ``-disallow_one_site_gaps`` is deprecated in this
       OpenROAD) and on any site left empty.
     - the template check (width, a tie in each well); signoff drc on FILL and FILL3; the block
       flow's checks, with a FILL3 swapped for a FILL and a FILL removed
       (``tests/test_block.py``); signoff's routed check.
   * - DR4
     - LSDN_X1's thick PMOS inputs in the VDDH NWell pass about a thousandth of the needed current.
     - blocking for LSDN_X1
     - Thick NMOS inputs with thin cross-coupled PMOS on VDD, so every thick device stays in the
       thick-oxide band.
     - not built: ``todo:LSDN_X1`` and ``todo:fault:lsdn_device_type``.
   * - DR5
     - A switch-level model taken literally from the DCVSL schematic holds X at StX, because the
       on cross-coupled PMOS and the pull-down are equally strong.
     - major
     - Devices marked ``$ ratioed`` in the schematic become ``rpmos`` in the switch-level model.
       LS_DCVSL_X1 marks XMP1 and XMP2, and LS_CM_X1 marks its mirror (XMP1, XMP2) and its keeper
       (XMPK). Icarus 13 has no ``trireg``, so every net that drives a gate gets a weak keeper in
       the model, and LS_CM_X1's diode-connected XMP1 is written as an always-on ``rpmos``,
       because a switch gated by its own x node never leaves x.
     - the Icarus equivalence (``hustle/equivalence.py``, ``make equivalence`` in ``make test``)
       on INV_LV_X1, LS_DCVSL_X1, LS_CM_X1, BUF_HV_X1 and ISO_AND_X1; its case of LS_DCVSL_X1
       without its ratioed marks, which gives x (``tests/test_equivalence.py``); the fault
       iso_and_swap in ``signoff run``.
   * - DR6
     - Energy taken over a whole input cycle counted a current-mirror shifter's bias current, and
       counted it again in leakage.
     - major
     - energy_fj is taken in the 10 ns after each A edge less the settled static power, and static
       power, bias current included, is reported only in leak_nw.
     - the hand check of the load's C V^2 / 2 share on the ls_dcvsl_x1 bench
       (``tests/test_benches.py``); LS_CM_X1's bench in ``signoff run``, which reads 199 fJ at tt
       and 179 fJ at ss after extraction with 0.042 nW and 0.40 nW of settled power beside it.
   * - DR7
     - ``signoff extract`` takes kit cells only from sg13g2_stdcell, so it cannot extract
       sg13g2_LevelUp.
     - major
     - The LevelUp reference is measured on the kit's I/O schematic and marked schematic-only.
     - the ref_levelup bench, which ``hustle/reference.py`` runs as a signoff command on the kit's
       I/O netlist with signoff's header and the driver's netlist; the topology table, which marks
       LevelUp schematic-only in every table (``tests/test_report.py``).
   * - DR8
     - The PMOS sweep found two balance points for a DCVSL, and the upper one does not switch at ss.
     - major
     - Sweep upward from the minimum width and take the first sign change. Accept a size only if
       it translates at ss and the first width failing at ss is at least 1.3 times the chosen one.
     - the sizing study (``hustle/sizing.py``, run by ``make test``, reported in
       ``doc/sizing.rst``), which chooses LS_DCVSL_X1's loads at 0.36 um and LS_CM_X1's mirror
       output at 0.78 um and finds both still translating at ss up to 1.3 times those widths; its
       tests on a curve with two roots in both orders and the margin at 1.29 and 1.31 times
       (``tests/test_sizing.py``).
   * - DR9
     - The topology table was built before sign-off had written its report, and a shifter that
       does not translate voided the run instead of being listed.
     - blocking
     - The table is built by ``make test`` after ``signoff run``. Benches print ``translates`` and
       list their delays under ``may_fail``.
     - the ls_dcvsl_x1 bench's ``may_fail`` and a stand-in that never switches
       (``tests/test_benches.py``); the topology table, built by ``make test`` after ``signoff
       run`` from its report, with tests on a miss left out of best and worst with and without its
       pending row (``tests/test_report.py``). ``misses.csv`` is open under ``todo:liberty``.
   * - DR10
     - The lowest VDDL followed the bench's period, not the circuit.
     - major
     - The 10 ns window is part of the criterion, with 5 mV steps and bisection to 1 mV.
     - not built: ``todo:study:vddl``. The keeper screen already bisects the lowest VDDL to 1 mV
       with the bench's 10 ns criterion (``hustle/vddl.py``, DR16), without the 5 mV steps, so a
       narrow window in which the shifter stops translating can go unseen
       (``todo:test:vddl_narrow_window``).
   * - DR11
     - ngspice takes about two threads a run, so a pool of one worker per core oversubscribes.
     - minor
     - Every deck sets ``set num_threads=1``.
     - the bench decks (``tests/test_benches.py``). The characteriser is open under
       ``todo:liberty``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RC1
     - A plain current mirror conducts from VDDH to VSS while A is held high. An ngspice probe of
       such a shifter's schematic at the smallest legal mirror (0.30 um devices) drew 17.5 uA at
       tt (57.8 uW, about 100,000 times the 0.5 nW limit) and moved its inner node 1.65 V in
       0.66 ns, so no size meets both rows.
     - blocking for LS_CM_X1
     - LS_CM_X1 cuts its reference branch once the output has switched: a feedback NMOS gated by X
       sits in series with the input NMOS, and a half-latch keeper holds the mirror's output node.
     - LS_CM_X1's leak rows in ``signoff run`` on the extracted netlist, 0.042 nW at tt and
       0.40 nW at ss against 0.5 nW and 5 nW, each the mean of an operating point in each input
       state.
   * - RC2
     - FILL is 2 sites wide, so a gap of an odd number of sites cannot be filled.
     - major
     - FILL3 (3 sites) is added. FILL and FILL3 together fill every gap of 2 sites or more.
     - signoff drc, abutment and lvs on FILL3; the routed block, where FILL3 fills every odd gap
       and signoff's routed check passes.
   * - RC3
     - Isolation is never simulated with the 1.2 V supply off, the state it exists for.
     - major
     - Each shifter is benched with its isolation cell, and LSEN_X1 with EN low, at VDD = 0 until
       settled, with a limit on VDDH power and a check of X. An ngspice probe of LS_DCVSL_X1's
       schematic alone, with VDDH at 3.3 V and VDD ramped to 0 V and held for 10 us, showed the
       latch keeping its state at tt and ss with at most 43 pA from VDDH.
     - the isolation bench in ``signoff run``, in which LS_DCVSL_X1 and LS_CM_X1 each drive
       ISO_AND_X1 with ISO high from either input state. X stays low in every chain at tt and ss.
       VDDH power comes from an operating point only where each latch node of the chain lies
       within 0.1 V of the end of a transient that no longer drifts, which the state, drift and
       settled rows hold (DR23), with a stand-in latch that drifts and must fail them
       (``tests/test_benches.py``). The landed LS_DCVSL_X1, powered down
       with A high, settled at 3325 nW (tt) and 30666 nW (ss), because its N1 had nothing driving
       it with VDD off and came to rest near 0.7 V, where XMNO conducts. With its keepers (DR16) it
       settles at 0.003 nW (tt) and 0.29 nW (ss) after extraction, and its latch nodes move less
       than 0.01 mV from the transient's end. LS_CM_X1 draws 0.002 nW (tt) and 0.23 nW (ss), and
       after A was high it settles with X low (LC4). ISO_OR_X1 and LSEN_X1 are open under
       ``todo:bench:isolation_vdd_off``.
   * - RC4
     - LS_BOOST_X1's cap_cmim sits between Metal5 and TopMetal1, which the template's Metal1 and
       GatPoly wiring cannot reach, and the block's Metal4 VDDH straps could short a boost node.
     - major for LS_BOOST_X1
     - The template and router draw via stacks from Metal1 to TopMetal1 for this cell, the LEF
       lists them as obstructions, and the block keeps them clear of the Metal4 straps. The top
       plates' stacks stand on the Via1 places that the router leaves on N1's and N2's trunks in
       C1, and the bottom plates' on spurs of A and AN in the LV bands, each Mn.b clear of the
       VDDH stripe's y range. The LEF obstructs every Metal1 to Metal5 and TopMetal1 shape.
     - signoff drc, lvs, abutment and lef on LS_BOOST_X1; the template check's stacks and upper
       sides items, with a stack piece just inside Mn.b of the stripe on every layer and a plate
       just inside half its spacing from a side (``tests/test_template_check.py``); the block's
       strap clearance check with eight LS_BOOST_X1 abutting a TAP column in all four flips, and
       a strap moved onto the cell (``tests/faults/strap_onto_boost.patch``), which it must refuse
       (``tests/test_block.py``); signoff's routed check on the block, two of whose lanes are
       LS_BOOST_X1.

Findings on the changes after the first landing
-----------------------------------------------

The plan changed after the central cells landed (full-width tie strips, FILL3, a Wilson-type
LS_CM_X1, ISO_AND_X1's circuit, isolation with VDD off, settled leakage, the sizing study
through ``signoff sim`` and the block's VDDH straps), and the changes were reviewed in the same
way.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR12
     - ``tapcell -distance 14`` on a ten-row floorplan put mid-row TAPs in a checkerboard (row 0 at
       18.86, 32.66 and 46.46 um, row 1 at 32.66, 60.26 and 87.86 um), so a Metal4 VDDH strap
       over a mid-row TAP column crosses other cells in every other row and could short onto
       LS_BOOST_X1's via stacks.
     - major
     - The block script places its own TAP columns at the same x in every row and fixes them
       before placement, and the straps run over those columns only.
     - the block flow's check that every strap lies over a TAP in every row, with a strap moved off
       its TAP, and the strap clearance check with LS_BOOST_X1 beside a TAP column
       (``tests/test_block.py``); signoff's routed check on the block, which holds two
       LS_BOOST_X1.
   * - DR13
     - A keeper on LS_CM_X1's mirror gate node holds the output PMOS off once the feedback has cut
       the reference branch, while the input NMOS is off too, so the output node floats. An
       operating point put it at 0.71 to 1.58 V at tt and 1.27 to 2.17 V at ss, with 2 to 40 uA
       in the output inverter, and X lost its state.
     - major
     - The keeper is a half-latch on the mirror's output node, a weak sg13_hv PMOS from VDDH gated
       from the output inverter and on while that node is high. Every bench also checks an
       operating point in each input state, so a floating node shows at once.
     - the operating point of each input state in every bench, and the bench test that fails when
       a node driving a gate sits between 10 % and 90 % of its supply, with a stand-in that holds
       one at mid-rail (``tests/test_benches.py``); LS_CM_X1 passes it on its schematic at tt, and
       its leak rows pass in ``signoff run`` at tt and ss.
   * - DR14
     - With VDD at 0 V LS_DCVSL_X1's nodes float. Into an inverter-and-NOR ISO_AND with ISO high,
       VDDH power was 3.64 nW 10 ns after VDD reached 0, 0.135 nW after 0.2 us and slightly
       negative between 0.2 and 2 us, and settled only after about 100 us, so a 1 ns window
       misreads it by 7 times. A mid-rail A also drew current in that ISO_AND's input inverter.
     - major
     - Settled power comes from an operating point in each state, with the state carried over
       from the transient by ``.nodeset``, and each state's value is printed beside the mean.
       ISO_AND_X1 is a NAND of A and ISO's complement followed by an inverter, so with ISO high
       its series NMOS is off and a mid-rail A draws nothing.
     - every bench takes leak_nw from an operating point in each state and prints leak_high_nw and
       leak_low_nw beside it (``hustle/benches.py``), with the leakage hand check on a stand-in of
       known currents (``tests/test_benches.py``); the isolation bench takes VDDH power the same
       way with VDD at 0 V. ISO_AND_X1 is the NAND form, and its schematic passes the equivalence.
   * - DR15
     - ``signoff sim`` writes every variant of a bench to one folder, so a second variant run
       beside the first was refused and a later one overwrote the last one's deck and log.
     - minor
     - Each sizing variant runs with ``--out`` in its own run folder.
     - the sizing study in ``make test``, which runs each variant's schematics and
       ``signoff sim`` output in a folder of its own under ``build/sizing``, eight at once on this
       machine.

Findings on the changes after Release 1
---------------------------------------

The plan changed after Release 1 landed (keepers that hold LS_DCVSL_X1's latch with VDD off, a
gate-stress check, LSEN_X1's form, LS_BOOST_X1 in the thesis' placement), and the changes were
reviewed by reading them against the landed cells, the process specification and the kit's DRC
decks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR16
     - The keeper choice was left to the sizing study, which accepts a size on balance and on
       translation at ss only. A probe of cross-coupled keepers raised the lowest VDDL to between
       1.00 and 1.05 V at tt against the specification's 1000 mV row, which binds at both
       corners, and the landed cell sat at 0.98 V at ss in 50 mV steps.
     - major
     - The keeper is chosen on every binding row. The sizing study screens seven forms on the
       schematic, each with its benches at tt and ss and its lowest VDDL bisected to 1 mV at
       both corners, and takes the form that holds every row in balance with the least tp and
       energy. With two pull-down fingers the cross-coupled keepers put the lowest VDDL at
       1053 mV (tt) in the screen, so the pull-downs widen to three 1.00 um fingers, and the
       output PMOS narrows to 0.45 um so that the thesis' sweep balances the loads at 0.36 um.
       LS_DCVSL_X1 now has cross-coupled NMOS keepers of 0.30/0.45 um and is 20 sites wide.
     - the keeper screen in ``make test``, whose table is in ``doc/sizing.rst``; the extracted
       cell's lowest VDDL in the same study, 961 mV at tt and 950 mV at ss, each rerun in a fresh
       folder with the point 1 mV below failing; the screen's and the search's tests
       (``tests/test_keepers.py``, ``tests/test_vddl.py``); signoff drc, lvs, pex, lef,
       abutment and the routed block on the redrawn cell.
   * - DR17
     - A stress check against the process specification's ratings would fail every shifter on its
       first run: the landed DCVSL peaked at 3.80 V on a thick gate against 3.3 V, and a static
       XMPO sees exactly VDDH, so the verdict would ride on solver tolerance. The 3.3 V rating is
       stated only for L of at least 0.6 um (NMOS) and 0.5 um (PMOS) at 27 C, while every
       sg13_hv device here is 0.45 um long.
     - major
     - ``hustle/stress.py`` runs after every bench and reads the netlist that ran and the node
       voltages that the bench wrote. It prints the largest gate-source, gate-drain and
       drain-source voltage of any thin and any thick device, to 1 mV, with the time above the
       rating and the device named, so a static value at exactly the supply is at the rating.
       Every thick device shorter than the rated length is marked so in every line. Spec rows
       hold both shifters to 1.65 V and 3.3 V, and every transient over stands in
       ``signoff/pending`` with its peak, width and device. The same figure is measured for
       sg13g2_LevelUp on its I/O schematic, whose thick devices are 0.45 um long too.
     - the stress rows in ``signoff run``: LS_DCVSL_X1 peaks at 3.472 V on XMP1 at tt after
       extraction (3.777 V in a ``signoff sim`` of the landed cell without keepers), LS_CM_X1 at
       3.555 V on XMPO, and sg13g2_LevelUp at 3.787 V, all under 3.3 V at ss but the LevelUp; the
       topology table's stress rows; the
       stand-in whose gate dips a known 0.25 V, read to 1 mV, with two planted bugs that it
       catches, a device with drain and source swapped and a missing node
       (``tests/test_stress.py``).
   * - DR18
     - LSEN_X1's stack-height-one form puts EN's VDDH PMOS and A's pull-down in contention on N1
       with VDD on, EN low and A high.
     - blocking for that form
     - LSEN_X1 is a series stack, and the stack-height-one form stays a schematic study variant.
     - not built: ``todo:LSEN_X1``.
   * - DR19
     - LS_BOOST_X1 drawn as the plain DCVSL with two capacitors floats with VDD off, as the landed
       LS_DCVSL_X1 did.
     - major
     - LS_BOOST_X1 is LS_DCVSL_X1 with its keepers plus the capacitors, and joins the isolation
       bench.
     - LS_BOOST_X1's isolation rows at tt and ss in ``signoff run``, which the topology table and
       its datasheet record: X held from both input states at both corners, and 0.003 nW (tt) and
       0.29 nW (ss) from VDDH after extraction, as LS_DCVSL_X1 draws. The bench runs at 10 fA of
       abstol for it (DR23).
   * - DR20
     - A 1.14 by 1.14 um cap_cmim is 1.2996 um2, under MIM.f's 1.30 um2.
     - blocking for LS_BOOST_X1
     - Each capacitor is at least 1.14 by 1.145 um.
     - signoff drc on LS_BOOST_X1, whose capacitors are 1.14 by 1.145 um; the capacitor primitive,
       which takes MIM.a and MIM.f from the kit's rule table and refuses 1.14 by 1.14 um
       (``tests/test_cap.py``); the sizing study's least size, 1.14 by 1.145 um, and its refusal of
       1.14 by 1.140 um (``tests/test_sizing.py``). A run of the kit's DRC by hand on the cell with
       both MIMs cut to 1.14 by 1.14 um reported MIM.f.

Findings on the changes after the characteriser
-----------------------------------------------

The plan changed after the characterised Liberty landed (power tables on the axis that OpenSTA
accepts, the block's power, a settled VDD-off state for LS_CM_X1, and a CPU budget for CI), and
the changes were reviewed by reading them against the landed studies, the committed Liberty and
OpenSTA's power code, and by running the lowest-VDDL search on made-up answers.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR21
     - A lane power check was to catch a Liberty with its VDD and VDDH groups swapped, but
       OpenSTA adds a pin's groups without weighting, so a swap leaves the total unchanged. With
       ``iso`` toggling, OpenSTA also charges ISO_AND_X1 for its ISO arc, which ngspice with
       ``iso`` low never sees, and one edge's energy differs from the mean by almost two to one.
     - serious
     - ``block/timing.tcl`` holds ``iso`` low by case analysis and also gives it no transitions
       and a duty of 0, because OpenSTA does not carry case analysis into its activities. The
       hand check integrates a full period of ``a[0]`` and halves it. The lane check is held to a
       doubled table, and a swap of the supplies stays with the characteriser's own test of the
       split between them.
     - the lane power hand check in ``tests/test_block.py`` at tt and ss, with a Liberty whose
       every internal-power value is doubled, the other corner's figures and ``iso`` left
       toggling, each of which must fail it; the characteriser's swapped-supply test
       (``tests/test_characterize.py``).
   * - DR22
     - A lowest-VDDL search with rounds as wide as the free workers found or missed a window in
       which the shifter stops translating depending on the worker count, so a locked 1000 mV
       row could pass or fail with the machine's load.
     - serious
     - Every search takes one point a round, written in ``hustle/vddl.py``, whatever the number
       of workers. A window that the search cannot see stays a listed miss until the
       lowest-VDDL study scans in 5 mV steps.
     - the search's tests on a planted window at several round widths (``tests/test_vddl.py``);
       the listed misses under ``todo:test:vddl_narrow_window``.
   * - DR23
     - Calling a transient settled when no node moves more than 1 mV over its last tenth scales
       with its length. LS_CM_X1's N2 drifts about 55 mV a millisecond, so a 100 us run passes
       with X still high, and the drift current is below ngspice's default abstol.
     - serious
     - A run is settled only when every latch node ends within 100 mV of the operating point and
       moves no more than 1 mV over its last tenth, and does both again in a rerun at half the
       maximum step. Otherwise it is made ten times longer, six times at most. Every run sets
       abstol to 10 fA and integrates with Gear's method, because trapezoidal steps far longer than
       a settled node's time constant ring by tens of mV. The first landing set 1 fA. With
       LS_BOOST_X1 in the deck no operating point converged at 1 fA, because the kit's cap_cmim
       joins its top plate through 55 mOhm, and every chain read about 279 uW from VDDH at tt. At
       10 fA LS_DCVSL_X1's and LS_CM_X1's VDDH power, run lengths and output levels agree with the
       1 fA run to four digits at both corners. The sizing study's forms run only the first 200 ns
       and its check.
     - the state, drift and settled rows of both shifters in ``signoff run``; stand-ins that drift
       slowly, that never settle and that sit just past each limit, and a deck with either
       condition removed, which must be caught (``tests/test_benches.py``).
   * - DR24
     - A 12-minute CI holds 96 CPU minutes on 8 cores, the landed run used more, and the sizing
       study was its longest part.
     - serious
     - The budget is 15 minutes. The load sweep runs a coarse scan every 0.08 um and a bisection
       on the 0.01 um grid, each with a fixed number of widths a round. Every keeper form runs its
       benches first, and a form that misses a bench row or is out of balance runs no lowest-VDDL
       search, nor one at ss when it misses the row at tt. Each search runs its bracket's two ends
       first and moves the bottom down while it still translates. No check, row or rebuilt
       comparison is dropped.
     - ``make test``, which prints each part's wall time and CPU time, and ``.ci/run``, which
       prints the CI time; the sweep's and the screen's tests (``tests/test_sizing.py``,
       ``tests/test_keepers.py``), with the two cases that a coarse scan cannot see listed under
       ``todo:test:sizing_hidden_roots``.

Cases found on the landed cells
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LC1
     - LS_DCVSL_X1's A lay on Metal1 track 5.04, 0.14 um above the VDDH stripe, where no Via1's
       Metal2 pad keeps Mn.b from the stripe, and OpenROAD's pin access stopped there with
       DRT-0073 in R0 and MX rows. The new check found the other three signal pins (INV_LV_X1's A
       and Y, LS_DCVSL_X1's X) too narrow for a Via1's Metal1 enclosure on any Metal2 track.
     - blocking for the block
     - Every signal pin holds a Via1 place on a Metal2 track and a Metal1 track, with its
       enclosure inside the pin and its Metal2 pad Mn.b from other Metal2. In C2 the router
       widens A's trunk around a place on track 5.46, with a spur up from 5.04.
     - the template check's pins item on every built cell, with cases on tracks 5.04 and 5.46, a
       0.16 um and a 0.205 um pin, and a pad 0.205 and 0.21 um from Metal2
       (``tests/test_template_check.py``); signoff's routed check, whose router reaches every pin
       of the block.
   * - LC2
     - Labels sat on the pin purpose only and the schematics use X-prefixed instances, so the kit's
       own KLayout LVS deck found no ports on the cells and reported that the netlists do not
       match.
     - major
     - Every port is labelled on the text purpose too, and ``cdl/hustle.cdl`` is generated from
       the schematics with M-prefixed devices.
     - the template check's labels item; the ``[[rebuilt]]`` pair of ``cdl/hustle.cdl``; the CDL
       writer's tests (``tests/test_cdl.py``). The kit's deck is not run in CI.
   * - LC3
     - The Via1 that joins an HV NWell tie to the VDDH stripe could be removed from FILL3 or
       INV_LV_X1 and every check still passed, because no device body sits in the HV NWell of
       TAP, FILL, FILL3 and INV_LV_X1, so lvs cannot see the tie float, and the template check
       only asked for a contact in each tie. A random layout-mutation draw on the built cells
       (one mutation a copy, then the template check and signoff's drc, lvs and lef) caught 27 of
       29 mutants that changed anything, and these two were the survivors.
     - major
     - The template check follows each tie through Cont, Metal1, Via1 and Metal2 by the shapes'
       connectivity to its own supply's pin, and finds a contact at the middle of every site in
       both strips.
     - the template check's tie joins and tie contacts items, with the HV tie's Via1 removed
       from copies of built TAP, FILL, FILL3 and INV_LV_X1, the Metal1 over FILL's HV tie removed,
       one site's contact removed from FILL3's LV NWell strip, and a strip contact one grid step
       off its site's middle (``tests/test_template_check.py``).
   * - LC4
     - The isolation bench's new state rows found that LS_CM_X1 does not hold its state with VDD
       off after A was high: XMPK is off while X is high and XMN2 is off with A at 0 V, so N2
       drifts up (0.11 V after 2 ms in a transient of the schematic at tt), and the operating
       point has N2 at VDDH and X low.
     - minor
     - The cell is not changed, because ISO_AND_X1 keeps its X low and the chain draws about
       0.002 nW at tt, so only the shifter's own state is lost. The 200 ns transient read N2 before
       it had moved, so the isolation bench now runs until every latch node has settled (DR23)
       and shows the state that the cell reaches. At tt N2 rises about 60 mV a millisecond and
       flips at about 17.6 ms, after which X is low. The topology table states the settled output
       of every shifter with VDD off.
     - the state, drift and settled rows of LS_CM_X1 in the isolation bench, met at tt and ss
       after extraction in ``signoff run`` (a 20 ms run at tt and a 200 us run at ss, in
       ``signoff sim`` runs of the same deck); the table of outputs with VDD off in
       ``doc/results.rst``.
   * - LC5
     - ``report_power`` stopped OpenSTA, and OpenROAD on the routed block, with STA-0226
       (unsupported table axes) on any netlist of the library's cells, because the
       ``power_lut_template`` named ``input_net_transition``, which OpenSTA's internal-power model
       does not accept. Timing read the same files without a warning, and the test that OpenSTA
       reads the Liberty never asked for power.
     - blocking for a flow that ends in a power report
     - The power tables take ``input_transition_time`` and ``total_output_net_capacitance`` as
       their axes, as the kit's sg13g2_stdcell Liberty does. The timing tables keep
       ``input_net_transition``.
     - the user's flow in ``tests/test_liberty.py``, which links a netlist of every logic cell
       against each corner's Liberty and runs ``report_checks``, ``report_check_types`` and
       ``report_power``, fails on any Critical, Error or Warning line and on a missing power
       report, and fails on the old axis that ``tests/cases/liberty/old_power_axis.patch`` puts
       back into the writer; the block's power at tt and ss in ``make block``
       (``doc/block.rst``).
   * - LC6
     - A cell placed flipped against its row passed ``check_placement`` and routed with zero
       violations, with its VSS pin on the VDD rail, because the flow ran ``check_power_grid``
       only before placement, when the rows held the TAPs alone.
     - major
     - The flow runs ``check_power_grid`` on VSS, VDD and VDDH again after placement and
       filling, and stops unless it finds every shape of each net connected. The supply grid
       procedures moved into ``block/hustle_power.tcl``, so that your own OpenROAD script can
       draw and check the same grid.
     - ``tests/cases/block/flipped_cell.patch`` in ``tests/test_block.py``, which flips one
       placed cell and stops the flow after placement; the user-like block
       (``tests/cases/block/user_lanes.v``) routed at 65 % with both grid checks clean.
   * - LC7
     - The LEF gave OpenROAD no antenna area, so ``check_antennas`` and antenna repair saw no
       gate on any HUSTLE input and no diffusion on any output, and every macro lacked
       ``FOREIGN``.
     - minor
     - ``hustle/lef.py`` writes ``FOREIGN`` and each signal pin's ``ANTENNAGATEAREA`` and
       ``ANTENNADIFFAREA`` from the layout, as the kit's sg13g2_stdcell LEF does, and the block
       flow stops on any net over the antenna ratios.
     - the hand check of INV_LV_X1's two areas and the writer that counts one gate twice
       (``tests/faults/lef_gate_counted_twice.patch``) in ``tests/test_lef.py``; signoff's lef
       check on the new LEF; the flow stopping on a LEF whose gate areas are shrunk a
       thousandfold (``tests/test_block.py``).
