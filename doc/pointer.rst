dac9 pointer logic
==================

Design
------

The pointer selects which of the eight unit cells of dac9 are on in each
period, so that the cells are used in turn around a ring and their mismatch is
shaped by (1 - z^-1). This is the low-pass element rotation of section 2.2 of
"A Noise-Shaping Algorithm of Multi-bit DAC Nonlinearities in Complex Bandpass
Delta-Sigma AD Modulators".

A 3-bit register holds the position P of the last cell used. At each rising
edge of CLK the code c is taken and

  P(n+1) = mod8(P(n) + c(n))

while the eight enables for the coming period are decoded combinationally from
P and C: cell k is on when mod8(k - P - 1) < c. Each cell's own latch takes its
enable at the same rising edge at which P takes the code, so the cells follow
the first edge that takes a code. There is no register on C, because it would
add a period of delay to the user's modulator loop. Reset sets P to 7, so the
first code turns on cells from 0, and holds every enable low while RST_N is
low.

The register stores ~P (``p_n`` in the RTL) in three
``sky130_fd_sc_hd__dfrtp_2`` flip-flops, whose reset to 0 gives P = 7.

=======  =========  =====================================================
port     direction  description
=======  =========  =====================================================
clk      input      update clock, rising edge
rst_n    input      asynchronous reset, active low: P = 7, every enable low
c[3:0]   input      code 0 to 8, binary
en[7:0]  output     enables for the coming period, one a cell
=======  =========  =====================================================

Decode
~~~~~~

Since mod8(k - P - 1) = mod8(k + ~P), cell k is on when bit mod8(k + ~P) of the
thermometer of the code is set. The enables are that thermometer rotated by
~P, one bit of ~P at a time.

======  ==============  ============================================================
stage   select          function
======  ==============  ============================================================
level   none            level[j] = RST_N and (c > j)
half    ~P[0]           half[k] is level[mod8(k + 1)] while ~P[0] is set, else
                        level[k]
near_n  ~P[1]           near_n[k] is not half[mod8(k + 2)] while ~P[1] is set, else
                        not half[k]
last    ~P[2] and P[2]  EN[k] is not near_n[mod8(k + 4)] while ~P[2] is set, else not
                        near_n[k], one ``a22oi_1`` an enable in the module
                        ``dac9_pointer_swap``
======  ==============  ============================================================

At code 4 held P moves by four cells at every edge, so only P[2] changes and
every enable turns. The level, half and near_n stages and the two lower bits
of the register then hold, and the switching is limited to the P[2]
flip-flop, the inverter that gives P[2] from ~P[2], one exclusive-or of the
next value and the eight gates of the last stage with their enables. The last
stage is a module of its own that ABC maps apart from the rest, and both
polarities of its select are ports, so that each enable is one AND-OR-invert
gate and P[2] reaches the enables through one gate (or the inverter and one
gate).

Next value
~~~~~~~~~~

The register takes ~P(n+1) = mod8(~P - c). The module ``dac9_pointer_next``
picks it from the four values mod8(v - c), v = 0 to 3, which the code gives
alone, by ~P[1:0] (two ``mux4_2``), and inverts bit 2 when ~P[2] is set. The
code settles while the flip-flops switch, so only one selection and one
exclusive-or lie between the flip-flops and their inputs. With the subtraction
mapped as a ripple of ``or3b_1``, ``maj3_1`` and two ``xnor2_1``, bit 2 of the
extracted macro settled more than a period after the edge at ss_hot, and the
register missed a step (variant d1 below).

The flip-flops are of drive 2, because each bit drives the rotation or the
last stage and its own next value. On six-row macros of the same netlist
otherwise, the latest enable at ss_hot came 8.43 ns after the edge with
``dfrtp_2`` against 9.58 ns with ``dfrtp_1`` (variant d2), at 21.55 against
21.35 uA at ff_cold.

Codes above 8
-------------

A code of 9 to 15 is taken as 8: every cell is on and P is unchanged. The
number of cells on and the step of P then stay equal, as for every legal code,
so the rotation carries on correctly after an out-of-range code. Taking the
code modulo 8 instead would turn on fewer cells than asked for and break the
relation between the output and the running sum of the mismatch. The reference
model in ``siacell/pointer.py`` clamps in the same way, and the case
``codes_above_eight`` checks both.

The paper's sequence
--------------------

===  ====  ==============  =========
n    code  cells on        P after
===  ====  ==============  =========
0    4     0 1 2 3         3
1    3     4 5 6           6
2    2     7 0             0
3    2     1 2             2
4    5     3 4 5 6 7       7
===  ====  ==============  =========

The ``tran`` bench of ``signoff/dac9.toml`` takes this sequence in periods 17
to 21, after a reset and 14 other codes, and compares the eight switch states
of every period with this model. ``signoff run signoff/dac9.toml`` runs it on
the extracted block (the layout of dac9 as Magic extracts it, with the placed
and routed pointer macro), which is the extracted-block part of the proof.
With the macro as built, ``signoff sim signoff/dac9.toml tran --corner
ss_hot,ff_cold -j 1`` finds every period in agreement at both corners, the
five of this table among them, where the former macro differed in 15 of 42
periods at ss_hot (dac9 datasheet, section "Extracted block"). The co-simulation of the pointer with the cells is not built
yet.

Synthesis
---------

``make logic`` runs ``flow/synth.tcl`` in Yosys, which maps the RTL to
``sky130_fd_sc_hd`` with the typical Liberty (tt, 25 C, 1.80 V) and writes
``build/dac9_logic/dac9_pointer.v``. The low-power-flow cells of the library
are not used, and the flip-flops are mapped without ``dfrtp_1``. The two
modules marked ``keep_hierarchy`` are mapped by ABC on their own; the mark is
then removed and the netlist flattened, so that the written netlist is flat.
The netlist has 60 cells of 478.0 um2: the three ``dfrtp_2`` flip-flops, the
eight ``a22oi_1`` of the last stage, the next value with its two ``mux4_2``,
and the level, half and near_n stages.

Macro
-----

The synthesised netlist is placed and routed by OpenROAD into the macro
``dac9_logic``, a flat block that lies above the row of eight unit cells.
``make build/dac9_logic/dac9_logic.gds`` runs ``flow/pointer.tcl`` (``openroad
-exit -no_init -threads 2``) and then ``flow/pointer_gds.py``, which streams the
routed DEF with the kit's ``sky130_fd_sc_hd`` layouts into the GDS, renames the
top cell and the port labels to those of the schematic, draws every pin shape
on its metal and writes ``build/dac9_logic/dac9_logic.manifest.json``. The
flow's DEF, database, netlist and log are kept in ``build/dac9_logic/flow``.
The routing figures below are those of ``build/dac9_logic/flow/pointer.log``.

==========================  ==================================================
die                         44.16 x 24.48 um (1081.0 um2), origin at the
                            lower-left corner
core                        seven rows of 84 ``unithd`` sites, 38.64 x 19.04
                            um from (2.76, 2.72)
cells                       60 logic cells of 478.0 um2, 65.0% of the core;
                            9 ``tapvpwrvgnd_1`` and 63 fill cells
routing                     met1 665 um, met2 534 um, met3 29 um, 478 vias,
                            no violation
rails                       met1, 0.48 um, along the rows
straps                      met2, 0.48 um, from the south to the north edge:
                            VDDD at x = 5.52 and 27.60 um, VSS at x = 16.56
                            and 38.64 um
==========================  ==================================================

Every port is a met2 pin of 0.28 x 1.0 um on the die edge, labelled with the
schematic's name. The eight enables lie on the south edge, one in the middle
of each eighth of the width, so that they face the unit cells below. The
straps lie midway between enables and reach the south edge, where the top
level joins them. CLK is fixed on the met2 track nearest the middle of the
north edge, and the pin placer places the others with at least two tracks
between pins. The top level lands a via to met4 on the stubs of CLK and RST_N,
and its met2 pad came 0.135 um from a code pin on the next track (met2.2 asks
for 0.14 um).

=======  ======  =============  ===========
pin      edge    x centre (um)  layer
=======  ======  =============  ===========
EN0-7    south   2.99 + 5.52 k  met2
C3       north   19.09          met2
C2       north   20.01          met2
C1       north   20.93          met2
CLK      north   21.85          met2
C0       north   26.45          met2
RST_N    north   33.81          met2
=======  ======  =============  ===========

The netlist must stay that of the schematic, so the flow has no buffering,
resizing, repair or clock-tree step. The three flip-flops take CLK directly
from its pin. Decap cells are not used, because they contain transistors that
the schematic lacks, and the fill cells (``fill_1`` to ``fill_8``) contain
none. The supply nets are named VDDD and VSS, with VPWR and VPB joined to VDDD
and VGND and VNB to VSS. Nothing of the macro is on met4 or met5, which the
top level routes over it. The build fails on a routing violation, on a label
that names no port of the schematic, on a port without a label, on a shape
above met3 and on a manifest whose pins leave the edges that the top level
expects.

``signoff run signoff/dac9.toml --only drc,lvs`` passes for ``dac9_logic``:
no violation in the KLayout deck or in Magic's full rules, and 524 devices and
16 ports match.

Pointer bench
-------------

The bench ``pointer`` (``benches/pointer.py``, deck ``build/dac9/pointer.sp``
from ``python3 -m benches.pointer deck``) drives ``dac9_logic`` alone, on its
schematic or its extracted netlist, with the reset, the mixed sequence and the
ten code-4 periods of the tran bench, and one more period at code 4. Each
enable drives 9 fF, about the wire to a unit cell and the cell's latch input
(7.2 to 10.6 fF of wire in the extracted block). As in tran, C changes at the
edge that ends the period before the one that takes it, so the enables after
an edge follow both the register and the new code. The post script reads
``pointer.txt`` and the register nets ``p_n_0`` to ``p_n_2`` of
``build/dac9_logic/dac9_logic.spice``. The bench is listed in
``signoff/dac9_crossings.toml``, whose ``dac9_logic`` has no layout, so it
runs there on the schematic (``signoff sim signoff/dac9_crossings.toml pointer
--corner ff_cold,ss_hot``).

=================  ==============================================================
figure             meaning
=================  ==============================================================
vddd_current_ua    mean VDDD current over the ten code-4 periods, the enables'
                   loads included
register_errors    edges after which the register at the end of the period is not
                   ~P of the model
late_edges         edges after which an enable is not at the model's level when the
                   next edge comes
enable_misses      enables that do not reach the model's level within one period
                   after that next edge
clk_to_en_ns       from the CLK edge to the last mid-supply crossing of an enable
                   towards the model's level, the worst of every edge and enable
=================  ==============================================================

A register error or a missed enable fails the run and leaves clk_to_en_ns
out. The register is read because, at code 4 where every enable turns at every
edge, a register four cells off gives the same enables as a pointer a period
late.

Variants
~~~~~~~~

The variants below were synthesised by ``flow/synth.tcl`` from their own RTL
(d3 is the RTL as built) and measured with the pointer bench. The schematic
columns are ``signoff sim CONFIG pointer --schematic --corner
ff_cold,ss_hot,ss_cold,tt -j 1`` and the extracted columns ``signoff sim
CONFIG pointer --corner ff_cold,ss_hot -j 1``, where CONFIG is a copy of
``signoff/dac9_crossings.toml`` that lists the bench (deck
``build/dac9/pointer.sp``, post ``python3 -m benches.pointer``) and points
``dac9_logic`` at the variant's netlist and macro. The macros of b to d2 have
six rows (44.16 x 21.76 um), those of a and d3 seven. Variant a was measured
before the post script read the register, because its register holds P.

=======  =================================  =====  =====  =======  =======  =========  =========
variant  design                             cells  area   ff_cold  ss_hot   ff_cold    ss_hot
                                                   (um2)  schem.   schem.   extracted  extracted
                                                          (uA)     (ns)     (uA)       (ns)
=======  =================================  =====  =====  =======  =======  =========  =========
a        P in ``dfstp_1``, decode by        52     420.4  17.85    6.14     31.08      6 enables
         comparison (the former pointer)                                               missed
b        ~P in ``dfrtp_1``, the next value  52     405.4  16.08    5.56     28.90      9.80
         of P[2] in a module of its own
c        thermometer rotated by ~P[1:0],    62     488.0  12.59    5.06     22.96      register
         last stage of eight 2:1                                                       errors
         selections by ~P[2] in a module
         of its own
c2       c with the rotation by ~P[0] and   46     417.9  12.59    4.29     23.14      register
         ~P[1] written as two stages                                                   errors
d1       c2 with both polarities of the     48     390.4  11.81    3.99     21.56      register
         select, one ``a22oi_1`` an                                                    errors
         enable
d2       d1 with the next value picked by   60     474.2  11.14    4.09     21.35      9.58
         ~P[1:0] in a module of its own
d3       d2 with ``dfrtp_2``, as built      60     478.0  11.35    3.88     20.78      8.39
=======  =================================  =====  =====  =======  =======  =========  =========

The register errors of c, c2 and d1 on the extracted macro at ss_hot are 12
of 20 edges, from the edge that takes code 1 after code 7 onwards. In d1 a copy of
the deck that also writes the register's inputs shows bit 2 of the next value
settling after the edge that takes it. At tt the built pointer
draws 10.25 uA with 2.83 ns to the latest enable on the schematic, and 19.02
uA with 5.28 ns extracted. At ss_cold no variant runs at 100 MHz: the register
differs from the model after 12 to 14 of 20 edges (after 19 on the extracted
d3), and variant a misses 70 enables. The cause is the cells' hvt pull-ups
(dac9 datasheet, section "Outside the sign-off corners").

Tests
-----

``tests/test_pointer.py`` runs ``tests/cocotb_pointer.py`` on Icarus Verilog
through cocotb, on the RTL and on the synthesised netlist with the kit's
functional models of the cells (``FUNCTIONAL``, ``UNIT_DELAY`` empty). The
testbench drives C after the falling edge and models the cells' latches by
sampling the enables 1 ns before each rising edge.

=====================  ===================================================
case                   requirement
=====================  ===================================================
``paper_sequence``     the table above, after reset
``random_codes``       2,000 codes of seed 2024 match the model at every edge
``first_edge``         the enables latched at an edge are those of the code
                       present at that edge
``reset``              every enable low 0.1 ns after RST_N falls in mid-period,
                       and P back at 7 after a pulse with no clock edge
``codes_above_eight``  9 to 15 behave as 8, in the RTL and the model
=====================  ===================================================

A missing netlist, a wrong kit name and a failing or empty simulation each
fail the test rather than skip it. The synthesis test requires exactly three
flip-flops, all of the cell that the flip-flop bench holds, and only
``sky130_fd_sc_hd`` cells. The shaping of the rotation is proved in the loop
described in the mismatch shaping document.

``tests/test_pointer_macro.py`` runs the post step of the macro on a small
GDS drawn in the test, with a missing label, a garbled label, a label off its
pin, a pin with two names and shapes above met3, and checks the manifest's
pin sides and supply straps one step past each limit. It also reads the built
manifest, with the enables in ascending order on the south edge and every pin
on the die edge.

``tests/test_pointer_bench.py`` runs the post script of the pointer bench on
waveforms written in the test: a pointer that follows the model, an enable
0.05 ns before and after the next edge, the latest of two unequal enables in
both orders, an enable lost under the next edge's change, a stuck pointer, a
register four cells off, and a missing, garbled, short or incomplete
waveform or netlist.
