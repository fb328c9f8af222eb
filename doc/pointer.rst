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

Synthesis
---------

``make logic`` runs ``flow/synth.tcl`` in Yosys, which maps the RTL to
``sky130_fd_sc_hd`` with the typical Liberty (tt, 25 C, 1.80 V) and writes
``build/dac9_logic/dac9_pointer.v``. The low-power-flow cells of the library
are not used. The netlist has 52 cells of 420.4 um2, among them three
``dfstp_1`` flip-flops (set flip-flops, because P resets to 7). The other 49
are the decode and the 3-bit adder. The plan budgeted about 30 gates, and the
supply current of the larger netlist is measured on the schematic of dac9.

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
