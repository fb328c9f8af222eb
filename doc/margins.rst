dac9 crossings and margins
==========================

dac9 is signed off at the three corners of its specification. The operating
range has further corners, the crossings, which CI does not run. They are
simulated through ``signoff sim`` on the configuration
``signoff/dac9_crossings.toml``. It includes the locked limits, repeats the
library and cell entries of ``signoff/dac9.toml``, and takes every crossing as
a corner with its own resistor and capacitor corner from
``signoff/crossings.toml``, which the unit sizing study shares. The three corners of the
specification come with the locked limits, so they run from the same
configuration with the same decks and post scripts as in sign-off.

Corners
-------

===============  =======  =======  ========  ===========  =============
corner           process  VDD (V)  temp (C)  res and cap  origin
===============  =======  =======  ========  ===========  =============
tt               tt       1.20     27        nominal      specification
ss_hot           ss       1.08     125       high         specification
ff_cold          ff       1.32     -40       low          specification
ss_cold          ss       1.08     -40       high         crossing
sf_cold          sf       1.08     -40       high         crossing
ff_hot           ff       1.08     125       low          crossing
fs_cold          fs       1.08     -40       high         crossing
fs_hot           fs       1.08     125       high         crossing
tt_rc_high       tt       1.20     27        high         crossing
tt_rc_low        tt       1.20     27        low          crossing
ss_hot_rc_low    ss       1.08     125       low          crossing
ff_cold_rc_high  ff       1.32     -40       high         crossing
===============  =======  =======  ========  ===========  =============

ss_cold and ff_hot pair resistors and capacitors with the transistors as the
specification's corners do, slow with high and fast with low. The skewed
processes sf and fs take high, the side that slows the output and the wiring,
because these crossings look for the slow end of the block.

On the schematic the resistor and capacitor corner changes nothing, because
the schematic holds no resistor or capacitor of the kit and the loads of the
benches are ideal elements. tt_rc_high and tt_rc_low give the figures of tt,
ss_hot_rc_low those of ss_hot and ff_cold_rc_high those of ff_cold, to every
printed digit of tran and margins. For the same reason ss_hot gives the same
figures with high resistors and capacitors as with nominal ones. The resistor
and capacitor corners will act once the block is extracted.

Benches
-------

``make`` renders every deck into ``build/dac9/``. The post script of a bench
is ``python3 -m benches.NAME``, and its deck is made by
``python3 -m benches.NAME deck PATH``.

=========  ===================  =====================================  ========================================
bench      deck in build/dac9/  source in benches/                     the post script fails the run when
=========  ===================  =====================================  ========================================
tran       ``tran.sp``          ``tran.py``                            a period selects other cells than the
                                                                       pointer model, or OUTP has not settled
margins    ``margins.sp``       ``margins.py``, ``margins.sp.j2``      a switch to OUTP is off, so the block is
                                                                       not at full scale
probe      ``probe.sp``         ``probe.py`` and ``tran.py``           never on what it measures
flip_flop  ``flip_flop.sp``     ``flip_flop.py``, ``flip_flop.sp.j2``  never on what it measures
timing     ``timing.sp``        ``timing.py`` and ``tran.py``          code_delay lies outside 0 to 9.9 ns
leakage    ``leakage.sp``       ``leakage.py``, ``leakage.sp.j2``      the two halves of a static window differ
                                                                       by more than 2% of their mean and 5 nA
=========  ===================  =====================================  ========================================

Every post script also fails (exit 2) when a file that it reads is missing or
holds a line that it cannot read. A post script judges no limit of the specification,
which is left to signoff. A negative saturation margin, a register that never
moves and a missed capture are figures, printed like any other.

Every bench of this document runs with ``--schematic``, which keeps each cell
on its schematic even where the library holds a layout. flip_flop needs it
also so that the cell is the kit's SPICE netlist of
``sky130_fd_sc_hd__dfrtp_2``, which the pointer uses in tran, because the
netlist extracted from the kit's layout names the master node differently.
leakage needs it also because it instantiates ``dac9_array`` directly, which
would otherwise be extracted.

Commands
--------

The tables of this document come from these commands, run from the project
root after ``make``. Each leaves the deck, log and post script output of every
run in ``spec/BENCH/CORNER/`` under its ``--out`` folder.

.. code-block:: sh

   signoff sim signoff/dac9_crossings.toml tran --schematic -j 3 --out build/crossing/tran \
       --corner ss_cold,sf_cold,ff_hot,fs_cold,fs_hot,tt_rc_high,tt_rc_low,ss_hot_rc_low,ff_cold_rc_high,tt,ss_hot,ff_cold
   signoff sim signoff/dac9_crossings.toml margins --schematic -j 3 --out build/crossing/margins \
       --corner ss_cold,sf_cold,ff_hot,fs_cold,fs_hot,tt_rc_high,tt_rc_low,ss_hot_rc_low,ff_cold_rc_high,tt,ss_hot,ff_cold
   signoff sim signoff/dac9_crossings.toml probe --schematic -j 3 --out build/crossing/probe \
       --corner ss_cold,sf_cold,ss_hot
   signoff sim signoff/dac9_crossings.toml flip_flop --schematic -j 3 --out build/crossing/flip_flop \
       --corner ss_cold,sf_cold,ff_hot,fs_cold,fs_hot,tt_rc_high,tt_rc_low,ss_hot_rc_low,ff_cold_rc_high,tt,ss_hot,ff_cold
   signoff sim signoff/dac9_crossings.toml leakage --schematic -j 3 --out build/crossing/leakage \
       --corner ff_hot,fs_hot,tt,ff_cold

The runs of the code-timing bench are given in the dac9 datasheet, section
"Code timing".

tran at every corner
--------------------

The table gives the figures of the tran command on the schematic, with the
first pointer (``dfstp_1`` registers holding P), the cells of their time and
no wiring; it has not been rerun with the redrawn cells or pointers. It is no
guide to the extracted block, where tt at 1.08 V and -40 C selects other
cells than the model (dac9 datasheet, section "Outside the sign-off
corners"). The unit current is the
least and the greatest of the eight units.

===============  =========  ==============  ======  ======  =====  =====  ======  ======
corner           selection  unit            settle  update  VDDA   VDDD   supply  post
                 errors     current         (ns)    error   (uA)   (uA)   (uA)    script
                 (of 42)    (uA)                    (LSB)
===============  =========  ==============  ======  ======  =====  =====  ======  ======
tt               0          9.610 to 9.610  1.489   0.0013  78.21  23.24  101.46  pass
ss_hot           0          9.699 to 9.699  2.028   0.0024  79.00  21.31  100.31  pass
ff_cold          0          9.607 to 9.607  1.183   0.0011  78.19  25.67  103.85  pass
ss_cold          35         8.820 to 44.15  11.86   7.002   71.93  5.55   77.48   exit 1
sf_cold          none       none            none    none    none   none   none    exit 2
ff_hot           0          9.900 to 9.901  1.521   0.0033  80.68  24.19  104.88  pass
fs_cold          0          9.303 to 9.303  1.802   0.0016  75.75  19.99  95.74   pass
fs_hot           0          9.982 to 9.983  1.787   0.0039  81.38  24.75  106.13  pass
tt_rc_high       0          9.610 to 9.610  1.489   0.0013  78.21  23.24  101.46  pass
tt_rc_low        0          9.610 to 9.610  1.489   0.0013  78.21  23.24  101.46  pass
ss_hot_rc_low    0          9.699 to 9.699  2.028   0.0024  79.00  21.31  100.31  pass
ff_cold_rc_high  0          9.607 to 9.607  1.183   0.0011  78.19  25.67  103.85  pass
===============  =========  ==============  ======  ======  =====  =====  ======  ======

Two crossings break a row of the specification. At ss_cold the pointer
selects other cells than the model in 35 of 42 periods, so the unit current,
settling and update figures are void. The greatest unit current of 44.15 uA
comes from a code-7 period that turns off more than one unit. At sf_cold the
post script stops with "OUTP has not settled by 194.9 ns" and prints no
figure, because cells are still on in the code-0 periods that give its
zero-scale reference. Both are explained under "Slow and cold". Every other
row holds at every other crossing. The largest supply current is that of
fs_hot, 106.00 uA against the specification's 120 uA, and its split is given
under "Supply current when hot".

Margins bench
-------------

The deck holds dac9 at full scale. RST_N is low for the first two clock
edges, and C = 8 is taken at the next three edges (25, 35 and 45 ns) of a
100 MHz clock with 100 ps edges. Each output drives 2.5 kohm parallel 100 fF,
and 2.5 uA flows into IREF. The transient ends at 54.9 ns, 0.1 ns before the
end of the third period, with a maximum step of 20 ps. The control section
then writes ``margins.txt`` with one line for each device of the current path:

  margin = \|VDS\| - \|VDSAT\|  (mV)

VDSAT is ``@m.xdut.<path>.m<model>[vdsat]``, whose value after a transient is
that of the last time point.

==========  ===================================  ==============  ==============
group       instances below XDUT                 drain           source
==========  ===================================  ==============  ==============
unit        ``xarray.xm<u>_<s>``, u 0-7, s 0-3   ``xdut.d<u>``   ``vdda``
switch      ``xcell<u>.xsp``, u 0-7              ``outp``        ``xdut.d<u>``
mirror      ``xbias.xn1``                        ``xdut.vbp``    ground
nfet_diode  ``xbias.xn0``                        ``iref``        ground
pfet_diode  ``xbias.xp0``                        ``xdut.vbp``    ``vdda``
==========  ===================================  ==============  ==============

The file also holds the drain voltage of every unit, OUTP, VDDD and the gate
of every switch to OUTP. The post script requires every device, unit and value
exactly once, each margin to equal VDS - VDSAT within 0.1%, and the time to be
54.9 ns within 1 ps. It prints the least margin of each group with its device,
the unit drain voltages, the number of cells on OUTP and the mean unit current
OUTP / (cells on x 2.5 kohm). A switch gate at or above VDDD / 2 fails the
run, because a cell on OUTN leaves OUTP below full scale, and the switch
margins would then be those of another output voltage.

Margins at full scale
---------------------

The table gives the least margin of each group in mV from the margins
command. The device of least margin is ``xarray.xm0_0``, ``xcell0.xsp``,
``xbias.xn1``, ``xbias.xn0`` and ``xbias.xp0`` at every corner. The members of
a group are identical in the schematic and agree to the printed digits, so
the first member is named.

===============  =====  ======  ======  =====  =====  =====  =====  =====  ======
corner           unit   switch  mirror  nfet   pfet   unit   OUTP   cells  post
                                        diode  diode  drain  (mV)   on     script
                                                      (V)           OUTP
===============  =====  ======  ======  =====  =====  =====  =====  =====  ======
tt               354.6  217.6   412.2   420.0  488.1  0.644  192.3  8      pass
ss_hot           232.0  119.2   329.0   365.4  388.5  0.611  194.2  8      pass
ff_cold          497.5  255.6   530.9   457.0  531.2  0.644  192.3  8      pass
ss_cold          146.5  437.8   148.3   497.9  699.4  0.782  176.7  8      pass
sf_cold          120.0  490.1   100.4   449.1  755.3  0.815  174.0  8      pass
ff_hot           349.3  -80.1   476.3   324.1  217.9  0.469  198.4  8      pass
fs_cold          311.3  175.2   344.1   505.8  469.2  0.583  186.2  8      pass
fs_hot           356.7  -138.3  524.3   373.3  156.9  0.450  200.1  8      pass
tt_rc_high       354.6  217.6   412.2   420.0  488.1  0.644  192.3  8      pass
tt_rc_low        354.6  217.6   412.2   420.0  488.1  0.644  192.3  8      pass
ss_hot_rc_low    232.0  119.2   329.0   365.4  388.5  0.611  194.2  8      pass
ff_cold_rc_high  497.5  255.6   530.9   457.0  531.2  0.644  192.3  8      pass
===============  =====  ======  ======  =====  =====  =====  =====  =====  ======

Every device is in saturation at the three corners of the specification, with
at least 119.2 mV, the switch at ss_hot. Every run passes with the eight
cells on OUTP.

At ss_cold and sf_cold the units have the least margin of the output path
(146.5 and 120.0 mV). The gate of the conducting switch is at 0 V, so the unit
drain sits at the source-gate voltage of the switch. It rises to 0.78 and
0.82 V at -40 C and leaves 0.30 and 0.26 V across the unit at 1.08 V. The
bias mirror xn1 has 148.3 and 100.4 mV, the least of any device at sf_cold,
because the slow pfet diode takes most of the supply. The switches keep 437.8
and 490.1 mV, with OUTP at 176.7 and 174.0 mV.

At ff_hot and fs_hot the switches are out of saturation by 80.1 and 138.3 mV.
The unit drain falls to 0.469 and 0.450 V, because the threshold of the
switch is low when its pfet is fast and hot, while OUTP stays near 0.2 V. The
units keep 349.3 and 356.7 mV, so the current is still set by the array, and
tran measures correct unit currents there (9.900 to 9.901 and 9.982 to
9.983 uA). The switch then no longer acts as a cascode of the unit, which
lowers the output impedance of every cell that is on.

Probe and flip-flop benches
---------------------------

The probe deck is the tran deck with a second ``wrdata``, which writes
``probe.txt``: the clock, the eight enables, the three flip-flop outputs of
the pointer register and the gate GP of the OUTP switch of every cell, which
the driver holds low while the cell is on. The register bits are the Q pins of
the ``sky130_fd_sc_hd`` flip-flops in ``build/dac9_logic/dac9_logic.spice``.
They keep the name of the register of the RTL, which holds ~P (``p_n_B`` is
bit B of 7 - P), and the post script takes the expected level from that name
and the position P of the pointer model. For every period it compares

* the enables 0.1 ns before the edge that takes the code with the model
  (enable errors)
* the cell states, read from GP at the end of the period, with those enables
  (latch errors)
* the register at the end of the period with the model (register errors)

It also gives the longest time from an edge to the last mid-supply crossing
of any enable before the next edge (enable settle, the first period after
reset left out), the longest time from an edge to the last crossing of a
register bit (clock to Q), and the number of periods in which a register bit
moved. An enable that crosses only after the edge counts as an enable error
and not in the settle time.

The flip-flop deck holds one ``sky130_fd_sc_hd__dfrtp_2``, the register cell
of the pointer, clocked at 100 MHz and one at 10 MHz, with 100 ps edges,
RESET_B released at 20 ns and D toggling a quarter period after every other
edge. The post script counts the edges after which Q differs from D of 0.1 ns
before the edge, and prints the lowest and highest voltage of the master
storage node (``a_543_47#`` in the kit's netlist of the cell) of the fast
flip-flop after the first edge. The deck
also holds a pfet_01v8_hvt and an nfet_01v8 of 0.42/0.15 um, the devices of
the hd cells, at \|VGS\| = \|VDS\| = VDD, and prints their threshold and drain
current.

Slow and cold
-------------

The probe and flip-flop figures of this section are of the former pointer,
whose register was three ``sky130_fd_sc_hd__dfstp_1``. The probe command gave:

============================  =======  =======  ======
figure                        ss_cold  sf_cold  ss_hot
============================  =======  =======  ======
enable errors (of 42)         35       36       0
latch errors                  5        9        0
register errors               30       30       0
periods with a register move  0        0        31
enable settle (ns)            9.79     9.80     5.86
clock to Q (ns)               none     none     2.45
============================  =======  =======  ======

The flip-flop command gave:

=======  =======  ======  =======  ==========  =========  =========  =========
corner   misses   misses  master   pfet_01v8   pfet_01v8  nfet_01v8  nfet_01v8
         at       at      node,    _hvt        _hvt       VT (V)     on (uA)
         100 MHz  10 MHz  highest  \|VT\| (V)  on (uA)
         (of 57)  (of 5)  (V)
=======  =======  ======  =======  ==========  =========  =========  =========
tt       0        0       1.29     0.804       10.91      0.777      61.3
ss_hot   0        0       1.17     0.750       5.49       0.761      26.0
ff_cold  0        0       1.41     0.805       21.28      0.795      121.4
ss_cold  28       0       0.54     1.027       0.64       0.884      23.0
sf_cold  28       0       0.42     1.076       0.31       0.719      61.8
ff_hot   0        0       1.16     0.501       17.32      0.659      59.3
fs_cold  0        0       1.18     0.744       8.05       0.941      18.7
fs_hot   0        0       1.19     0.452       17.29      0.810      24.7
=======  =======  ======  =======  ==========  =========  =========  =========

The rows of tt_rc_high, tt_rc_low, ss_hot_rc_low and ff_cold_rc_high equal
those of tt, tt, ss_hot and ff_cold.

The synthesised pointer does not advance at 100 MHz at ss_cold or sf_cold.
The three flip-flops of the register leave reset at P = 7, and no register
bit crosses mid-supply after any edge. The register errors are the 30 periods
in which the model's P differs from 7. The decode is combinational from P and
C, so the enables follow the code as if P stayed at 7, and they arrive late as
well. They settle up to 9.79 ns (ss_cold) and 9.80 ns (sf_cold) after the
previous edge, and in some periods only after the edge that should take them,
so the cells take a partly settled word. At ss_cold OUTP still shows codes,
with a full scale of 176.7 mV, but 35 of the 42 periods select other cells
than the model, so the rotation and the mismatch shaping are lost. At sf_cold
the enables of the code-0 periods have not all fallen by the end of the third
period, which leaves cells on in the zero-scale reference of tran.

The latch errors (5 at ss_cold and 9 at sf_cold) all fall in periods whose
last enable crossed mid-supply at most 0.8 ns (ss_cold) and 2.1 ns (sf_cold)
before the edge, so they follow from late enables and, at sf_cold, from the
cells' weak pull-ups as well.

The flip-flop bench shows the cause. A single dfstp_1 with an ideal clock and
D fails in the same way at ss_cold and sf_cold, with Q held high after every
edge at which D is low (28 of 57 edges), and works at 10 MHz. Its master
storage node, pulled up through pfet_01v8_hvt devices, reaches only 0.54 V
(ss_cold) and 0.42 V (sf_cold) in the 4.9 ns low phase of the clock. The hvt
pfet threshold rises to 1.027 and 1.076 V at -40 C, as much as the 1.08 V
supply, and its current at full gate drive falls to 0.64 and 0.31 uA, 17 and
35 times less than at tt. The nfet_01v8 keeps at least 23 uA. fs_cold, at the
same supply and temperature with a faster hvt pfet (\|VT\| 0.744 V, 8.05 uA),
runs tran without error, so the cells fail on their pull-ups. The lowest
supply of the kit's Liberty corners for ``sky130_fd_sc_hd`` is 1.28 V
(``ss_n40C_1v28``), so at 1.08 V the cells run below every supply that the
library was characterised for.

The register cell of the pointer as built, ``dfrtp_2``, fails in the same way.
``signoff sim signoff/dac9_crossings.toml flip_flop --schematic --corner
tt,ss_hot,ff_cold,ss_cold,sf_cold -j 1`` gives 28 misses of 57 edges at 100
MHz at ss_cold and sf_cold, with the master node reaching 0.41 and 0.21 V, and
no miss at 10 MHz or at the other three corners.

At ss_hot the enables settle within 5.86 ns and the register switches within
2.45 ns, the least timing slack of the three corners of the specification.

Leakage bench
-------------

The leakage deck is rendered from ``build/dac9/dac9.spice``. It includes that
file and writes out the instance lines of ``dac9`` itself, with the VDDD of
each part on a source of its own: VPOINTER for ``dac9_logic``, the pointer
macro of ``sky130_fd_sc_hd`` cells, VTREE for ``dac9_clock``, the clock tree,
and VCELLS for the eight ``dac9_cell``, with their local clock and reset
inverters, master latches and drivers. VDDA, the loads and IREF are those of
tran. After the reset, C is held at 4 and the clock runs for 12 periods, so
that every cell switches in every period. After its last fall at 140 ns the
clock stays low until 185 ns, rises once and stays high until the end at
225 ns.

============  ========================================  ==============
current       window                                    ns
============  ========================================  ==============
running       the last 10 periods of the running clock  45 to 145
static, low   the last 20 ns with the clock held low    164.9 to 184.9
static, high  the last 20 ns with the clock held high   205 to 225
============  ========================================  ==============

The static current of a supply is the mean of the two holds, and its switching
current is the running current less the static one. Each static window is
averaged in two halves of 10 ns, and a run whose halves differ by more than 2%
of their mean and 5 nA fails, because the supply has then not settled. At the
last time point, with the clock held high, the deck also prints the drain
current of every pfet of the cells and the clock tree whose source is on
VDDD. These pull-ups carry all the current that their gates draw from VDDD.
The post script sums them by the labelled blocks of ``dac9_cell`` and for the
tree, with the largest device of each. The blocks of the cell are local clock
and reset (the inverters from CLK to CLKB and from RST_N to RST), master (the
latch of two transmission gates, a NAND of A and RST_N and an inverter, open
while CLK is low and cleared in reset) and driver (the clocked set-reset latch
on the switch gates GP and GN).

Supply current when hot
-----------------------

The table gives the figures of the leakage command in uA. The row "tran VDDD
less static" is the code-4 VDDD current of the tran command less the static
VDDD current of the leakage command.

=====================  ======  ======  =====  =======
figure                 ff_hot  fs_hot  tt     ff_cold
=====================  ======  ======  =====  =======
static, pointer        0.047   0.056   0.011  0.008
static, clock tree     0.886   1.523   0.003  0.0003
static, cells          0.246   0.427   0.003  0.003
static, VDDD           1.179   2.006   0.017  0.011
switching, pointer     11.66   11.46   11.91  13.22
switching, clock tree  3.88    3.78    3.88   4.39
switching, cells       7.03    7.03    6.89   7.44
switching, VDDD        22.57   22.27   22.68  25.05
running, VDDD          23.74   24.28   22.69  25.06
tran VDDD less static  23.01   22.74   23.23  25.66
static, VDDA           80.68   81.38   78.21  78.19
switching, VDDA        0.003   0.002   0.004  0.002
=====================  ======  ======  =====  =======

The pull-up currents of the leakage command with the clock held high, in nA:

=================================  ======  ======  =====  =======
block                              ff_hot  fs_hot  tt     ff_cold
=================================  ======  ======  =====  =======
local clock and reset              119.9   211.6   0.117  0.005
master                             123.0   211.6   0.185  0.170
driver                             36.8    64.8    2.64   2.16
sum                                279.7   488.0   2.94   2.34
cells, static with the clock high  277.7   489.5   5.19   3.96
clock tree                         591.6   1017.3  3.31   1.55
=================================  ======  ======  =====  =======

The largest pull-up of each block in nA, with the device in parentheses:

=====================  ===================  ===================  ===================  ====================
block                  ff_hot               fs_hot               tt                   ff_cold
=====================  ===================  ===================  ===================  ====================
local clock and reset  7.50 (xcell0.xirp)   13.2 (xcell0.xirp)   0.007 (xcell4.xirp)  0.0003 (xcell0.xirp)
master                 7.98 (xcell0.ximp)   13.3 (xcell0.xgmpa)  0.023 (xcell0.ximp)  0.040 (xcell0.ximp)
driver                 1.93 (xcell0.xdppb)  3.98 (xcell0.xdppb)  0.34 (xcell4.xdppb)  0.28 (xcell5.xdppb)
clock tree             591.0 (xtree.xrp)    1015.9 (xtree.xrp)   2.21 (xtree.xrp)     0.63 (xtree.xrp)
=====================  ===================  ===================  ===================  ====================

At ff_hot and fs_hot the supply current of the tran command is 104.88 and
106.13 uA, within the specification's 120 uA. VDDA carries the units and the
bias and holds no switching part. Of the 24.19 uA that tran draws from VDDD at
ff_hot, 1.18 uA flows with nothing switching. The switching current, 22.6 uA,
divides into 11.7 uA in the pointer, 3.9 uA in the clock tree and 7.0 uA in
the eight cells, and it is within 0.2 uA of that at tt. Leakage therefore
adds about 1 uA to the VDDD current at ff_hot and 2 uA at fs_hot.

Most of the static current at ff_hot is in the clock tree (0.89 uA), whose
inverters pull up through pfet_01v8_lvt of 0.84/0.35 um. Its root pfet
``xtree.xrp``, held off with the clock high, leaks 0.59 uA. With the clock
held low, when the two branch pfets are off instead, the tree draws 1.18 uA.
The cells pull up through pfet_01v8 of 0.42/0.15 um and leak 0.25 uA together.
Their pull-ups account for the static current of the cells with the clock high
(279.7 against 277.7 nA), and the largest of them leaks 8.0 nA
(``xcell0.ximp``). The pointer macro leaks 0.05 uA.

fs_hot leaks more (2.01 uA of static VDDD current), in the tree and in the
cells alike, because its pfets are faster and its nfets slower than those of
ff_hot (the hvt pfet has a threshold of 0.452 against 0.501 V, and the
nfet_01v8 carries 24.7 against 59.3 uA), so the leakage follows the pfet. At
tt and ff_cold the static VDDD current is 17 and 11 nA, and nearly all of the
VDDD current is switching. The static currents of the tree and the cells there
are a few nA, below the 5 nA to which the bench checks that a supply has
settled, and the bench does not resolve them. The tree's comes out at -0.7 nA
with the clock held high at ff_cold, and the pull-ups of the cells carry about
60% of the static current of the cells.

The logic pfets are standard threshold because pfet_01v8_lvt pull-ups leak
too much when hot. The tran command on a cell with a master-slave latch and a
cross-coupled NOR driver, with its logic pfets as pfet_01v8_lvt of 0.42/0.35 um
or as pfet_01v8 of 0.42/0.15 um, gives these supply currents in uA:

=============================================  ======  ======  ======
cell                                           tt      ff_hot  fs_hot
=============================================  ======  ======  ======
master-slave, pfet_01v8_lvt 0.42/0.35 um       111.25  137.07  148.86
master-slave, pfet_01v8 0.42/0.15 um           105.77  108.80  110.09
``dac9_cell``, pfet_01v8 0.42/0.15 um          101.46  104.88  106.13
=============================================  ======  ======  ======

The master-slave rows include a bias branch of twice the current, which draws
1.1 to 1.4 uA more from VDDA than that of ``dac9_cell``. They were run on an
earlier tran sequence whose supply window began after a code of 1, so that
five cells and not eight switched at its first edge. That sequence gave
``dac9_cell`` 0.13 to 0.14 uA less (101.32, 104.75 and 106.00 uA). The master-slave cell
fails at ss_cold and sf_cold with either pull-up, as ``dac9_cell`` does.

Tests
-----

The post scripts are tested without ngspice, on files written by the tests.

===========================  =================================================================
test file                    requirement
===========================  =================================================================
``tests/test_margins.py``    every device of the path once in the deck; the least of unequal
                             margins picked in both orders, negative ones included; a bad
                             number, a short line, NaN, a margin 0.1% past VDS - VDSAT, an
                             unknown device or group, an ngspice error line or an unexpanded
                             variable fails; a missing or repeated line fails; a gate at
                             VDDD / 2 fails the run and one just below passes; a time 1.1 ps
                             off fails and 0.9 ps passes; a negative margin passes
``tests/test_probe.py``      register bits from the netlist names, and an unknown name or
                             cell or a missing netlist fails; the deck is the tran deck with
                             one more ``wrdata``; an ideal pointer with switch gates that
                             follow its enables gives no error, and a stuck bit, late enables
                             and a frozen register are counted; a missing or garbled file or
                             one without a register column fails
``tests/test_flip_flop.py``  an ideal flip-flop misses nothing and a stuck Q 28 edges;
                             garbled, repeated, unknown or missing device lines fail; a
                             waveform that ends 0.2 ns short fails and 0.1 ns short passes
``tests/test_timing.py``     every change of C in the deck carries code_delay and the rest is
                             the tran deck; code_delay just outside 0 to 9.9 ns or garbled
                             fails; wrong periods are counted; a missing waveform fails
``tests/test_leakage.py``    the instance lines equal those of ``dac9`` but for the split
                             VDDD; a part on VDDD without a source or a missing part fails;
                             the pull-ups are the pfets with their source on VDDD (no series
                             pfet, transmission gate or switch), in the blocks
                             local_clock_and_reset, master, driver and tree; static is the
                             mean of both holds; the largest pull-up of a block is picked
                             in both orders; at 20 uA halves 0.40 uA apart pass and 0.418 uA
                             fail, in either hold; a clock not held, a pull-up file taken
                             1.1 ps early, a garbled or missing line or file fails
===========================  =================================================================
