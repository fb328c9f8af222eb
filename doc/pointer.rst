dac9 pointer logic
==================

Design
------

The pointer selects which of the eight unit cells of dac9 are on in each
period, so that the cells are used in turn around a ring and their mismatch is
shaped by (1 - z^-1). This is the low-pass element rotation of section 2.2 of
"A Noise-Shaping Algorithm of Multi-bit DAC Nonlinearities in Complex Bandpass
Delta-Sigma AD Modulators".

A 3-bit register P holds the position of the last cell used. At each rising
edge of CLK the code c is taken and

  P(n+1) = mod8(P(n) + c(n))

while the eight enables for the coming period are decoded combinationally from
P and C: cell k is on when mod8(k - P - 1) < c. Each cell's own latch takes its
enable at the same rising edge at which P takes the code, so the cells follow
the first edge that takes a code. There is no register on C, because it would
add a period of delay to the user's modulator loop. Reset sets P to 7, so the
first code turns on cells from 0, and holds every enable low while RST_N is
low.

=======  =========  =====================================================
port     direction  description
=======  =========  =====================================================
clk      input      update clock, rising edge
rst_n    input      asynchronous reset, active low: P = 7, every enable low
c[3:0]   input      code 0 to 8, binary
en[7:0]  output     enables for the coming period, one a cell
=======  =========  =====================================================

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
and routed pointer macro), which is the extracted-block part of the proof: at
tt and ff_cold all 42 periods agree, the five of this table among them. At
ss_hot 15 periods differ, the fifth of this table among them (cell 7 on),
because the pointer's enables settle after the cells' clock there (dac9
datasheet, section "Extracted block"). The co-simulation of the pointer with
the cells is not built yet.

Synthesis
---------

``make logic`` runs ``flow/synth.tcl`` in Yosys, which maps the RTL to
``sky130_fd_sc_hd`` with the typical Liberty (tt, 25 C, 1.80 V) and writes
``build/dac9_logic/dac9_pointer.v``. The low-power-flow cells of the library
are not used. The netlist has 52 cells of 420.4 um2, among them three
``dfstp_1`` flip-flops (set flip-flops, because P resets to 7). The other 49
are the decode and the 3-bit adder. The plan budgeted about 30 gates, and the
supply current of the larger netlist is measured on the schematic of dac9.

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
Two runs of the rule gave byte-identical DEF and GDS. The routing figures below are those of
``build/dac9_logic/flow/pointer.log``.

==========================  ==================================================
die                         44.16 x 24.48 um (1081.0 um2), origin at the
                            lower-left corner
core                        seven rows of 84 ``unithd`` sites, 38.64 x 19.04
                            um from (2.76, 2.72)
cells                       52 logic cells of 420.4 um2, 57.1% of the core;
                            9 ``tapvpwrvgnd_1`` and 77 fill cells
routing                     met1 485 um, met2 377 um, met3 9 um, 376 vias,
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
level joins them. The north pins below were placed by the pin placer, apart
from CLK, which is fixed on the met2 track nearest the middle.

=======  ======  =============  ===========
pin      edge    x centre (um)  layer
=======  ======  =============  ===========
EN0-7    south   2.99 + 5.52 k  met2
CLK      north   21.85          met2
C0       north   30.59          met2
RST_N    north   35.19          met2
C2       north   36.11          met2
C3       north   37.03          met2
C1       north   37.95          met2
=======  ======  =============  ===========

The first macro was a strip of four rows, 69.92 x 16.32 um, as wide as
possible under the cells. On the extracted block it held 339 fF of wiring
(1,153 um of routing), and at ss_hot the pointer fell behind: 22 of 42 periods
of the tran bench selected other cells (``signoff sim signoff/dac9.toml tran
--corner tt,ss_hot,ff_cold -j 3`` on that layout). The die of seven rows has
872 um of routing and 282 fF of wiring, and 15 periods fail at ss_hot (the
same command). The cause is in the datasheet, section "Extracted block".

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
no violation in the KLayout deck or in Magic's full rules, and 482 devices and
16 ports match.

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
flip-flops and only ``sky130_fd_sc_hd`` cells. The shaping of the rotation is
proved in the loop described in the mismatch shaping document.

``tests/test_pointer_macro.py`` runs the post step of the macro on a small
GDS drawn in the test, with a missing label, a garbled label, a label off its
pin, a pin with two names and shapes above met3, and checks the manifest's
pin sides and supply straps one step past each limit. It also reads the built
manifest, with the enables in ascending order on the south edge and every pin
on the die edge.
