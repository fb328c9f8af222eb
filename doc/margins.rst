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
printed digit of tran and margins. For the same reason ss_hot with high
resistors and capacitors gives the figures that it gave with nominal ones. The
resistor and capacitor corners will act once the block is extracted.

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

flip_flop and leakage run with ``--schematic``. flip_flop needs it so that the
cell is the kit's SPICE netlist of ``sky130_fd_sc_hd__dfstp_1``, which the
pointer uses in tran, because the netlist extracted from the kit's layout
names the master node differently. leakage needs it because it instantiates
``dac9_array`` directly, which would otherwise be extracted, while tran
simulates its schematic.

Commands
--------

The tables of this document come from these commands, run from the project
root after ``make``. Each leaves the deck, log and post script output of every
run in ``spec/BENCH/CORNER/`` under its ``--out`` folder.

.. code-block:: sh

   signoff sim signoff/dac9_crossings.toml tran -j 3 --out build/crossing/tran \
       --corner ss_cold,sf_cold,ff_hot,fs_cold,fs_hot,tt_rc_high,tt_rc_low,ss_hot_rc_low,ff_cold_rc_high,tt,ss_hot,ff_cold
   signoff sim signoff/dac9_crossings.toml margins -j 3 --out build/crossing/margins \
       --corner ss_cold,sf_cold,ff_hot,fs_cold,fs_hot,tt_rc_high,tt_rc_low,ss_hot_rc_low,ff_cold_rc_high,tt,ss_hot,ff_cold
   signoff sim signoff/dac9_crossings.toml probe -j 3 --out build/crossing/probe \
       --corner ss_cold,sf_cold,ss_hot
   signoff sim signoff/dac9_crossings.toml flip_flop --schematic -j 3 --out build/crossing/flip_flop \
       --corner ss_cold,sf_cold,ff_hot,fs_cold,fs_hot,tt_rc_high,tt_rc_low,ss_hot_rc_low,ff_cold_rc_high,tt,ss_hot,ff_cold
   signoff sim signoff/dac9_crossings.toml leakage --schematic -j 3 --out build/crossing/leakage \
       --corner ff_hot,fs_hot,tt,ff_cold

The runs of the code-timing bench are given in the dac9 datasheet, section
"Code timing".

tran at every corner
--------------------

The table gives the figures of the tran command. The unit current is the
least and the greatest of the eight units.

===============  =========  ==============  ======  ======  =====  =====  ======  ======
corner           selection  unit            settle  update  VDDA   VDDD   supply  post
                 errors     current         (ns)    error   (uA)   (uA)   (uA)    script
                 (of 42)    (uA)                    (LSB)
===============  =========  ==============  ======  ======  =====  =====  ======  ======
tt               0          9.623 to 9.623  1.888   0.0013  79.57  31.68  111.25  pass
ss_hot           0          9.718 to 9.719  2.704   0.0024  80.41  29.13  109.53  pass
ff_cold          0          9.591 to 9.591  1.453   0.0011  79.32  35.39  114.71  pass
ss_cold          36         8.946 to 44.78  12.56   7.002   74.16  8.06   82.22   exit 1
sf_cold          none       none            none    none    none   none   none    exit 2
ff_hot           0          9.875 to 9.875  1.944   0.0032  81.75  55.32  137.07  pass
fs_cold          0          9.371 to 9.371  2.263   0.0016  77.54  28.33  105.87  pass
fs_hot           0          9.959 to 9.960  2.412   0.0038  82.47  66.39  148.86  pass
tt_rc_high       0          9.623 to 9.623  1.888   0.0013  79.57  31.68  111.25  pass
tt_rc_low        0          9.623 to 9.623  1.888   0.0013  79.57  31.68  111.25  pass
ss_hot_rc_low    0          9.718 to 9.719  2.704   0.0024  80.41  29.13  109.53  pass
ff_cold_rc_high  0          9.591 to 9.591  1.453   0.0011  79.32  35.39  114.71  pass
===============  =========  ==============  ======  ======  =====  =====  ======  ======

The figures at tt, ss_hot and ff_cold equal those of ``signoff run
signoff/dac9.toml`` to the printed digits.

Four crossings break a row of the specification. At ss_cold the pointer
selects other cells than the model in 36 of 42 periods, so the unit current,
settling and update figures are void. The greatest unit current of 44.78 uA
comes from a code-7 period that turns off more than one unit. At sf_cold the
post script stops with "OUTP has not settled by 194.9 ns" and prints no
figure, because cells are still on in the code-0 periods that give its
zero-scale reference. Both are explained under "Slow and cold". ff_hot
(137.07 uA) and fs_hot (148.86 uA) exceed the specification's 120 uA of supply
current, which is explained under "Supply current when hot". Every other row
holds at every other crossing.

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
pfet_diode  ``xbias.xp0``, ``xbias.xp1``         ``xdut.vbp``    ``vdda``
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
tt               354.3  217.3   415.1   409.7  488.2  0.645  192.6  8      pass
ss_hot           231.4  118.8   334.2   353.5  388.6  0.611  194.6  8      pass
ff_cold          497.8  255.9   532.9   448.1  531.1  0.644  191.9  8      pass
ss_cold          144.0  435.5   149.7   486.6  699.9  0.783  179.2  8      pass
sf_cold          119.0  509.7   101.3   440.1  755.8  0.815  154.4  7      exit 1
ff_hot           349.9  -79.5   481.0   314.6  217.8  0.468  197.9  8      pass
fs_cold          309.7  174.0   345.7   494.6  469.5  0.584  187.6  8      pass
fs_hot           357.1  -137.3  529.6   361.5  156.8  0.450  199.6  8      pass
tt_rc_high       354.3  217.3   415.1   409.7  488.2  0.645  192.6  8      pass
tt_rc_low        354.3  217.3   415.1   409.7  488.2  0.645  192.6  8      pass
ss_hot_rc_low    231.4  118.8   334.2   353.5  388.6  0.611  194.6  8      pass
ff_cold_rc_high  497.8  255.9   532.9   448.1  531.1  0.644  191.9  8      pass
===============  =====  ======  ======  =====  =====  =====  =====  =====  ======

Every device is in saturation at the three corners of the specification, with
at least 118.8 mV, the switch at ss_hot.

At ss_cold and sf_cold the units have the least margin of the current path
(144.0 and 119.0 mV). The gate of the conducting switch is at 0 V, so the unit
drain sits at the source-gate voltage of the switch. It rises to 0.78 and
0.82 V at -40 C and leaves 0.30 and 0.26 V across the unit at 1.08 V. The
bias mirror xn1 has 101.3 mV at sf_cold, because the slow pfet diode takes
most of the supply. The sf_cold run fails, because cell 7 stays on OUTN (see
"Slow and cold"). Its unit and bias margins hardly depend on OUTP while the
switches are in saturation, but its switch margin is that of an OUTP of
154 mV instead of about 177 mV. The drain of unit 7 is at 0.808 V and those
of the others at 0.815 V.

At ff_hot and fs_hot the switches are out of saturation by 79.5 and 137.3 mV.
The unit drain falls to 0.468 and 0.450 V, because the threshold of the
switch is low when its pfet is fast and hot, while OUTP stays near 0.2 V. The
units keep 349.9 and 357.1 mV, so the current is still set by the array, and
tran measures correct unit currents there (9.875 and 9.960 uA). The switch
then no longer acts as a cascode of the unit, which lowers the output
impedance of every cell that is on.

Probe and flip-flop benches
---------------------------

The probe deck is the tran deck with a second ``wrdata``, which writes
``probe.txt``: the clock, the eight enables, the three flip-flop outputs of
the pointer register and the latch output Q of every cell. The register bits
are the Q pins of the ``sky130_fd_sc_hd`` flip-flops in
``build/dac9_logic/dac9_logic.spice``. Yosys names each after a decode net
that it equals (``decode_K_distance_B``, bit B of mod8(K - 1 - P)), and the
post script takes the expected level from that name and the position P of the
pointer model. For every period it compares

* the enables 0.1 ns before the edge that takes the code with the model
  (enable errors)
* the cell latches at the end of the period with those enables (latch errors)
* the register at the end of the period with the model (register errors)

It also gives the longest time from an edge to the last mid-supply crossing
of any enable before the next edge (enable settle, the first period after
reset left out), the longest time from an edge to the last crossing of a
register bit (clock to Q), and the number of periods in which a register bit
moved. An enable that crosses only after the edge counts as an enable error
and not in the settle time.

The flip-flop deck holds one ``sky130_fd_sc_hd__dfstp_1`` clocked at 100 MHz
and one at 10 MHz, with 100 ps edges, SET_B released at 20 ns and D toggling
a quarter period after every other edge. The post script counts the edges
after which Q differs from D of 0.1 ns before the edge, and prints the lowest
and highest voltage of the master storage node (``a_476_47#`` in the kit's
netlist of the cell) of the fast flip-flop after the first edge. The deck
also holds a pfet_01v8_hvt and an nfet_01v8 of 0.42/0.15 um, the devices of
the hd cells, at \|VGS\| = \|VDS\| = VDD, and prints their threshold and drain
current.

Slow and cold
-------------

The probe command gives:

============================  =======  =======  ======
figure                        ss_cold  sf_cold  ss_hot
============================  =======  =======  ======
enable errors (of 42)         35       38       0
latch errors                  4        4        0
register errors               30       30       0
periods with a register move  0        0        31
enable settle (ns)            9.89     9.59     5.86
clock to Q (ns)               none     none     2.45
============================  =======  =======  ======

The flip-flop command gives:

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
well. They settle up to 9.89 ns (ss_cold) and 9.59 ns (sf_cold) after the
previous edge, and in some periods only after the edge that should take them,
so the cells take a partly settled word. At ss_cold OUTP still shows codes,
with a full scale of 179.2 mV, but 36 of the 42 periods select other cells
than the model, so the rotation and the mismatch shaping are lost. At sf_cold
the enables of the code-0 periods have not all fallen by the end of the third
period, which leaves cells on in the zero-scale reference of tran.

The latch errors (4 at ss_cold and 4 at sf_cold) all fall in periods whose
enables were still crossing mid-supply within 2.8 ns of the edge, so they
follow from late enables and not from a failing cell latch.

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

At ss_hot the enables settle within 5.86 ns and the register switches within
2.45 ns, the least timing slack of the three corners of the specification.

Leakage bench
-------------

The leakage deck is rendered from ``build/dac9/dac9.spice``. It includes that
file and writes out the instance lines of ``dac9`` itself, with the VDDD of
each part on a source of its own: VPOINTER for ``dac9_logic``, the pointer
macro of ``sky130_fd_sc_hd`` cells, VTREE for ``dac9_clock``, the clock tree,
and VCELLS for the eight ``dac9_cell``, with their latches, local clock and
reset inverters and drivers. VDDA, the loads and IREF are those of tran.
After the reset, C is held at 4 and the clock runs for 12 periods, so that
every cell switches in every period. After its last fall at 140 ns the clock
stays low until 185 ns, rises once and stays high until the end at 225 ns.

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
The post script sums them by the labelled blocks of ``dac9_cell`` (local
clock and reset, master, slave, driver) and for the tree, with the largest
device of each.

Supply current when hot
-----------------------

The table gives the figures of the leakage command in uA. The row "tran VDDD
less static" is the code-4 VDDD current of the tran command less the static
VDDD current of the leakage command.

=====================  ======  ======  =====  =======
figure                 ff_hot  fs_hot  tt     ff_cold
=====================  ======  ======  =====  =======
static, pointer        0.93    1.37    0.016  0.011
static, clock tree     0.89    1.52    0.003  0.001
static, cells          20.89   32.21   0.101  0.056
static, VDDD           22.71   35.10   0.120  0.068
running, VDDD          55.22   66.30   31.43  35.13
switching, VDDD        32.51   31.19   31.31  35.07
tran VDDD less static  32.61   31.29   31.56  35.32
static, VDDA           81.74   82.45   79.57  79.32
switching, VDDA        0.006   0.006   0.007  0.005
=====================  ======  ======  =====  =======

The pull-up currents of the leakage command with the clock held high, in uA:

=================================  ======  ======  ======  =======
block                              ff_hot  fs_hot  tt      ff_cold
=================================  ======  ======  ======  =======
local clock and reset              7.68    11.71   0.039   0.022
master                             7.62    11.59   0.039   0.022
slave                              3.58    5.55    0.018   0.010
driver                             1.08    1.95    0.008   0.006
sum                                19.96   30.80   0.104   0.060
cells, static with the clock high  19.97   30.80   0.096   0.054
``xcell0.xic1p``, held off         0.480   0.732   0.0024  0.0014
clock tree                         0.59    1.02    0.002   0.0007
=================================  ======  ======  ======  =======

The excess supply current at ff_hot is leakage of the cells' lvt pfets. Of
the 55.32 uA that tran draws from VDDD at ff_hot, 22.71 uA flows with nothing
switching, and 20.89 uA of that is in the eight cells. The pointer macro and
the clock tree leak 0.93 and 0.89 uA. The switching current, 32.5 uA, is
within 1.2 uA of that at tt, so the 23.6 uA that ff_hot adds to the VDDD
current of tt is almost all leakage. In the cells the leakage flows through
the pfets of 0.42/0.35 um that pull up the local clock and reset inverters,
the master and slave gates and the drivers. The pull-ups account for the
whole static current of the cells (19.96 against 19.97 uA with the clock
high). One that is held off, such as ``xcell0.xic1p`` with CLK high, leaks
0.480 uA, about 200 times as much as at tt. VDDA holds no switching part, and
the supply current less the static VDDD current is 114.4 uA at ff_hot.

fs_hot leaks more (35.10 uA of static VDDD current, 0.732 uA in an off
pull-up), because its pfets are faster and its nfets slower than those of
ff_hot (the hvt pfet has a threshold of 0.452 against 0.501 V, and the
nfet_01v8 carries 24.7 against 59.3 uA), so the leakage follows the pfet. At
tt and ff_cold the static current is 0.12 and 0.07 uA, and nearly all of the
VDDD current is switching.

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
                             one more ``wrdata``; an ideal pointer gives no error, and a stuck
                             bit, late enables and a frozen register are counted; a missing or
                             garbled file or one without a register column fails
``tests/test_flip_flop.py``  an ideal flip-flop misses nothing and a stuck Q 28 edges;
                             garbled, repeated, unknown or missing device lines fail; a
                             waveform that ends 0.2 ns short fails and 0.1 ns short passes
``tests/test_timing.py``     every change of C in the deck carries code_delay and the rest is
                             the tran deck; code_delay just outside 0 to 9.9 ns or garbled
                             fails; wrong periods are counted; a missing waveform fails
``tests/test_leakage.py``    the instance lines equal those of ``dac9`` but for the split
                             VDDD; a part on VDDD without a source or a missing part fails;
                             the pull-ups are the pfets with their source on VDDD; static is
                             the mean of both holds; the largest pull-up of a block is picked
                             in both orders; at 20 uA halves 0.40 uA apart pass and 0.418 uA
                             fail, in either hold; a clock not held, a pull-up file taken
                             1.1 ps early, a garbled or missing line or file fails
===========================  =================================================================
