Design review of dac9
=====================

The plan of dac9 was reviewed twice before any of it was built, and the cells
below its top level once more before they were laid out (third review). The first
review hunted three kinds of failure (normal operation, limits and mode
changes, and budgets) and worked its cases with hand calculations and short
ngspice runs on schematics. The second review read the plan and the
specification only, and simulated nothing. Every finding below is carried by
the plan. The last column names the test or run that covers the finding in
this repository, or says that it is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - At ss, 1.08 V and -40 C the pull-ups of ``sky130_fd_sc_hd`` (pfet_01v8_hvt,
       threshold near 1.04 V) slow a ``dfxtp_1`` to 5 to 7 ns from clock to Q, and
       captures at 10 ns are missed. Settling and update fail there, and the kit
       has no Liberty below 1.28 V that would show it.
     - high
     - Slow and cold at low supply is not a CI corner. It is simulated as a
       crossing and mended or listed with its analysis. Only the three pointer
       registers stay in the logic macro, and the cells' own lvt latches take the
       enables.
     - ``tran`` at ss_hot in sign-off, and ``signoff sim
       signoff/dac9_crossings.toml tran --corner ss_cold,sf_cold``, which
       confirms the case: the pointer registers never leave reset there
       (pending row ``siacell:study:slow_cold_pointer``).
   * - 2
     - A separate cascode needs about 1.10 V at ss and -40 C. With the on switch
       holding its source at 0.80 V, no cascode bias keeps both the source and
       the cascode saturated (9.3 uA at VBC = 0 V, 8.5 uA at 0.1 V).
     - high
     - No separate cascode. The conducting switch acts as the cascode of the
       unit source (9.7 uA at the same corner).
     - The bench ``margins`` of ``signoff/dac9_crossings.toml``, run through
       ``signoff sim`` at the sign-off corners and the crossings, prints the
       margin of every unit segment, switch and bias device at full scale. The
       least of the current sources and bias is 101.3 mV (the mirror at sf,
       1.08 V, -40 C). ``unit_current`` in ``tran`` holds at 9.59 to 9.72 uA.
   * - 3
     - Fifteen hd registers and eight drivers drew 131 uA at tt and 137 uA at
       ff_cold, over the 120 uA of the specification.
     - high
     - The budget is set at ff_cold as 495 fJ a period for logic, latches and
       drivers. No input register, no enable registers in the macro, one bias
       branch.
     - ``supply_current`` in ``tran`` on the schematic with the synthesised
       netlist at transistor level: 111.25 uA at tt and 114.71 uA at ff_cold.
       After extraction: not built yet.
   * - 4
     - The extracted-shaping proof could not pass. At the nominal corner the
       extracted units are equal, so the mismatch is zero, and a slope window
       applied to each sample rejected 2 to 4 of 30 correct samples.
     - high
     - The proof runs on the Monte Carlo samples, with the running-sum bound in
       each sample and the slope window on the averaged spectrum. A spread
       under 0.01% fails with a message.
     - ``python3 -m siacell.extracted`` on the 30 samples of the extracted
       array, and ``tests/test_extracted.py`` (the 30 vectors in
       ``tests/cases/extracted/``, a zero vector, a garbled report.json, the
       off-by-one pointer breaking the bound in all 30 samples).
   * - 5
     - Measured against ideal levels, the update error failed on a static gain
       error of 6.9% at ss and -40 C (code 8 read 186 mV, not 200 mV, 0.55 LSB),
       which ``unit_current`` allows.
     - medium
     - The error is taken against the settled level of the same code in the
       same run.
     - ``tests/test_tran.py``: a 7% gain error gives 0 LSB, an update a
       period late gives 8 LSB.
   * - 6
     - A register on C added a period of loop delay. The user's first-order
       loop then had poles on the unit circle at fs/6 and clipped 12% of codes.
     - medium
     - C is taken at the edge at which the cells switch. There is no input
       register.
     - ``tests/test_pointer.py`` (the cells follow the first edge that takes
       a code, on the RTL and the netlist) and ``tests/test_shaping.py`` (the
       loop through the RTL clips no code after 16 samples).
   * - 7
     - The guard-ring check read the rings from the manifest. A removed ring
       left it nothing to test, and the fault was caught by LVS (floating well)
       or not at all where another tap remained.
     - medium
     - The check starts from the transistors in the GDS. The fault keeps the
       well taps between the rows, so LVS stays clean.
     - ``tests/test_guard_ring.py`` (closed ring, missing side, side without
       contacts, transistor outside the ring, manifest without a ring, wrong
       tap kind, missing and unreadable inputs) and the fault
       ``missing_guard_ring`` of ``signoff/dac9.toml``, caught by the check.
       LVS of the patched array matches (patch applied to a copy, ``make``,
       ``signoff run signoff/dac9.toml --only lvs``).
   * - 8
     - The CI estimate of 41 minutes held for 8 cores. On 2 cores it came to 64
       to 131 minutes, with about 8 s of model loading in each ngspice run.
     - medium
     - The budget is counted in CPU minutes, under 60 of the 120 that two cores
       give in an hour, with one ``tran`` run a corner and three CI corners.
     - ``.ci/run`` prints the time of each step and the total.

Second review
-------------

These cases were found by reading the plan, before the ``tran`` bench and the
pointer logic were built. Both hold for the plan as written, and both rules
below are now part of the bench and of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 9
     - A pointer stuck at 7 (its flip-flops missing captures at ss_hot) passes
       every row. Code c still turns on c cells, the eight periods at code 7
       read the same unit off eight times, and at code 4 nothing switches, so
       the supply current falls. The mismatch bench contains no logic, and the
       paper-sequence proof names no corner, so the block could ship without
       shaping at that corner.
     - high
     - In ``tran``, at every corner and crossing, the eight switch states of
       each period are compared with the Python pointer model, and any
       difference fails the bench.
     - The tran post script compares the switch states of every period with
       the model and fails the run on a difference, at the three sign-off
       corners and at the crossings (``signoff sim
       signoff/dac9_crossings.toml tran``). It found 36 wrong periods of 42 at
       ss, 1.08 V, -40 C, where the pointer registers never leave reset
       (pending row ``siacell:study:slow_cold_pointer``). The own binding row
       ``selection_errors`` of ``signoff/dac9.toml`` names the failure.
   * - 10
     - C has no hold time. The cell latches are clocked through a fast lvt tree
       and the pointer through hd buffers of about 0.6 ns each at ss_hot. If C
       changes 0.2 ns after the edge, the cells take the old code while the
       pointer may take the new one: after codes 4 and 3, P becomes 2 instead
       of 3, and the output count stays right while the rotation is lost.
     - medium
     - Setup and hold of C at the block's pins are stated for every corner.
       ``tran`` changes C at the hold limit after the edge and checks which
       cells are selected.
     - The bench ``timing`` of ``signoff/dac9_crossings.toml`` (``signoff sim
       ... timing --at code_delay=0,0.1,6,7,8,9``) measured a hold of 0 ns and
       a setup of 3, 4 and 2 ns at tt, ss_hot and ff_cold, stated in the
       datasheet. The tran bench changes C at the edge itself.

Third review
------------

The unit cell, the bias and the clock tree were reviewed before their layout
was closed, by a reviewer given the specification, the plan and the cell
netlists of ``build/dac9/dac9.spice``. The cell then had a master latch with a
plain inverter and a driver whose GP stack also held RST_N. Its cases were
worked with hand calculations and ngspice runs of the schematic, with a
stand-in of four 10/5 um segments for each unit, ideal sources for CLK, RST_N,
C and some enables, and about 40 fF of lumped wiring a cell in place of
extraction ("wired" below). The review's decks are its own and are not part of
this repository.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 11
     - Reset released while CLK is high. A cell whose master held 1 was set
       again through CLK, BF and RST_N at the release, and stayed on OUTP until
       the next edge, at tt, ss_hot and ff_cold.
     - medium
     - The master's first gate is a NAND of A and RST_N, so that reset clears
       the master in either clock phase. The RST_N device of the GP stack is
       then redundant and is gone, which also shortens that stack to two
       nfets.
     - The bench ``reset`` of ``signoff/dac9.toml`` releases RST_N 0.5,
       2.5 and 4.5 ns after a rising edge of CLK, with the master holding 1
       when reset began. Its binding own row ``reset_errors`` is 0 at tt,
       ss_hot and ff_cold on the extracted cell (``signoff sim
       signoff/dac9.toml reset``). The same bench on the schematic of the cell
       before this fix (NAND replaced by an inverter, RST_N in the GP stack,
       a patched copy run with ``--schematic``) counts 3 errors at each of
       the three corners.
   * - 12
     - Reset with the clock stopped low, release in either phase of a running
       clock, and the first code after reset.
     - none
     - None. Every cell is on OUTN while RST_N is low, and the first code
       selects cells from 0.
     - The paper's sequence after reset in tran at every corner and crossing.
   * - 13
     - Hold of C. A falling enable must wait 0.20 ns (ff_cold) and 0.40 ns
       (ss_hot) after the edge on the schematic, 0.30 and 0.80 ns wired. C
       reaches an enable in 0.11 and 0.30 ns, so C must hold about 0.2 and
       0.5 ns wired.
     - medium
     - A hold time for C stated from the extracted block.
     - The timing bench of ``signoff/dac9_crossings.toml`` on the schematic
       gives a hold of 0 ns at tt, ss_hot and ff_cold (dac9 datasheet, "Code
       timing"). It has not been run on an extracted block.
   * - 14
     - Make-before-break at both transitions.
     - none
     - None. A gate rises only through a pfet gated by the other gate, so both
       gates are never high together. The gates cross at 0.16 V or less.
     - The ``cell`` bench prints the crossing voltage at both transitions
       (8 to 43 mV extracted at the sign-off corners).
   * - 15
     - Leakage of the standard-threshold logic when hot.
     - none
     - None. The eight cells leak 0.44 uA or less at ff and fs, 1.08 V,
       125 C, and the clock tree's lvt pfets leak most.
     - The leakage bench at ff_hot and fs_hot ("dac9 crossings and margins",
       "Supply current when hot").
   * - 16
     - Weak pull-ups when slow and cold. A pfet_01v8 of 0.42/0.15 um gives
       3.3 uA at ss_cold and 1.5 uA at sf_cold. Wired, ss_cold settles in
       6.8 ns, and at sf_cold the cells do not finish switching in the period.
       A trial with 0.84 um pull-ups mended sf_cold for about 2 uA more supply
       current at ff_cold.
     - medium
     - Not mended. Both crossings fail in tran already, because the pointer's
       registers never leave reset there, and the pull-ups would fail them
       again once the pointer is mended.
     - Pending row ``siacell:study:slow_cold_pointer``, which now names the
       cells' pull-ups as well.
   * - 17
     - supply_current at ff_cold. On the schematic the block draws 104.3 uA.
       With the extracted cell, the top-level clock and enable wiring and the
       routing inside the macro the review estimates about 124 uA, against
       120 uA. The pointer alone draws 13.2 uA against the plan's 10 uA.
     - high
     - The bias branch is halved (1.25 uA) and the cell redrawn for less
       coupling. The estimate still leaves no margin; it is in the datasheet's
       supply section with the parts that would have to change.
     - supply_current on the extracted block, 135.17 uA at ff_cold in
       ``signoff run signoff/dac9.toml``; pending row
       ``dac9:spec:supply_current`` with its three attempts (see the review of
       the supply budget below).
   * - 18
     - Delay and settling. From CLK at the top pin to the gate crossing the
       delay is up to 2.55 ns wired, where the plan allows 0.5 ns, and settling
       at ss_hot is 3.5 to 3.9 ns wired against 4.0 ns. The 0-to-8 step is the
       slower one.
     - medium
     - The two-nfet GP stack of row 11 shortens turn-on: 1.05 ns extracted at
       ss_hot against 1.33 ns with three nfets.
     - The ``cell`` bench on the extracted cell, and settling on the
       extracted block, 2.71, 3.87 and 2.01 ns at tt, ss_hot and ff_cold in
       ``signoff run signoff/dac9.toml``.
   * - 19
     - Bias. The mirror stays saturated at every corner (0.22 V across it at
       ss_cold). A two-finger 5/5 um diode is not a copy of the 10/5 um
       segments of the array's schematic, so the units ran 2 to 5% low.
     - low
     - The diode is one 5/5 um finger, the fingers the array is drawn with.
       The array's schematic still lumps two fingers into one 10/5 um device.
     - margins at every corner and crossing. The schematic and the extracted
       array differ in model bin, which the extracted top level will show.
   * - 20
     - pfet_01v8 of L 0.15 um is drawn in the cell but not in a signed-off FET
       row.
     - low
     - Two rows of it are drawn cases of ``signoff/drawn_cells.toml``.
     - ``drawn_row_ps_min`` and ``drawn_row_ps_4f`` in ``signoff run
       signoff/drawn_cells.toml``.
   * - 21
     - Views, wells and area. The three cells are missing from the plan's
       views table, each cell needs an n-well on VDDA and one on VDDD, and the
       bias pfets need an n+ ring. The area still holds (about 9,000 to
       12,000 um2).
     - low
     - The cells are ``[[cell]]`` entries of ``signoff/dac9.toml``, each cell
       keeps its two wells 1.27 um apart, and the bias pfets sit in n+ rings.
     - DRC, LVS and extraction of the three cells, and the guard-ring check.

Review of the supply budget
---------------------------

The extracted block's first supply figure was reviewed with the
specification and the plan, by splitting the extracted cell's charge with
three variants of the cell bench and working the parts by hand. The rows keep
the plan's review numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 9
     - With the measured split and a leaner pointer the block still comes to
       about 126 to 131 uA at ff_cold. The switch gates are 22 to 39% of the
       23 fC event, 19 fC of the cell's charge is wiring and junctions, and
       the clock takes 17 fC a cell and period.
     - high
     - The 120 uA is split by part on the extracted block, and the cuts come
       from the cell's wiring (minimum-width bars and tracks), its clock load
       (no clocked pull-ups) and the pointer (a shallow decode whose toggling
       part is kept apart).
     - The datasheet's supply section (net charge table, split by part,
       attempts). 135.17 uA at ff_cold in ``signoff run signoff/dac9.toml``,
       pending row ``dac9:spec:supply_current``.
   * - 10
     - A 1/0.35 um switch pair slows the drain's recovery, and the cell bench
       leaves the drain line's capacitance out.
     - high
     - The switch pair stays 2/0.35 um. The cell bench loads D with 29.6 fF
       of the array's drain line, and settling at ss_hot is split into clock
       path, cell, output RC and drain recovery.
     - The ``cell`` bench, and settling on the extracted block, 3.87 ns at
       ss_hot (datasheet, Extracted block).
   * - 11
     - With a 1/0.35 um switch the current source has about no margin at ss,
       1.08 V.
     - high
     - As row 10.
     - The margins bench at every corner and crossing (margins reference),
       run on the schematic with the switch as built.
   * - 12
     - Weaker clock-tree inverters save about 0.5 uA but slow the edge.
     - medium
     - The cell's clock load is lightened and the bench runs on the tree's
       real edge. The branches were then made twice as wide, which costs
       1.1 uA at ff_cold and brings settling at ss_hot from 4.32 to 3.87 ns.
     - The ``cell`` bench's tree rows (``tree_delay``, ``cell_clock_rise``,
       ``tree_charge``) in ``signoff/dac9.toml``.
   * - 13
     - The leaner pointer is two periods late at ss_cold, and any pointer of
       hd cells fails the slow-cold crossing.
     - medium
     - The pointer stays in ``sky130_fd_sc_hd``. Its variants are judged on
       ff_cold current and ss_hot and ss_cold timing together (pointer
       reference).
     - The pointer bench in ``signoff/dac9_crossings.toml``; pending row
       ``siacell:study:slow_cold_pointer``.
   * - 14
     - With C from a register on the block's clock, the binary pointer's
       decode missed the cells' latches at ss_hot, and at tt, 1.08 V, -40 C
       even with C at the edge.
     - high
     - ~P is held one-hot; four gates lie from C to an enable.
     - The registered and cold rows of ``signoff/dac9.toml``.
   * - 15
     - With slow transistors the pointer stops at 1.08 V, 27 C and at 1.2 V,
       -40 C.
     - high
     - Out of reach with hd flip-flops; the rows stay open.
     - The slow rows of ``signoff/dac9.toml``.
