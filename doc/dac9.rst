dac9 datasheet
==============

dac9 is the rotated 9-level current-cell DAC of section 2.2 of "A Noise-Shaping
Algorithm of Multi-bit DAC Nonlinearities in Complex Bandpass Delta-Sigma AD
Modulators". Eight unit current cells of 10 uA are steered between OUTP and
OUTN. A pointer treats the cells as a ring and turns on the next c cells for a
code c, so that the mismatch of the cells is shaped by (1 - z^-1).

Design
------

Each unit is a pfet_01v8_lvt source of 40/5 um (four segments of two 5/5 um
fingers) in the common-centroid array ``dac9_array``, with its gate at VBP.
Its drain goes to a pair of pfet_01v8_lvt switches of 2/0.35 um, one to OUTP
and one to OUTN. The conducting switch is the cascode of the source, and there
is no separate cascode. The sizes are explained in the unit sizing record.

VBP is made by the bias: IREF flows into an nfet_01v8_lvt diode of 10/4 um, a
mirror branch of half that width pulls 1.25 uA from a pfet diode of one 5/5 um
finger (an eighth of a unit), and a pfet of 10/10 um decouples VBP to VDDA.

Every cell has its own latch and driver on VDDD beside its switches. A local
inverter makes CLKB from CLK. The master latch, two transmission gates and two
inverters (the first a NAND with RST_N), is open while CLK is low and holds
the enable from the rising edge of CLK. The driver is a set-reset latch of two
complex gates. While CLK is high it pulls the gate of one switch low through a
series stack from the master (GP through CLK and BF, GN through CLK and B). A
gate rises only once the other gate is low, so one switch is always on and the
unit drain never collapses. Only the pull-downs are clocked. The gate that is
to fall at the next edge therefore floats high from the master's change, at
most half a period before that edge, until the edge pulls it down. At ff,
1.32 V and 125 C it droops by at most 65 mV over that time (GP from 1.320 to
1.255 V, GN to 1.284 V, in the cell bench of ``signoff sim signoff/dac9.toml
cell --corner ff_cold --at temp=125``), far from turning its switch on. The
two clocked pull-up pfets that would hold it, one for each gate, would cost
every cell two more gates on CLK. RST_N clears the driver at once (GN low, GP high),
so every cell steers to OUTN in reset, and clears the master through the NAND,
so that a release while CLK is high does not set the driver from an old
enable. The pull-ups are pfet_01v8 of 0.42/0.15 um and the pull-downs
nfet_01v8_lvt of 0.42/0.15 um, because lvt pull-ups leak too much at 125 C
(see "Outside the sign-off corners"). The clock reaches the eight cells
through a root inverter and two branch inverters of four cells each, all lvt.

The pointer (``rtl/dac9_pointer.v``, see the pointer reference) holds ~P
one-hot in eight flip-flops (``sky130_fd_sc_hd__dfrtp_4`` and one
``dfstp_4``) and decodes the eight enables combinationally from P and C, so
the code is taken at the edge at which the cells switch. From C to an enable
there are four gates, from CLK a flip-flop and two gates. It is synthesised
by Yosys to 120 ``sky130_fd_sc_hd`` cells, which the schematic instantiates
from the kit's SPICE.

Ports
-----

=======  =========  ==========================================================
port     direction  description
=======  =========  ==========================================================
VDDA     supply     1.2 V for the current cells and the bias
VDDD     supply     1.2 V for the pointer, the latches, the drivers and the clock
VSS      ground     common ground and substrate
CLK      input      update clock, rising edge, 100 MHz; the figures are for
                    an edge of 0.1 ns from 10 to 90 % at the pin
RST_N    input      asynchronous reset, active low: pointer to 7, every cell to OUTN
C0..C3   input      code 0 to 8, binary; 9 to 15 are taken as 8
IREF     input      2.5 uA into the block
OUTP     output     C x I_unit
OUTN     output     (8 - C) x I_unit
=======  =========  ==========================================================

Layout
------

.. image:: dac9_layout.png
   :alt: dac9 layout

The picture is rendered from the GDS that ``make`` builds, with the kit's
KLayout layer colours::

   python3 -m siacell.render build/dac9/dac9.gds doc/dac9_layout.png --width 1000

``python3 -m siacell dac9`` (``siacell/top.py``) writes the Magic Tcl of the
top level, which places the subcells as built and routes them. From the
bottom up:

=====================  ====================================================================
part                   place and wiring
=====================  ====================================================================
``dac9_bias``          bottom left, mirrored so that VBP faces the array; VBP on met2 to the
                       array's gate line, VDDA on met1 to the array's ring, its p+ ring the
                       VSS port, IREF a met2 port on the left edge
``dac9_array``         bottom right, 2 um from the bias; its ring is the VDDA port's ring
drain channel          eight met3 tracks, one a unit, from each cell's D down to the nearer
                       of its unit's two drain lines, which run up on met2 past the array's
                       drain bars
unit-cell row          ``dac9_cell`` 0 to 3, ``dac9_clock``, then ``dac9_cell`` 4 to 7
                       mirrored, in ring order, 0.27 um apart with p+ tap, li1 and met1
                       across the gaps; OUTP and OUTN run the whole row on met3 to the
                       right edge, VDDA on met1 along the switch rings and down to the
                       array's ring at both ends, VDDD on met2 over the rails, RST_N on
                       met2 along the cells' reset bars, one line each side of the clock
                       cell (whose VDDD goes up to the strap through that level) joined
                       on met4 over it, VSS up the left edge on met3
enable channel         ten met2 tracks at 1 um pitch (CLK0, CLK1, EN0 to EN7) between the row and the
                       macro, met3 from the macro's pins and the tree's outputs to the
                       tracks and down into each cell's EN and CLK bar
``dac9_logic``         above the channel, centred on the row and moved by whole sites
                       until every met3 line clears its neighbours; its supply straps
                       come down to the row on met3
inputs                 C0 to C3, CLK and RST_N on met2 straight up from the macro's north
                       pins to the top edge; CLK and RST_N cross the macro on met4 to the
                       tree's input and to the row's reset line
=====================  ====================================================================

The block is 153.67 x 111.39 um (17,116 um2, ``dac9.area_um2`` of ``signoff
run signoff/dac9.toml``), against the specification's 20,000 um2. Every port
is labelled on metal in the top cell. DRC (the kit's KLayout deck and Magic's
full rules) and LVS (1,718 devices and 12 ports, no subcell left as a black
box) are clean in the same run. That KLayout deck is ``sky130A_mr.drc``, which
has no poly.7 rule (diffusion 0.25 um past a gate). The kit's other KLayout deck,
``sky130A.lydrc`` with its front-end rules on (``FEOL = true``), run with
KLayout 0.30.8 on the block's GDS from ``make`` at this commit, finds no poly.7
and one licon.12, over the decap of ``dac9_bias``. Its licon.12 test marks any
diffusion under a gate that is 5.7 um across both ways; the decap's source and
drain strips are 0.34 um wide, with 29 contacts each along their 10 um.

Specification
-------------

The figures are from ``signoff run signoff/dac9.toml``: the ``tran`` bench on
the extracted block (Magic's extraction with wiring capacitance, the
configuration's default for ``dac9``) at the three sign-off corners and the
``mismatch`` bench on the extracted array, as the run leaves them in
``build/signoff/dac9/spec/values.csv``. The tran bench loads each
output with 2.5 kohm parallel 100 fF and changes C at the CLK edge, the hold
limit of the block.

===============  ===================  ==========  ==========  ==========  ==================
row              limit                tt          ss_hot      ff_cold     view
===============  ===================  ==========  ==========  ==========  ==================
unit_current     8.5 to 11.5 uA       9.931       9.876       10.064      extracted block
settling         4.0 ns at most       2.712       3.863       2.009       extracted block
update_rate      0.5 LSB at most      0.0034      0.0066      0.0032      extracted block
supply_current   120 uA at most       159.94      153.02      167.96      extracted block
selection        0 periods            0           0           0           extracted block
selection,       0 periods            0           0           0           extracted block
registered C
update_rate,     0.5 LSB at most      0.0034      0.0100      0.0032      extracted block
registered C
unit_mismatch    1.0 % at most        0.642                               extracted array,
                                                                          worst of 30
area             20,000 um2 at most   17,116                              layout
===============  ===================  ==========  ==========  ==========  ==================

On the extracted block every row holds at the three corners except
supply_current, which stays over the specification's 120 uA at every corner
(see Supply current). The schematic's
figures have not been rerun with the one-hot pointer.

The figures hold for the CLK edge of the tran bench, 0.1 ns from 10 to 90 %
at the pin. A slower edge lengthens settling at ss_hot, where it is 0.14 ns
inside its row.

unit_current is the lowest of the eight units; on the extracted block they
differ by 1.6 nA at tt. The settling figure is the worse of the 0-to-8 and
8-to-0 steps.

The configuration adds rows of its own. ``selection_errors`` is binding: in
every period of the tran sequence the eight switch states must agree with the
pointer model, so a stopped or skipping pointer fails by name; they agree in
all 42 periods at the three corners. The tran post script also fails the run
on a difference. ``selection_errors_register`` and ``update_rate_register``
are the same rows of the bench ``tran_register``, with C from registers (see
Extracted block, Timing), and ``register_clk_to_c`` gives those registers'
clock-to-C delay. ``selection_errors_cold`` and ``update_rate_cold`` are the
tran rows at tt, 1.08 V and -40 C, ``selection_errors_slow_room`` and
``update_rate_slow_room`` at ss, 1.08 V and 27 C, and
``selection_errors_slow_cold`` and ``update_rate_slow_cold`` at ss, 1.2 V and
-40 C (ss with high resistors and capacitors, as ss_hot); the block does not
work at any of the three (see Operating range). ``vdda_current`` and ``vddd_current`` are stretch rows with the
two parts of ``supply_current`` (see Supply current), and ``unit_ua_0`` to
``unit_ua_7`` are stretch rows that list the eight unit currents of every
Monte Carlo sample for the extracted shaping proof.

Extracted block
---------------

Signoff extracts the flattened block with Magic (``parasitics = "c"``, wiring
capacitance without resistance: the cells keep their own RC extraction in the
cell bench, and an RC extraction of the whole block gave 55,583 resistors,
43,489 of them on VDDA in the array, and its tran run at tt was stopped
unfinished after 12 minutes, where the capacitance-only netlist ran the three
corners side by side in 6.5 minutes). The pex check gives 2,317 fF of wiring.
The table groups the extracted capacitance of each net, ground and coupling
together, from ``build/signoff/dac9/netlists/dac9.spice``.

=======================  ==========  ==================================================
nets                     C (fF)      note
=======================  ==========  ==================================================
D0 to D7                 217.1       18.6 (D4) to 37.4 (D0); 15.4 to 29.6 of each is the
                                     array's own drain lines and bars
inside the pointer       1018.2      the pex figure of ``dac9_logic``, 120 cells
inside the unit cells    151.6       eight cells, 19 fF each
EN0 to EN7               105.6       7.3 to 23.1 fF each, from the last gate in the
                                     macro to the cell
RST_N                    70.1        the row's reset line, static in operation
CLK0, CLK1               47.4        24.0 and 23.4 fF, from the tree to four cells each,
                                     with the cells' own CLK wiring (4 x 3.51 fF)
C0 to C3                 43.2        driven from outside, 1.6 (C3) to 15.6 fF
OUTP, OUTN               25.9, 25.1  the met3 rails across the row
VBP                      219.1       the array's gate line, static
=======================  ==========  ==================================================

**Supply.** VDDA draws 80.95, 80.59 and 82.02 uA at tt, ss_hot and ff_cold:
the extracted array's units carry 9.93 uA at tt. VDDD draws 79.00, 72.42 and
85.94 uA. "Supply current" gives the parts.

**Timing.** The pointer's registers take CLK at the pin and the cells take
their enables at CLK0 and CLK1, 0.66 ns later at ss_hot through the tree (the
cell bench's tree delay). An enable must settle before its cell's latch
closes, from the CLK edge through a flip-flop and two gates and from a change
of C through four gates. The tran bench changes C at the edge. The bench
``tran_register`` (``benches/tran_register.py``) runs the 24 periods of the
tran stimulus in which C changes (zero scale, the full-scale steps, the
paper's sequence and the mixed sequence) with C0 to C3 from four ``sky130_fd_sc_hd__dfxtp_1`` registers on the block's
clock and CLK from a ``sky130_fd_sc_hd__clkbuf_16``, both on VDDD, as a
modulator's quantiser drives the block. Its rows are binding:

=================================  ==========  ==========  ==========
figure                             tt          ss_hot      ff_cold
=================================  ==========  ==========  ==========
selection_errors_register          0           0           0
update_rate_register, LSB          0.0034      0.0100      0.0032
register_clk_to_c, ns              1.99        3.11        1.20
=================================  ==========  ==========  ==========

The figures are those of ``signoff run signoff/dac9.toml``. Every period of
both benches selects the model's cells at the three corners, so C may change
from the CLK edge (the tran bench) to at least 3.11 ns after it at ss_hot (a
setup of 6.89 ns). The pointer bench on the schematic puts its latest enable
3.42 ns after the edge at ss_hot with C at the edge (pointer reference).

**Settling.** The full-scale step settles in 2.71, 3.87 and 2.01 ns at tt,
ss_hot and ff_cold. At ss_hot it adds up as follows, with the parts from the
cell bench (tree delay and CLK-to-crossing of the worse transition) and the
output RC from the load (2.5 kohm with 100 fF and about 26 fF of rail, so
0.32 ns and ln 16 of it for 0.5 LSB of an 8 LSB step); the rest is the unit
drain's recovery. The drain must move by the difference of the two switches'
source voltages. 10 uA into D0's 37.4 fF gives about 1.0 ns for 0.28 V.

======================================  ========  ==========================================
part                                    ss_hot    from
======================================  ========  ==========================================
clock path, CLK pin to the cell's pin   0.66 ns   cell bench, tree_delay
cell, CLK pin to the gates' crossing    1.28 ns   cell bench, cell_delay (turning on)
output RC to 0.5 LSB                    0.88 ns   2.5 kohm x 126 fF x ln 16
drain recovery and the rest             1.05 ns   the difference
settling (tran)                         3.87 ns   ``signoff run signoff/dac9.toml``
======================================  ========  ==========================================

Before the tree's branches were doubled the same step took 4.32 ns at
ss_hot (read from the waveform of a run with 15 wrong periods, which lie
after the step).

Code timing
-----------

C is taken at the rising edge of CLK by the pointer registers and, through the
decode, by the eight cell latches. C must be stable from its setup time before
the edge until its hold time after it. The bench ``timing``
(``benches/timing.py``, listed in ``signoff/dac9.toml`` without a row) runs
the stimulus of the tran bench (the paper's sequence, a mixed sequence and
full-scale steps, 21 codes) on the extracted block with every change of C
moved to ``code_delay`` ns after the edge before the one that takes it, and
counts the periods whose switch states differ from the pointer model. A
code_delay of d gives the old code a hold of d and the new code a setup of
10 - d ns, from the middle of the CLK edge to the start of the 100 ps ramp of
C at the pins.

.. code-block:: sh

   signoff sim signoff/dac9.toml timing --corner ss_hot --at code_delay=5,6,7
   signoff sim signoff/dac9.toml timing --corner tt --at code_delay=5,7

=======  ==========  ========================  =========
corner   setup of C  periods wrong at less     hold of C
=======  ==========  ========================  =========
tt       5 ns        14 of 21 at 3 ns          0 ns
ss_hot   5 ns        14 of 21 at 4 ns,         0 ns
                     19 of 21 at 3 ns
ff_cold  8.80 ns     not measured              0 ns
=======  ==========  ========================  =========

The setup at tt was not run at 4 ns, and at ff_cold only the registered
bench's 1.20 ns after the edge was run. The ``dfxtp_1`` registers of
``tran_register`` change C 1.99, 3.11 and 1.20 ns after the edge at tt,
ss_hot and ff_cold, inside these setups, and every period of that bench
selects the model's cells (``signoff run signoff/dac9.toml``). The hold is
zero: the cell latches close within the clock tree's two inverters and their
own, before the four gates from C pass a change on. The tran bench changes C
at the edge itself and fails when a cell other than the model's is on in any
period.

Cells
-----

Below the top level, dac9 has four cells of its own besides the logic macro.
Each is drawn by a generator from the parameter set in ``siacell/dac9.py`` that
also renders its schematic, and each is signed off in ``signoff/dac9.toml``
for DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction
with wire resistance (``parasitics = "rc"``). ``make checks`` runs the
guard-ring check on every one of them. The figures are those of ``signoff run
signoff/dac9.toml``.

==============  =========================================  ==========  ===========  ========
cell            contents                                   area um2    LVS          wiring
==============  =========================================  ==========  ===========  ========
``dac9_cell``   switch pair, master latch, driver, local   194.9       28 devices   37.47 fF
                clock and reset inverters
``dac9_clock``  root inverter, two branch inverters        38.30       6 devices    5.88 fF
``dac9_bias``   nfet mirror pair, pfet diode, decap        1005.4      4 devices    70.53 fF
``dac9_array``  32 unit segments with dummies              5862.1      32 devices   822.6 fF
==============  =========================================  ==========  ===========  ========

LVS counts devices after parallel fingers are merged and dummies dropped.

Unit cell
~~~~~~~~~

``dac9_cell`` is 17.3 um wide and 10.8 um high, so eight cells side by side
span 138 um above the 112 um of the array. Its logic is drawn by the logic-cell
generator (primitive reference, section "Logic cells") from the subcircuit and
the column order ``CELL_ORDER``: the master's inverter and NAND, its
transmission gates paired so that each column has one clock phase, the local
clock inverter, the GP gate, the GN gate and the reset inverter. The logic
sits in a p+ ring on VSS, with its pfets in an n-well on VDDD. The switch pair
sits below it in an n+ ring of its own on VDDA, in a separate n-well more than
1.27 um away (nwell.2a). The two switch gates are 1.5 um apart, and the router
keeps the GP and GN tracks a level apart where they run side by side. Both
cut the coupling between the two gates, which swing against each other and
push the gate that is still low below 0 V. It is 0.73 fF as drawn, against
1.13 fF with the gates 0.69 um apart and the tracks on neighbouring levels.

=======  ======  ================================================================
port     metal   place
=======  ======  ================================================================
D        met2    bottom edge, below the common strip of the switches, so that a
                 unit's drain line from ``dac9_array`` reaches it from below
OUTP     met3    rail across the whole cell, joined by abutment
OUTN     met3    rail across the whole cell, joined by abutment
EN       met2    the net's track in the logic
CLK      met2    the net's track in the logic
RST_N    met2    the net's track in the logic
VDDA     met1    bottom side of the switch ring
VDDD     met1    supply rail along the top of the logic
VSS      met1    bottom side of the logic ring
=======  ======  ================================================================

The bench ``cell`` (``benches/cell.py``, deck ``build/dac9_cell/cell.sp``)
places the extracted cell as it sits in the block. Its drain D carries one
unit source as drawn in the array (eight kit pfets of 5/5 um on VBP from the
extracted bias cell) and a capacitor of 29.6 fF to VDDA for the array's own
drain line and bars of D0, the worst unit drain (see "Extracted block"). Of
those 29.6 fF, 11.9 fF go to VDDA and 7.1 fF to VBP, which the bias decap
holds to VDDA, 8.1 fF to the other drain lines and 2.5 fF to the substrate, so
the capacitor goes to VDDA. D moves by less than 0.1 V, so the choice of rail
only decides which source returns the displacement current. OUTP and OUTN are
held at 0.1 V, their level at code 4.

CLK reaches the cell through the extracted ``dac9_clock``, which an ideal
100 MHz source with 100 ps edges drives at its CLK. Each branch carries four
extracted cells and a capacitor for its top-level wire. CLK0 and CLK1 are
24.0 and 23.3 fF in the extracted block, but that includes the CLK wiring of
the four cells (3.51 fF each in their own extraction) and of the tree
(0.78 fF), which the extracted cells here carry themselves, so the capacitors
are 9.18 and 8.48 fF. On CLK0 sit the cell under test, a second cell with EN
held high and two cells with EN held low, and on CLK1 four more cells with EN
held low. The held cells take the unit current at D from an ideal source.
The cell under test has VDDD to itself, the cell with EN held high has a
supply of its own (VDDH), and the tree and the six other cells share a third
(VDDT). EN of the cell under test toggles in every period, so it turns on and
off at alternate rising edges, and the current into its CLK pin runs through a
0 V source.

Over the last two periods the post script prints the following figures for
both transitions. The rows are stretch rows of ``signoff/dac9.toml``.

=======================  =========================  ====================================================
row                      figure                     meaning
=======================  =========================  ====================================================
``cell_delay``           ``clk_to_cross_ns``        from the cell's CLK pin at half the supply to the
                                                    crossing of GP and GN, the slower transition
``tree_to_cross``        ``tree_to_cross_ns``       as above, from the tree's CLK input
``tree_delay``           ``tree_delay_ns``          from the tree's CLK input to the cell's CLK pin
``cell_clock_rise``      ``clk_rise_ns``            10 to 90% rise time at the cell's CLK pin
``drain_excursion``      ``drain_excursion_mv``     largest departure of D from its level before the edge
``vddd_charge``          ``vddd_charge_fc``         charge from VDDD in a period, the mean of the two
``vddd_held_charge``     ``vddd_held_charge_fc``    charge from VDDH in a period, the clock alone
``cell_clock_charge``    ``clk_charge_fc``          charge into the CLK pin within 2.5 ns of its rising
                                                    edge, the mean of the two edges
``tree_charge``          ``vddt_charge_fc``         charge from VDDT in a period
=======================  =========================  ====================================================

``cell_delay`` keeps its meaning from the cell's own CLK pin, so that it
describes the cell, and the tree's part is in ``tree_delay``. The table gives
the figures at the sign-off corners, both transitions (on, then off) where
there are two, from ``signoff sim signoff/dac9.toml cell --corner
tt,ss_hot,ff_cold`` on the extracted cells (the same figures as ``signoff run
signoff/dac9.toml``) and the same with ``--schematic`` on the schematics
(with the same wire and drain-line capacitors).

========================================  ==============  ==============  ==============
figure                                    tt              ss_hot          ff_cold
========================================  ==============  ==============  ==============
CLK to crossing, ns, extracted            0.721, 0.650    1.280, 1.216    0.413, 0.372
CLK to crossing, ns, schematic            0.330, 0.276    0.611, 0.540    0.184, 0.153
tree CLK to crossing, ns, extracted       1.147, 1.076    1.941, 1.874    0.707, 0.665
tree CLK to crossing, ns, schematic       0.595, 0.540    1.031, 0.959    0.365, 0.334
tree delay, ns, extracted                 0.426           0.660           0.294
CLK rise time, ns, extracted              0.629           0.917           0.439
CLK rise time, ns, schematic              0.307           0.460           0.209
drain excursion, mV, extracted            -51.5, -31.1    -58.3, -32.9    -38.7, -22.0
drain excursion, mV, schematic            -33.6, -16.6    -42.3, -20.2    -23.1, -10.5
VDDD charge, fC, extracted                28.03, 19.72    26.27, 18.58    29.97, 20.89
VDDD charge, fC, schematic                10.17, 7.16     9.58, 6.75      11.04, 7.72
VDDD charge with EN held, fC, extracted   4.42            4.13            4.71
VDDD charge with EN held, fC, schematic   1.46            1.36            1.58
CLK pin charge, fC, extracted             7.70, 7.31      7.11, 6.57      8.46, 8.14
CLK pin charge, fC, schematic             2.76, 2.69      2.45, 2.34      3.13, 3.06
VDDT charge, fC, extracted                129.88          118.14          142.58
========================================  ==============  ==============  ==============

The drain dips rather than rises: the gates cross at 11 to 65 mV, so both
switches conduct at the crossing, and the GP-GN coupling pushes the gate that
is still low below 0 V, which the drain follows. Turning on is the slower
transition, because GN then rises through three series pfets and GP, when
turning off, through two. Extraction about doubles the delay and nearly
triples the charge, which is the wiring and the junctions of the cell (see the
net charge table in "Supply current"). The branch inverters of the tree drive
the wire and four CLK pins, and the edge at the cells rises in 0.63 ns at tt.
The drain line halves the excursion. With CW0 and CW1 of the deck set to the
block's whole branch capacitance, which counts the cells' CLK wiring twice,
the first cell's tree reached the crossing 0.40 ns later at tt and its
charges changed by 1% or less.

Each figure was once compared with a hand calculation on the extracted
netlist of the first layout of the cell (with its clocked pull-ups), driven by
an ideal 100 ps edge at CLK and with only the unit source on D. The charge of
the cell as built is compared with the net charge table in "Supply current". The charge is the sum over the nets that
VDDD charges of n x C x VDD, with C the net's extracted wiring plus the gate
capacitance of its devices (Cox x W x L and overlap, an upper bound) or their
ngspice operating-point capacitance averaged over the two periods, and the
junctions of the extracted source and drain areas. CLK, EN and A are left out,
because the bench's sources charge them. The delay is a stage estimate
t = C x dV / I: the first gate falls through its two-nfet stack, and the other
gate, pushed below 0 V by the coupling, climbs back to the crossing through
its pfet stack. The excursion is the quasi-static cross_v + Vsg(I/2) - Vsg(I)
of the switch at the bench's unit current.

=========================  ============================  ==============  ================
figure                     hand, tt / ss_hot / ff_cold   bench, ideal    bench / hand
                                                         CLK edge
=========================  ============================  ==============  ================
charge, Cox, fC            29.46 / 26.85 / 31.97         26.84 / 25.13   0.90 to 0.94
                                                         / 28.66
charge, operating point    24.85 / 22.77 / 26.90                         1.07 to 1.10
delay on, ns               0.604 / 1.117 / 0.362         0.635 / 1.047   0.94 to 1.07
                                                         / 0.387
delay off, ns              0.530 / 1.059 / 0.310         0.475 / 0.868   0.82 to 0.92
                                                         / 0.286
excursion on, mV           -62.3 / -65.9 / -54.5         -100.9 / -95.0  1.44 to 1.71
                                                         / -93.2
excursion off, mV          -46.9 / -37.7 / -38.4         -70.5 / -63.3   1.50 to 1.68
                                                         / -62.3
=========================  ============================  ==============  ================

The bench lies between the two charge estimates at every corner, and both
agree on the slower transition. The quasi-static excursion leaves out the
coupled dip of the gate that stays on. Solved with the bench's own gate
waveforms it gives 0.72 to 0.91 of the bench. The same hand model on the
schematic bench agrees within 0.65 to 1.21.

The bench ``reset`` (``benches/reset.py``, deck ``build/dac9_cell/reset.sp``)
runs the same cell, unit source and bias with EN held high, an ideal clock
at CLK and no drain line, so the master holds 1 whenever RST_N falls. RST_N falls in a low phase of CLK and is
released in a high phase, 0.5, 2.5 and 4.5 ns after the rising edge, in three
cases of one run. In each case the cell must be on before reset, on OUTN in
reset, still on OUTN from the release to the next rising edge, and on after
that edge. The number of states that differ is the binding own row
``reset_errors`` of ``signoff/dac9.toml``. The table gives the row and the
least GP and greatest GN from the release to the next edge, over the three
cases, from ``signoff sim signoff/dac9.toml reset`` on the extracted cell.

==================================  ==============  ==============  ==============
figure                              tt              ss_hot          ff_cold
==================================  ==============  ==============  ==============
reset_errors                        0               0               0
least GP after the release, V       1.141           1.023           1.258
greatest GN after the release, V    0.022           0.025           0.018
==================================  ==============  ==============  ==============

With the master's NAND replaced by an inverter and RST_N added to the GP
stack, which is the cell before the third design review, the same bench on
that schematic counts 3 errors at each corner: the cell is set at every
release and stays on OUTP until the next edge.

Bias cell
~~~~~~~~~

``dac9_bias`` is 38.2 um by 26.1 um. The mirror pair is one nfet row of 2.5/4
um fingers in pairs about a drain strip, in the order XN0 XN1 XN0 (four fingers
of XN0, two of XN1) with a dummy at each end, so that both centroids lie at the
row centre. Every other strip is a source on VSS, and the row sits in a closed
p+ ring on VSS. The pfet diode (one 5/5 um finger) and the decap (one 10/10 um
finger) sit each in a closed n+ ring on VDDA, in one n-well 1.82 um from the p+
ring. The schematic writes XN0 and XN1 per finger, as drawn, because the kit's
threshold rises as W narrows: a 5 um device against a 10 um one mirrors 10%
low, and the unit current fell to 8.65 uA at tt that way.

=====  ======  ==========================================================
port   metal   place
=====  ======  ==========================================================
IREF   met2    right edge, between the p+ ring and the n-well
VBP    met2    left edge, in the same gap
VDDA   met1    top side of the decap ring
VSS    met1    bottom side of the mirror ring
=====  ======  ==========================================================

LVS keeps the decap and compares its size. Its source, drain and body share
VDDA but its gate is on VBP, so it is no shorted dummy. The fault
``missing_decap`` of ``signoff/dac9.toml`` leaves its transistor out of the
layout with its ring and wires kept, and LVS fails the cell ("pfet_01v8_lvt: 1
in the layout, 2 in the schematic (parallel ones as one); in the layout, port
VBP lacks 1 pfet_01v8_lvt gate"). Drawn 12/10 or 10/8 um against the
schematic's 10/10 um, it fails with "XC0 is pfet_01v8_lvt W=10 L=10 in the
schematic and W=12 L=10 in the layout" and the like.

Clock tree
~~~~~~~~~~

``dac9_clock`` is drawn by the logic-cell generator from ``CLOCK_ORDER``: a
branch inverter, the root inverter and the other branch inverter, in one p+
ring, 6.1 um by 5.8 um. Its ports CLK, CLK0 and CLK1 are met2 tracks, VDDD the
supply rail and VSS the bottom side of the ring. The root inverter is
0.42/0.15 um (nfet) and 0.84/0.35 um (pfet), each branch inverter 0.84/0.15 and
1.68/0.35 um. Each branch drives four cells' CLK pins and about 9 fF of wire.
The branches were doubled from the root's size for the edge at the cells.
At ss_hot the cell bench's delay from the tree's input to the crossing of GP
and GN fell from 2.41 to 1.94 ns and the 10 to 90% rise at the cell's pin from
1.62 to 0.92 ns, which brings the block's settling at ss_hot under its row.
This costs 1.1 uA at ff_cold (the tree's supply in the bench went from 131.7 to 142.6 fC a
period), by ``signoff sim signoff/dac9.toml cell --corner ss_hot,ff_cold``
before and after.

Supply current
--------------

The supply current is the average from VDDA and VDDD over ten periods at code
4, in which every cell switches in every period. On the schematic the leakage
bench feeds each part from a VDDD source of its own (``signoff sim
signoff/dac9_crossings.toml leakage --schematic --corner tt,ff_cold``) and
splits the code-4 current as follows.

======================  ==========  ==========  ==========  ==========
part                    plan, tt    plan,       tt          ff_cold
                                    ff_cold
======================  ==========  ==========  ==========  ==========
unit cells and bias     82.5 uA     82.5 uA     78.21 uA    78.19 uA
pointer                 8 uA        10 uA       11.91 uA    13.22 uA
cell latches, drivers   18 uA       20 uA       6.89 uA     7.44 uA
and the clock tree                              3.88 uA     4.39 uA
VDDD                    26 uA       30 uA       22.68 uA    25.05 uA
total (tran)            108.5 uA    112.5 uA    101.46 uA   103.85 uA
======================  ==========  ==========  ==========  ==========

With the clock stopped VDDD draws 0.017 uA at tt and 0.011 uA at ff_cold, so
the VDDD current is all switching. The pointer, synthesised to 52 cells where
the plan assumed about 30, draws more than its share. The unit current is 9.6
uA rather than 10 uA on the schematic, because the pfet diode of the bias sits
at its VSG (0.70 V at tt) while a unit sees about 0.55 V across it.

The table above is the schematic of the first cell and pointer (``dfstp_1``
registers, 52 cells, a driver with clocked pull-ups).

**Split on the extracted block.** The split below is of the block with the
binary pointer (~P in three ``dfrtp_2``, 60 cells), before the pointer was
redrawn one-hot for the registered code (attempt 4 below); it has not been
redone. The one-hot pointer raises VDDD at ff_cold from 53.15 to 85.94 uA: on
its own bench (schematic, pointer reference) it draws 27.20 uA against
11.35 uA, and its macro holds 1018 fF of wiring against 397 fF.

The block's VDDD cannot be fed part by part
once it is extracted flat, so the split at ff_cold (1.32 V, 100 MHz) adds up
the parts' own benches and the block's wires, with I = n x C x V x f, n = 1 for
a clock net and 0.5 for a net that rises in every other period. The cell
bench's figures are those of ``signoff run signoff/dac9.toml`` (the cell on
the tree's edge with the drain line, see "Unit cell"). The pointer's is its
own bench on the extracted macro (pointer reference, 20.78 uA with each enable
loaded by 9 fF), less those loads. The wires are from the block's extraction
(Extracted block).

==========================================  ================================================  ==========
part                                        basis                                             ff_cold
==========================================  ================================================  ==========
units and bias (VDDA)                       tran                                              82.02 uA
eight cells' latches and drivers            8 x 25.43 fC a period (vddd_charge)               20.35 uA
their CLK pins, through the tree            8 x 8.30 fC a rising edge (cell_clock_charge)     6.64 uA
the tree and its two branch wires           tree_charge 142.58 fC less the eight CLK pins     4.79 uA
                                            and six held cells' 4.71 fC
enables, macro pin to the cell              82.2 fF, n = 0.5                                  5.43 uA
the masters' A nodes, charged from EN       8 x 3.57 fF, n = 0.5 (net charge table)           1.89 uA
pointer macro                               20.78 uA less 8 x 9 fF, n = 0.5                   16.03 uA
VDDD, sum of the parts                                                                        55.13 uA
VDDD, tran                                                                                    53.15 uA
==========================================  ================================================  ==========

The parts add up to 1.04 of the tran figure. The in-macro part of each
enable is counted twice (in the pointer's bench and in the block's EN nets),
which accounts for most of the difference.

The 120 uA leave 37.98 uA for VDDD beside the 82.02 uA of VDDA at ff_cold;
the parts held 53.15 uA with the binary pointer and hold 85.94 uA now. Each part has a floor in this topology. A cell
must raise one switch gate of 6.79 fF a period (net charge table), 9.0 fC, so
eight cells need 7.2 uA for the gates alone, and their drivers' own gates,
junctions and wiring bring the event to about 21 fC. The clock must reach the
six clocked gates of eight cells, and every enable toggles in every period at
code 4. The pointer's registers and its select and next-value gates switch in
every period as well, and a pointer fast enough for a registered code drives
sixteen gate inputs from each register bit. Against those floors the row
stays open with its four attempts.

**Attempts.** Each row is the extracted block at ff_cold by ``signoff sim
signoff/dac9.toml tran --corner tt,ss_hot,ff_cold`` (scratch copies, the last
``signoff run signoff/dac9.toml``), the cell bench's figures by ``signoff sim
signoff/dac9.toml cell --corner ff_cold`` with the ideal clock of its time.

=============================================  ============  ============  ============  ============
design                                         supply,       VDDA, uA      VDDD, uA      settling at
                                               ff_cold, uA                               ss_hot, ns
=============================================  ============  ============  ============  ============
first cell and pointer, as first laid out     150.14        82.02         68.12         4.77 (wrong
                                                                                         periods)
1: driver without its two clocked pull-ups     144.33        82.02         62.31         4.32 (wrong
(cell 28.58 to 27.43 fC), logic wiring at                                                periods)
minimum width between pads (25.76 fC), RST_N
split at the clock cell, channel tracks
spread to 1.0 um
2: clock-tree branches of twice the width      145.62        82.02         63.60         3.86 (wrong
                                                                                         periods)
3: the redrawn pointer (~P in ``dfrtp_2``,     135.17        82.02         53.15         3.87
shallow decode, last rotation and next value
in modules of their own)
4: ~P one-hot in eight ``dfrtp_4``, as built;  167.96        82.02         85.94         3.86
3 selects other cells with C from a register
=============================================  ============  ============  ============  ============

Attempt 3 gives 130.02 and 125.89 uA at tt and ss_hot, attempt 4 159.94 and
153.02 uA (``signoff run signoff/dac9.toml``). Attempt 3 is the lowest, but
it fails ``selection_errors_register`` at ss_hot (10 of 42 periods).

**Charge of the unit cell by net.** ``benches/net_charge.py`` gives the
capacitance of named nets of a cell extracted by Magic and the charge C x VDD
that each takes from 0 V to the supply. The wiring is the sum of the C lines
with one end on the net (to VSS and to other nets). A capacitor between two
pieces of the same net holds no charge and is left out, and a coupling between
two nets of the list is counted in each. The gate capacitance of a device
whose gate is on the net is Cox x W x L of its channel and the overlap at both
ends, from the model parameters toxe, epsrox, dlc, dwc, xl, xw, cgso and cgdo.
The junction of a source or drain on the net is cjs x AS plus cjsws on the
perimeter that PS holds outside the gate edge and cjswgs along the gate edge
(permod = 1). Junctions are taken at zero bias and at the model's nominal
temperature. A reverse-biased junction has less capacitance, so the figure is
an upper bound. The parameters come from the kit's ngspice models of the
corner (``libs.tech/ngspice/corners/ff.spice`` and the files it includes), in
the bin that ngspice picks (lmin <= L < lmax and wmin <= W < wmax). For the
devices of ``dac9_cell`` at ff these are bin 87 of nfet_01v8_lvt and bin 107
of pfet_01v8 (0.42/0.15 um) and bin 31 of pfet_01v8_lvt (the 2/0.35 um
switches). The table is that of ``signoff extract signoff/dac9.toml
dac9_cell`` followed by ``python3 -m benches.net_charge
build/extracted/dac9_cell.spice dac9_cell --vdd 1.32 --corner ff --nets
GP,GN,A,B,BF,CLKB,CLK,DP_m,DN_m,DP_a,DN_a,DN_r,RST``.
The first cell, with its clocked pull-ups and wiring at full width, had
27.57 fF of wiring on these nets and 62.28 fF in all.

====  =========  ========  ============  ========  ===================
net   wiring fF  gates fF  junctions fF  total fF  charge fC at 1.32 V
====  =========  ========  ============  ========  ===================
GP    2.63       6.79      0.82          10.24     13.51
GN    3.62       6.79      1.13          11.54     15.24
A     1.46       1.14      0.96          3.57      4.71
B     3.61       2.27      0.82          6.70      8.84
BF    3.33       1.14      1.35          5.82      7.68
CLKB  1.60       1.14      0.67          3.41      4.50
CLK   3.51       3.42      0.00          6.93      9.15
DP_m  0.51       0.00      0.72          1.24      1.63
DN_m  0.18       0.00      0.51          0.69      0.91
DP_a  0.19       0.00      0.46          0.65      0.86
DN_a  0.20       0.00      0.46          0.66      0.87
DN_r  0.18       0.00      0.51          0.68      0.90
RST   1.09       1.14      0.67          2.91      3.84
sum   22.12      23.82     9.08          55.02     72.63
====  =========  ========  ============  ========  ===================

The table is compared with the ``cell`` bench at ff_cold (see "Unit cell").
CLKB rises once in every period, whether the cell switches or not, and its
4.50 fC stand against 4.71 fC from VDDH with EN held high (1.05). In a pair of
periods that turns the cell on and off, each of GP, GN, B, BF, DP_m, DN_m,
DP_a, DN_a and DN_r rises once from VDDD, 50.44 fC in all or 25.22 fC a
period. The bench draws 25.43 fC from VDDD in a switching period, 20.72 fC
more than with EN held, which is 0.82 of the estimate. The estimate is high
because the gate capacitance is an upper bound, the junctions see reverse
bias, and the stack nodes do not swing the whole supply (DP_a and DN_a are
charged through an nfet to VDDD less a threshold). A is charged from EN
through the master's transmission gate and RST is static, so neither draws
from VDDD. CLK is charged by the tree, and its 9.15 fC stand against the
8.30 fC that the bench integrates into the cell's CLK pin at a rising edge
(0.91). The test ``tests/test_net_charge.py`` also charges one net of a small
extracted case from a source on the kit's ff models and finds the integral
within 2% of the table (4.87 against 4.81 fC).

Faults
------

=====================  ========================================================  ===========================
fault                  patch                                                     caught by
=====================  ========================================================  ===========================
pointer_off_by_one     P(n+1) = mod8(P(n) + c + 1) in the RTL                    the shaping loop through
                                                                                 the RTL
wide_unit_cell         unit 3 of the array drawn with 6/5 um fingers in place    spec:unit_mismatch, 5.30 to
                       of 5/5 (20% wider) by the array generator and template    6.16% in all 30 samples
missing_guard_ring     the array's guard ring left out, well taps kept           the guard-ring check
missing_decap          the bias cell's decap left out of the layout, its ring    lvs of dac9_bias
                       and wires kept
=====================  ========================================================  ===========================

``signoff run signoff/dac9.toml -v`` prints each fault with what caught it.
The wide unit gives less than the 6.45 % rms of a current 20 % high, because
the extracted 5/5 and 6/5 um fingers share one model bin whose current per um
falls with width, so a 6/5 finger carries 1.174 times a 5/5 one (5.64 % rms).
"Unit current source sizing", section "Model bins and the wide_unit_cell
fault", gives the bench and its runs.

Outside the sign-off corners
----------------------------

**Operating range.** The pointer's ``sky130_fd_sc_hd`` cells pull up through
pfet_01v8_hvt, which has little overdrive at low supply and low temperature,
and less with slow transistors. On the extracted block the tran bench (C at
the edge) gives, by ``signoff sim signoff/dac9.toml tran --corner CORNER --at
vdd=V --at temp=T``, CORNER being tt, or ss_hot for ss (ss transistors with
high resistors and capacitors):

=======  =======  ========  ===============  ==========  =========
process  VDD (V)  temp (C)  periods wrong    settling    update
                            (of 42)          (ns)        error (LSB)
=======  =======  ========  ===============  ==========  =========
tt       1.08     27        0                3.45        0.0045
tt       1.08     -20       30               void        void
tt       1.08     -40       33               void        void
tt       1.14     -40       0                3.31        0.0120
tt       1.20     -40       0                2.86        0.0033
ss       1.08     125       0                3.86        0.0066
ss       1.08     100       0                3.99        0.0125
ss       1.08     75        0                4.14        0.0195
ss       1.08     50        28               void        void
ss       1.08     27        30               void        void
ss       1.20     27        0                3.36        0.0034
ss       1.20     -10       0                3.50        0.0136
ss       1.20     -25       28               void        void
ss       1.20     -40       30               void        void
ss       1.26     -40       0                3.15        0.0041
ss       1.32     -40       0                2.81        0.0030
=======  =======  ========  ===============  ==========  =========

The post script stops on wrong periods, so their settling and update error
are void. Four lines are rows of ``signoff run signoff/dac9.toml``: ss at
1.08 V and 125 C (ss_hot), tt at 1.08 V and -40 C (``selection_errors_cold``),
ss at 1.08 V and 27 C (``selection_errors_slow_room``) and ss at 1.2 V and
-40 C (``selection_errors_slow_cold``); the last three are open.

With typical transistors the block needs a supply of 1.14 V or more at -40 C,
or a temperature above -20 C at 1.08 V. With slow transistors it stops further
inside the range: at 1.08 V it works from 75 C up and stops at 50 C and below,
at 1.2 V it works from -10 C up and stops at -25 C and below, and at -40 C it
needs 1.26 V or more. Between those runs the boundaries have not been
narrowed. At ss, 1.08 V and 75 C every period selects the model's cells but
the full-scale step settles in 4.14 ns, over the specification's 4.0 ns.

Where the block stops, the one-hot register takes a wrong value within the
first codes and keeps it until RST_N, so every later period with a code from
1 to 7 selects other cells. Its loop, from a flip-flop through the next
value's two gates back to the flip-flops, must close within a period. On the
extracted macro at ss, 1.08 V and 27 C the register's bits settle 6.0 to
8.7 ns after the CLK edge and the next value up to 10.4 ns after it; at
ss_hot they settle by 3.7 and 5.7 ns (the pointer bench, ``signoff sim
CONFIG pointer --corner ss_hot --at temp=27``, CONFIG being a copy of
``signoff/dac9_crossings.toml`` that gives ``dac9_logic`` its layout, its deck
rerun in ngspice with the register and next-value nets added to ``wrdata``).
The flip-flops of ``sky130_fd_sc_hd`` with an asynchronous reset take most of
that time; no arrangement of them measured so far closes the loop there
(``signoff/pending``).

The crossings of the operating range that CI does not run are corners of
``signoff/dac9_crossings.toml``, which includes the locked limits, and run
through ``signoff sim`` on the schematic. The commands and tables are in "dac9
crossings and margins", sections "Commands" and "tran at every corner"; they
are of the schematic with the earlier, binary pointers, and have not been
rerun. On the extracted block with the one-hot pointer fs_cold (fs, 1.08 V,
-40 C) holds every tran row only with C changing at the CLK edge: 0 of 42
periods wrong, update error 0.014 LSB, settling 3.41 ns, 148.26 uA
(``signoff sim CONFIG tran --corner fs_cold``, CONFIG being a copy of
``signoff/dac9_crossings.toml`` that gives ``dac9`` and ``dac9_logic`` their
layouts). With C from ``sky130_fd_sc_hd__dfxtp_1`` registers on the block's
clock at the block's supply, the stimulus of ``tran_register`` and the way a
modulator drives the block, the pointer loses its place at fs_cold and the
block selects other cells. The other crossings have not been run on the
extracted block. On the schematic two crossings broke a row of the
specification:

=======  ========================  ==========================================================
corner   result                    cause
=======  ========================  ==========================================================
ss_cold  35 of 42 periods select   the pointer's registers do not work at 100 MHz, and the
         other cells               decode takes up to 9.9 ns
sf_cold  OUTP does not settle      as at ss_cold
=======  ========================  ==========================================================

The hd cells pull up through pfet_01v8_hvt, whose threshold at -40 C and the
slow pfet corners is 1.03 to 1.08 V, as high as the 1.08 V supply, and the kit
gives no Liberty for them below 1.28 V. No change to the cells of this block
mends that. The pointer would have to be drawn from lvt devices like the cell
latches. The cells' own pfet_01v8 pull-ups are weak there too (3.3 uA at
ss_cold and 1.5 uA at sf_cold for 0.42/0.15 um at full drive), and need sizing
once the pointer runs at these crossings. Both are open in ``signoff/pending``.

At ff, 1.08 V, 125 C and fs, 1.08 V, 125 C the block with the first pointer
drew 104.75 and 106.00 uA on the schematic. With lvt pull-ups of 0.42/0.35 um in the cells it drew
137.07 and 148.86 uA there, nearly all of the excess being leakage of the
pull-ups that were held off (0.480 uA each at ff_hot). A pfet_01v8 of 0.42/0.15
um leaks 7.5 nA there, and the eight cells now leak 0.25 and 0.43 uA with the
clock stopped, less than the clock tree's lvt pfets (0.89 and 1.52 uA). At
ff_hot and fs_hot the switches leave saturation (80.1 and 138.3 mV below
VDSAT) while the sources keep at least 350 mV of margin, so the unit currents
hold.

Open items
----------

The rows of ``signoff/pending`` that bear on dac9, each with its figure and
reason there:

===========================================  ================================================
row                                          state
===========================================  ================================================
``dac9:spec:supply_current``                 159.94 to 167.96 uA against 120 uA; out of reach
                                             in this topology with a pointer fast enough for
                                             a registered code
``dac9:spec:selection_errors_cold``,         tt, 1.08 V, -40 C: 33 of 42 periods select other
``dac9:spec:update_rate_cold``               cells; out of reach with ``sky130_fd_sc_hd``
``dac9:spec:selection_errors_slow_room``,    ss, 1.08 V, 27 C: 30 of 42 periods select other
``dac9:spec:update_rate_slow_room``          cells; out of reach with ``sky130_fd_sc_hd``
                                             flip-flops
``dac9:spec:selection_errors_slow_cold``,    ss, 1.2 V, -40 C: 30 of 42 periods; as above
``dac9:spec:update_rate_slow_cold``
``siacell:study:slow_cold_pointer``          where the pointer stops with slow transistors
``siacell:study:corner_crossings``           the crossings on the extracted block
``siacell:proof:paper_sequence``             the co-simulation of the pointer with the cells
``siacell:doc:datasheet``                    the release's datasheet with the above
===========================================  ================================================
