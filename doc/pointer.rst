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

The register holds ~P one-hot (``hot`` in the RTL): eight flip-flops, of
which bit m is set when ~P = m. Bit 0 is a ``sky130_fd_sc_hd__dfstp_4`` and
bits 1 to 7 are ``sky130_fd_sc_hd__dfrtp_4``, so reset gives ~P = 0, P = 7.
One-hot, the register reaches the enables through two gates, where a binary
register would need a decode of two more.

=======  =========  =====================================================
port     direction  description
=======  =========  =====================================================
clk      input      update clock, rising edge
rst_n    input      asynchronous reset, active low: P = 7; the enables
                    show the selection of the present code from P = 7,
                    which the cells, held in reset by RST_N, ignore
c[3:0]   input      code 0 to 8, binary
en[7:0]  output     enables for the coming period, one a cell
=======  =========  =====================================================

Decode
~~~~~~

Since mod8(k - P - 1) = mod8(k + ~P), cell k is on when level[mod8(k + ~P)]
is set, with level[j] = c > j. With the register one-hot this is an AND-OR of
eight products hot[m] level[mod8(k + m)]. The decode has four stages, each a
module of the RTL that Yosys maps on its own, one cell a function:

=====  ==========================  ===================  =========================================
stage  module                      cells                function
=====  ==========================  ===================  =========================================
1      ``dac9_pointer_code``       ``inv_2``,           C inverted, and the products ~(c1 c0),
                                   ``nand2_1``,         ~(c2 (c1 + c0)), ~(c2 c1) and
                                   ``nand3_1``,         ~(c2 c1 c0)
                                   ``o21ai_1``
2      ``dac9_pointer_level``      ``inv_2``,           level[j] = c[2:0] > j for j < 7, and
                                   ``nand2_2``,         level[7] = C[3]
                                   ``nand3_2``
3      ``dac9_pointer_select``     ``a22oi_2``,         for each cell, the seven products of
                                   ``a21oi_2``          level[0] to level[6] in pairs, the
                                                        seventh paired with level[7] alone
4      ``dac9_pointer_enable``     ``nand4_2``          en[k], any of the four pairs of cell k
=====  ==========================  ===================  =========================================

Stage 3 pairs level[7] with no bit of the register: exactly one bit is set,
so the product that would take level[7] is level[7] itself, and a code of 8 or
more turns every cell on through one gate. Each level drives eight
``a22oi_2`` inputs, one for each cell, and each register bit eight more.
From C to an enable there are four gates, from CLK a flip-flop and two gates.
The gates are those with at most two pfets in series, because the
``sky130_fd_sc_hd`` pull-ups are pfet_01v8_hvt, slowest where they have least
overdrive.

Next value
~~~~~~~~~~

The register takes ~P(n+1) = mod8(~P - c): bit m takes hot[mod8(m + c)], an
AND-OR of eight products hot[mod8(m + v)] step[v], with step[v] set for a code
of v and step[0] for a code of 0 or of 8 and more. It has five stages after
the inverters of stage 1:

=====  ==========================  ===================  =========================================
stage  module                      cells                function
=====  ==========================  ===================  =========================================
2      ``dac9_pointer_step_n``     ``nand4_1``,         step_n[v] = ~(~C[3] and c[2:0] = v),
                                   ``nand3_1``          v = 1 to 7; step_n[0] = ~(c[2:0] = 0)
3      ``dac9_pointer_step``       ``inv_2``,           step[v], and step[0] = C[3] or
                                   ``nand2_2``          c[2:0] = 0
4      ``dac9_pointer_turn``       ``a22oi_1``          for each bit, the eight products in pairs
5      ``dac9_pointer_enable``     ``nand4_2``          the next value of the bit
=====  ==========================  ===================  =========================================

A register that lost its bit, or held two, would stay so until RST_N: the
next value rotates what the register holds. Nothing in the block corrects it.

The register's loop, a flip-flop and the two gates of stages 4 and 5, must
close within a period. With slow transistors it does not at 1.08 V and 50 C or
below, nor at 1.2 V and -25 C or below, nor at tt, 1.08 V and -40 C, and the
register then takes a wrong value (dac9 datasheet, section Outside the
sign-off corners).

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
With the macro as built, ``signoff run signoff/dac9.toml`` finds every
period in agreement at tt, ss_hot and ff_cold, the five of this table among
them, both in ``tran`` (C at the edge) and in ``tran_register`` (C from
registers on the block's clock). The co-simulation of the pointer with the
cells is not built yet.

Synthesis
---------

``make logic`` runs ``flow/synth.tcl`` in Yosys, which maps the RTL to
``sky130_fd_sc_hd`` with the slow, cold, low-voltage Liberty of the kit (ss,
-40 C, 1.28 V, the nearest to the 1.08 to 1.32 V at which the pointer runs)
and writes ``build/dac9_logic/dac9_pointer.v``. The flip-flops are mapped to
``dfrtp_4`` and ``dfstp_4`` only. Each stage module, marked
``keep_hierarchy``, is mapped by ABC with only the cells of its row in the
tables above (and an inverter, a buffer and a 2-input NAND, which ABC needs
in every library and which the stages do not use); the mark is then removed
and the netlist flattened. The netlist has 120 cells of 1197.4 um2: the eight
flip-flops, 24 ``a22oi_2`` and 8 ``a21oi_2`` of the select, 32 ``a22oi_1`` of
the next value, 16 ``nand4_2`` and the gates of the code.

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
die                         80.96 x 27.20 um (2202.1 um2), origin at the
                            lower-left corner
core                        eight rows of 164 ``unithd`` sites, 75.44 x 21.76
                            um from (2.76, 2.72)
cells                       120 logic cells of 1197.4 um2, 72.9% of the core;
                            25 ``tapvpwrvgnd_1`` and 107 fill cells
routing                     met1 1586 um, met2 1418 um, met3 512 um, 1222
                            vias, no violation
rails                       met1, 0.48 um, along the rows
straps                      met2, 0.48 um, from the south to the north edge:
                            VDDD at x = 10.12 and 50.60 um, VSS at x = 30.36
                            and 70.84 um
==========================  ==================================================

Every port is a met2 pin of 0.28 x 1.0 um on the die edge, labelled with the
schematic's name. The eight enables lie on the south edge, one in the middle
of each eighth of the width, so that they face the unit cells below. The
straps lie midway between enables and reach the south edge, where the top
level joins them. CLK is fixed on the met2 track nearest the middle of the
north edge, and the pin placer places the others with at least two tracks
between pins, because the top level lands a via to met4 on the stubs of CLK
and RST_N, whose met2 pad is wider than a pin.

=======  ======  =============  ===========
pin      edge    x centre (um)  layer
=======  ======  =============  ===========
EN0-7    south   5.29 + 10.12 k met2
C2       north   34.73          met2
C1       north   35.65          met2
C0       north   36.57          met2
C3       north   38.41          met2
CLK      north   40.25          met2
RST_N    north   65.09          met2
=======  ======  =============  ===========

The netlist must stay that of the schematic, so the flow has no buffering,
resizing, repair or clock-tree step. The eight flip-flops take CLK directly
from its pin. Decap cells are not used, because they contain transistors that
the schematic lacks, and the fill cells (``fill_1`` to ``fill_8``) contain
none. The supply nets are named VDDD and VSS, with VPWR and VPB joined to VDDD
and VGND and VNB to VSS. Nothing of the macro is on met4 or met5, which the
top level routes over it. The build fails on a routing violation, on a label
that names no port of the schematic, on a port without a label, on a shape
above met3 and on a manifest whose pins leave the edges that the top level
expects.

``signoff run signoff/dac9.toml --only drc,lvs`` passes for ``dac9_logic``:
no violation in the KLayout deck or in Magic's full rules, and 1,452 devices and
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
``pointer.txt`` and the register nets ``hot_0`` to ``hot_7`` of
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

Figures
~~~~~~~

``signoff sim signoff/dac9_crossings.toml pointer --schematic --corner
tt,ss_hot,ff_cold -j 1`` on the schematic:

=================  ==========  ==========  ==========
figure             tt          ss_hot      ff_cold
=================  ==========  ==========  ==========
vddd_current_ua    24.51       22.23       27.20
register_errors    0           0           0
late_edges         0           0           0
enable_misses      0           0           0
clk_to_en_ns       1.977       3.415       1.137
=================  ==========  ==========  ==========

Each edge moves two register bits and, at code 4, every enable; the register
bits each drive sixteen gate inputs.

The pointer's timing in the block, with the extracted macro driving the
cells, is in the dac9 datasheet, sections "Code timing" and "Operating
range".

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
``reset``              P back at 7 at once when RST_N falls in mid-period, the
                       enables then those of the present code from P = 7, and
                       P at 7 after a pulse with no clock edge
``codes_above_eight``  9 to 15 behave as 8, in the RTL and the model
=====================  ===================================================

A missing netlist, a wrong kit name and a failing or empty simulation each
fail the test rather than skip it. The synthesis test requires exactly eight
flip-flops, seven of the cell that the flip-flop bench holds and one
``dfstp_4``, and only ``sky130_fd_sc_hd`` cells. The shaping of the rotation is proved in the loop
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
