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
mirror branch of the same size pulls 2.5 uA from a pfet diode of one segment
(a quarter of a unit), and a pfet of 10/10 um decouples VBP to VDDA.

Every cell has its own latch and driver on VDDD, drawn from lvt devices. The
latch is a master-slave register with transmission gates. It takes the cell's
enable at the rising edge of CLK and is cleared while RST_N is low. The driver
is a pair of cross-coupled NOR gates: the gate of a switch can rise (turning
the switch off) only once the gate of the other switch is low, so one switch
is always on and the drain of the source never collapses. The clock reaches
the eight latches through a root inverter and two branch inverters of four
cells each.

The pointer (``rtl/dac9_pointer.v``, see the pointer reference) holds P in three
``sky130_fd_sc_hd__dfstp_1`` registers and decodes the eight enables
combinationally from P and C, so the code is taken at the edge at which the
cells switch. It is synthesised by Yosys to 52 ``sky130_fd_sc_hd`` cells, which
the schematic instantiates from the kit's SPICE.

Ports
-----

=======  =========  ==========================================================
port     direction  description
=======  =========  ==========================================================
VDDA     supply     1.2 V for the current cells and the bias
VDDD     supply     1.2 V for the pointer, the latches, the drivers and the clock
VSS      ground     common ground and substrate
CLK      input      update clock, rising edge, 100 MHz
RST_N    input      asynchronous reset, active low: pointer to 7, every cell to OUTN
C0..C3   input      code 0 to 8, binary; 9 to 15 are taken as 8
IREF     input      2.5 uA into the block
OUTP     output     C x I_unit
OUTN     output     (8 - C) x I_unit
=======  =========  ==========================================================

Specification
-------------

The figures are from ``signoff run signoff/dac9.toml`` (the ``tran`` bench on
the schematic at the three sign-off corners, the ``mismatch`` bench on the
extracted array), as it leaves them in ``build/signoff/dac9/spec/values.csv``.
The tran bench loads each output with 2.5 kohm parallel 100 fF and changes C at
the CLK edge, the hold limit of the block.

===============  ===================  ==========  ==========  ==========  ===========
row              limit                tt          ss_hot      ff_cold     view
===============  ===================  ==========  ==========  ==========  ===========
unit_current     8.5 to 11.5 uA       9.623       9.718       9.591       schematic
settling         4.0 ns at most       1.888       2.704       1.453       schematic
update_rate      0.5 LSB at most      0.0013      0.0024      0.0011      schematic
supply_current   120 uA at most       111.25      109.53      114.71      schematic
unit_mismatch    1.0 % at most        0.642                               extracted array, worst of 30
area             20,000 um2 at most                                       not drawn
===============  ===================  ==========  ==========  ==========  ===========

unit_current is the lowest of the eight units. On the schematic the units
differ only through the output voltage, by 0.4 nA. The settling figure is the
worse of the 0-to-8 and 8-to-0 steps (at tt 1.888 ns rising and 1.596 ns
falling).

The configuration adds rows of its own. ``selection_errors`` is binding: in
every period of the tran sequence the eight switch states must agree with the
pointer model, so a stopped or skipping pointer fails by name. They agree at
every corner (0 of 42 periods), and the tran post script also fails the run on
a difference. ``vdda_current`` and ``vddd_current`` are stretch rows with the
two parts of ``supply_current`` (see Supply current), and ``unit_ua_0`` to
``unit_ua_7`` are stretch rows that list the eight unit currents of every
Monte Carlo sample for the extracted shaping proof.

Code timing
-----------

C is taken at the rising edge of CLK by the pointer registers and, through the
decode, by the eight cell latches. C must be stable from its setup time before
the edge until its hold time after it. The bench ``timing`` of
``signoff/dac9_crossings.toml`` runs the stimulus of the tran bench (the
paper's sequence, a mixed sequence and full-scale steps, 21 codes) with every
change of C moved to ``code_delay`` ns after the edge before the one that
takes it, and counts the periods whose switch states differ from the pointer
model. A code_delay of d gives the old code a hold of d and the new code a
setup of 10 - d ns. The times are measured at the pins, from the middle of the
CLK edge to the start of the 100 ps ramp of C.

.. code-block:: sh

   signoff sim signoff/dac9_crossings.toml timing -j 3 --out build/crossing/timing \
       --corner tt,ss_hot,ff_cold --at code_delay=0,0.1,6,7,8,9

The table gives the shortest setup and hold of that run at which no period
was wrong, in steps of 1 ns for the setup and 0.1 ns for the hold.

=======  ==========  ===============  =========
corner   setup of C  periods wrong    hold of C
                     at 1 ns less
=======  ==========  ===============  =========
tt       3 ns        1 of 21 at 2 ns  0 ns
ss_hot   4 ns        6 of 21 at 3 ns  0 ns
ff_cold  2 ns        6 of 21 at 1 ns  0 ns
=======  ==========  ===============  =========

The setup time is set by the decode from C to the enables. A code from a
register on the same clock is settled long before that. The hold time is zero
because the cell latches close within the clock tree's two inverters and their
own, well before the decode passes a change of C on. The tran bench changes C
at the hold limit, at the edge itself, and fails when a cell other than the
model's is on in any period.

Supply current
--------------

The supply current is the average from VDDA and VDDD over ten periods at code
4, in which every cell switches in every period.

===================  ==========  ==========  =======================  ======================
part                 plan, tt    plan,       measured, tt             measured, ff_cold
                                 ff_cold
===================  ==========  ==========  =======================  ======================
unit cells and bias  82.5 uA     82.5 uA     79.57 uA (VDDA)          79.32 uA (VDDA)
pointer, latches,    26 uA       30 uA       31.68 uA (VDDD)          35.39 uA (VDDD)
drivers, clock
total                108.5 uA    112.5 uA    111.25 uA                114.71 uA
===================  ==========  ==========  =======================  ======================

The VDDD current is above the plan's share by 5.7 uA at tt. It is almost all
switching current: with the clock stopped VDDD draws 0.12 uA at tt and 0.07 uA
at ff_cold. The leakage bench feeds each part from a VDDD source of its own
(``signoff sim signoff/dac9_crossings.toml leakage --schematic --corner
tt,ff_cold``), and its code-4 periods split the switching current as follows.

===============================  ==========  ===========  ===========
part                             plan, tt    tt           ff_cold
===============================  ==========  ===========  ===========
pointer                          8 uA        12.68 uA     14.14 uA
cell latches and drivers                     16.35 uA     18.33 uA
clock tree                                   2.28 uA      2.60 uA
latches, drivers and clock tree  18 uA       18.63 uA     20.93 uA
VDDD switching                   26 uA       31.31 uA     35.06 uA
===============================  ==========  ===========  ===========

The pointer, synthesised to 52 cells where the plan assumed about 30, takes
most of the excess.

The unit current is 9.6 uA rather than 10 uA, because the pfet diode of the
bias sits at its VSG (0.70 V at tt) while a unit sees about 0.55 V across it.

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
=====================  ========================================================  ===========================

``signoff run signoff/dac9.toml -v`` prints each fault with what caught it.
The wide unit gives less than the 6.45 % rms of a current 20 % high, because
the extracted 5/5 and 6/5 um fingers share one model bin whose current per um
falls with width, so a 6/5 finger carries 1.174 times a 5/5 one (5.64 % rms).
"Unit current source sizing", section "Model bins and the wide_unit_cell
fault", gives the bench and its runs.

Outside the sign-off corners
----------------------------

The crossings of the operating range that CI does not run are corners of
``signoff/dac9_crossings.toml``, which includes the locked limits, and run
through ``signoff sim``. The commands and tables are in "dac9 crossings and
margins", sections "Commands" and "tran at every corner". Four crossings break
a row of the specification, and every other crossing holds the rows of the
tran bench.

=======  ========================  ==========================================================
corner   result                    cause
=======  ========================  ==========================================================
ss_cold  36 of 42 periods select   the pointer's ``sky130_fd_sc_hd__dfstp_1`` registers never
         other cells               leave reset at 100 MHz, and the decode takes up to 9.9 ns
sf_cold  OUTP does not settle      as at ss_cold
ff_hot   supply current 137.07 uA  leakage of the cells' lvt pfets of 0.42/0.35 um: 20.89 of
                                   the 22.71 uA that VDDD draws with nothing switching
fs_hot   supply current 148.86 uA  as at ff_hot: 32.21 of 35.10 uA
=======  ========================  ==========================================================

The hd cells pull up through pfet_01v8_hvt, whose threshold at -40 C and the
slow pfet corners is 1.03 to 1.08 V, as high as the 1.08 V supply, and the kit
gives no Liberty for them below 1.28 V. No change to the cells of this block
mends that. The pointer would have to be drawn from lvt devices like the cell
latches.

At ff_hot the leakage bench of the same configuration splits the VDDD current
of the code-4 periods into 22.71 uA that flows with the clock stopped and
32.51 uA of switching, which is within 1.2 uA of that at tt. The eight cells
leak 20.89 uA, the pointer macro 0.93 uA and the clock tree 0.89 uA. Each lvt
pfet of 0.42/0.35 um that is held off in a cell leaks 0.480 uA there. The
supply current less the static VDDD current is 114.4 uA. fs_hot, whose pfets
are faster still, leaks 35.10 uA. The four cases are open in
``signoff/pending``. At ff_hot and fs_hot the switches leave saturation (79.5
and 137.3 mV below VDSAT) while the sources keep at least 350 mV of margin, so
the unit currents hold.
