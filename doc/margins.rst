dac9 margins and corners outside sign-off
=========================================

Design
------

Sign-off simulates dac9 at three corners (tt at 1.20 V and 27 C, ss at 1.08 V
and 125 C, ff at 1.32 V and -40 C). ``siacell/crossing.py`` runs the same
schematic at any other process, supply and temperature, without the sign-off
tool and without touching its folders. It is used here for three crossings
that sign-off does not cover, and for the sign-off corners as a reference.

=========  =======  =======  ========  ===============================
case       process  VDD (V)  temp (C)  origin
=========  =======  =======  ========  ===============================
ss_cold    ss       1.08     -40       crossing
sf_cold    sf       1.08     -40       crossing
ff_hot     ff       1.08     125       crossing
tt         tt       1.20     27        ``signoff/dac9.limits.toml``
ss_hot     ss       1.08     125       ``signoff/dac9.limits.toml``
ff_cold    ff       1.32     -40       ``signoff/dac9.limits.toml``
=========  =======  =======  ========  ===============================

A case outside the table is given as ``NAME=PROCESS,VDD,TEMP``, for example
``fs_low=fs,1.00,0``.

Runner
------

The command is ``python3 -m siacell.crossing BENCH [CASE ...]``. With no case
every case of the table is run. For each case the runner writes
``build/crossing/<bench>/<case>/deck.sp``, which contains in this order:

* the bench title as a comment under a title line naming the case
* ``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <process>``
* ``.temp`` and ``.param vdd=``
* ``.include`` of ``sky130_fd_sc_hd.spice`` where it lies in the kit
* ``.include`` of ``build/dac9_logic/dac9_logic.spice``,
  ``build/dac9_array/dac9_array.spice`` and ``build/dac9/dac9.spice``
* the lines of the bench after its title, which take the supply from ``{vdd}``

The process must be one of tt, ss, ff, sf and fs and must be a section of the
library. Every netlist must exist and define its subcircuits (dac9_logic,
dac9_array, and dac9 with dac9_cell, dac9_bias and dac9_clock). The bench must
use ``{vdd}``, set ``num_threads=1``, give a maximum step in every ``tran``
and set no library, temperature, supply or include of its own. Any breach
stops the command before the first run. The runner copies the kit's
``spinit`` as ``.spiceinit`` into the folder, runs ``ngspice -b deck.sp``
there and keeps its output in ``ngspice.log``. Timestep too small, an
aborted simulation, any ``Error:`` and any ``Warning from checkvalid`` count
as a failed run, and the post script is then not run. Otherwise the post
script runs from the repository root with ``SIGNOFF_DIR`` set to the folder,
and its output is kept in ``post.log``. ``result.json`` records the ngspice
time and the status. At most three ngspice processes run at once
(``--jobs``). ``--abstol`` adds ``.option abstol`` to the deck and writes to
``<case>_abstol<value>``. It was not needed, because no run of this document
stopped with timestep too small.

=========  =====================================  ================================================
bench      deck                                   post script
=========  =====================================  ================================================
tran       ``build/dac9/tran.sp``                 ``python3 -m siacell.tran``
margins    ``siacell/templates/margins.sp.j2``    ``python3 -m siacell.crossing margins --post``
probe      ``build/dac9/tran.sp`` with one more   ``python3 -m siacell.crossing probe --post``
           ``wrdata``
flip_flop  made in ``crossing.py``                ``python3 -m siacell.crossing flip_flop --post``
=========  =====================================  ================================================

Post scripts exit with 0 when the bench passes, 1 when it ran and found a
fault, and 2 when their input is missing or no figure can be measured from
it.

Margins bench
-------------

The deck holds dac9 at full scale. RST_N is low for the first two clock
edges, C = 8 is applied 0.3 ns after the second edge and is taken at the next
three edges (25, 35 and 45 ns) of a 100 MHz clock with 100 ps edges. OUTP and
OUTN each drive 2.5 kohm in parallel with 100 fF, and 2.5 uA flows into IREF.
The transient runs to 54.9 ns, 0.1 ns before the end of the third period,
with a maximum step of 20 ps. The control section then writes
``margins.txt``, with one line per device in the current path:

  margin = \|VDS\| - \|VDSAT\|  (mV)

VDSAT is ``@m.xdut.<path>.m<model>[vdsat]``. After a transient these
operating-point values are those of the last time point. This was checked
once at tt, in a run outside the benches that saved the ``[vdsat]`` vectors
of xm0_0 and xcell3.xsp. Their last samples agreed with ``margins.txt`` to
the printed digits.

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
of every switch to OUTP. The post script requires every device, unit and
value exactly once, each line it reads to be of a known form, the margin to
equal VDS - VDSAT, and the time to be 54.9 ns. It prints the least margin of
each group with its device, the unit drain voltages, the number of cells on
OUTP and the mean unit current OUTP / (cells on x 2.5 kohm). It fails when a
switch gate is above VDDD / 2, because the bench is then not at full scale,
and when a margin is negative. The members of a group are identical in the
schematic and agree to the printed digits, so the device named is the first
member of the group. The worst of a group would name the right member once
mismatch or extraction separates them.

Probe and flip-flop benches
---------------------------

The probe bench runs the tran deck unchanged and writes a second file,
``probe.txt``, with the clock, the eight enables, the three flip-flop outputs
of the pointer register and the latch output Q of every cell. The register
bits are found in the logic netlist as the Q pins of the ``sky130_fd_sc_hd``
flip-flops. Yosys names each after a decode net it equals
(``decode_K_distance_B``, bit B of mod8(K - 1 - P)), and the post script
takes the expected level from that name and the position P of
``siacell/pointer.py``. For every period it compares

* the enables 0.1 ns before the edge that takes the code with the model
  (enable errors)
* the cell latches at the end of the period with those enables (latch errors)
* the register at the end of the period with the model (register errors)

It also gives the time from the previous edge to the last mid-supply crossing
of any enable before the edge (enable settle), and the time from the edge to
the last crossing of a register bit (clock to Q). The first period after
reset is left out of the settle maximum.

The flip-flop bench holds one ``sky130_fd_sc_hd__dfstp_1`` clocked at 100 MHz
and one at 10 MHz, with 100 ps edges, SET_B released at 20 ns and D toggling
every period a quarter period after the rising edge. It counts the edges after
which Q differs from D of 0.1 ns before the edge, and prints the lowest and
highest voltage of the master storage node (``a_476_47#`` in the kit's
netlist of the cell) of the fast flip-flop after the first edge. It also
holds a pfet_01v8_hvt and an nfet_01v8 of 0.42/0.15 um, the devices the hd
cells are built from, at \|VGS\| = \|VDS\| = VDD, and prints their BSIM4
threshold and drain current.

Margins at full scale
---------------------

Command: ``python3 -m siacell.crossing margins``.
Least margin per group in mV, device in parentheses.

=======  =================  ================  ================  ===============  ===============
case     unit               switch            mirror            nfet_diode       pfet_diode
=======  =================  ================  ================  ===============  ===============
ss_cold  144.0 (xm0_0)      435.5 (xcell0)    149.7 (xn1)       486.6 (xn0)      699.9 (xp0)
sf_cold  119.0 (xm0_0)      509.7 (xcell0)    101.3 (xn1)       440.1 (xn0)      755.8 (xp0)
ff_hot   349.9 (xm0_0)      -79.5 (xcell0)    481.0 (xn1)       314.6 (xn0)      217.8 (xp0)
tt       354.3 (xm0_0)      217.3 (xcell0)    415.1 (xn1)       409.7 (xn0)      488.2 (xp0)
ss_hot   231.4 (xm0_0)      118.8 (xcell0)    334.2 (xn1)       353.5 (xn0)      388.6 (xp0)
ff_cold  497.8 (xm0_0)      255.9 (xcell0)    532.9 (xn1)       448.1 (xn0)      531.1 (xp0)
=======  =================  ================  ================  ===============  ===============

The unit is ``xarray.xm0_0``, the switch ``xcell0.xsp`` and the bias devices
``xbias.xn1``, ``xbias.xn0`` and ``xbias.xp0``.

=======  ==============  ====  ==========  ===========  ===============
case     unit drain (V)  OUTP  cells on    mean unit    post script
                         (mV)  OUTP        (uA)
=======  ==============  ====  ==========  ===========  ===============
ss_cold  0.783           179   8           8.96         pass
sf_cold  0.815 (0.808)   154   7           8.82         exit 1
ff_hot   0.468           198   8           9.89         exit 1
tt       0.645           193   8           9.63         pass
ss_hot   0.611           195   8           9.73         pass
ff_cold  0.644           192   8           9.60         pass
=======  ==============  ====  ==========  ===========  ===============

Every device is in saturation at the three sign-off corners, with at least
118.8 mV, which is the switch at ss_hot.

At ss_cold and sf_cold the units have the least margin of the current path
(144.0 and 119.0 mV). The gate of the conducting switch is at 0 V, so the
unit drain sits at the source-gate voltage of the switch, which rises to 0.78
and 0.82 V at -40 C. Only 0.30 and 0.26 V are then left across the unit at
1.08 V. The bias mirror xn1 has 101.3 mV at sf_cold, because the slow pfet
diode takes 0.907 V of VSG and leaves 0.173 V on VBP. Note that sf_cold did
not reach full scale. Cell 7 stayed on OUTN (see the next section), so OUTP
was 154 mV instead of about 177 mV. The unit and bias margins hardly depend
on OUTP while the switches are in saturation, but the switch margin at
sf_cold is about 23 mV too high for a full-scale output. The drain of unit 7,
which steers to OUTN, is given in parentheses.

At ff_hot the switches are out of saturation by 79.5 mV (VDS 271 mV, VDSAT
350 mV). The unit drain falls to 0.468 V because the switch threshold is low
when fast and hot, while OUTP stays at 0.198 V. The units keep 349.9 mV, so
the current is still set by the array and the tran bench measures correct
unit currents at this case. The switch then no longer acts as a cascode of
the unit, which lowers the output impedance of every cell that is on.

Slow and cold
-------------

Commands:

* ``python3 -m siacell.crossing tran``
* ``python3 -m siacell.crossing probe``
* ``python3 -m siacell.crossing flip_flop``

tran bench, figures of ``python3 -m siacell.tran``:

=========================  =======  =======  ======  ======  ======  =======
figure                     ss_cold  sf_cold  ff_hot  tt      ss_hot  ff_cold
=========================  =======  =======  ======  ======  ======  =======
selection_errors (of 42)   37       none     0       0       0       0
unit_current_ua, least     8.945    none     9.875   9.623   9.718   9.591
unit_current_ua, greatest  44.78    none     9.875   9.623   9.719   9.591
settle_ns                  12.57    none     1.944   1.888   2.704   1.453
update_error_lsb           7.002    none     0.0032  0.0013  0.0024  0.0011
vdda_current_ua            74.2     none     81.8    79.6    80.4    79.3
vddd_current_ua            8.1      none     55.3    31.7    29.1    35.4
supply_current_ua          82.2     none     137.1   111.2   109.5   114.7
post script                exit 1   exit 2   pass    pass    pass    pass
=========================  =======  =======  ======  ======  ======  =======

The figures at tt, ss_hot and ff_cold equal those of the sign-off run of the
same corners (for example 2.7038 ns of settling at ss_hot and 114.71 uA of
supply current at ff_cold), so the decks of the runner match the sign-off
decks where both exist. At sf_cold the post script stops with "OUTP has not
settled by 194.9 ns" and prints no figures. Its zero-scale reference, taken
at the end of the third code-0 period, has two cells on, so the code-0
periods that follow never come within half an LSB of it.

probe bench, 42 periods:

=======================  =======  =======  ======  =====  ======  =======
figure                   ss_cold  sf_cold  ff_hot  tt     ss_hot  ff_cold
=======================  =======  =======  ======  =====  ======  =======
enable errors            35       38       0       0      0       0
latch errors             2        7        0       0      0       0
register errors          30       30       0       0      0       0
enable settle (ns)       9.55     9.82     2.45    3.44   5.86    5.34
clock to Q (ns)          never    never    0.96    1.44   2.45    0.84
post script              exit 1   exit 1   pass    pass   pass    pass
=======================  =======  =======  ======  =====  ======  =======

flip-flop bench:

========================  =======  =======  ======  =====  ======  =======
figure                    ss_cold  sf_cold  ff_hot  tt     ss_hot  ff_cold
========================  =======  =======  ======  =====  ======  =======
errors at 100 MHz (57)    28       28       0       0      0       0
errors at 10 MHz (5)      0        0        0       0      0       0
master node, highest (V)  0.54     0.42     1.16    1.29   1.17    1.41
pfet_01v8_hvt \|VT\| (V)  1.027    1.076    0.501   0.804  0.750   0.805
pfet_01v8_hvt on (uA)     0.64     0.31     17.3    10.9   5.49    21.3
nfet_01v8 VT (V)          0.884    0.719    0.659   0.777  0.761   0.795
nfet_01v8 on (uA)         23.0     61.8     59.3    61.3   26.0    121.4
post script               exit 1   exit 1   pass    pass   pass    pass
========================  =======  =======  ======  =====  ======  =======

The synthesised pointer does not advance at 100 MHz at ss_cold or sf_cold.
The three flip-flops of the register leave reset at P = 7 and never change
(no register bit crosses mid-supply after any edge). The register errors are
the 30 periods in which the model's P differs from 7. The decode is
combinational from P and C, so the enables follow the code as if P stayed at
7, and they arrive late as well. They settle up to 9.55 ns (ss_cold) and
9.82 ns (sf_cold) after the previous edge, and in some periods only after the
edge that should take them, so the cells take a partly settled word. With P
held at 7 every code selects cells from cell 0 upwards. At ss_cold the output still shows codes, with 8.95 uA per
unit and a full scale of 179.2 mV, but 37 of the 42 periods select other
cells than the model. The rotation, and with it the mismatch shaping, is
lost. The unit currents above 9 uA at ss_cold (17.90 and 44.78 uA for units
6 and 7) are artefacts of the measurement, which expects exactly one unit off
in each code-7 period. The post script reports the selection errors, which
make those two numbers void.

The cells' own latches, built from lvt devices, take what the enables show.
The latch errors (2 at ss_cold, 7 at sf_cold) all fall in periods whose
enables were still crossing mid-supply 2.8 ns or less before the edge, so
they follow from late enables and not from a failing latch.

The flip-flop bench shows the cause. A single dfstp_1 with an ideal clock and
ideal D fails in the same way at both cold slow cases, with Q held high after
every edge where D is low (28 of 57 edges), and works at 10 MHz. The master
storage node of the cell, which is pulled up through pfet_01v8_hvt devices,
reaches only 0.54 V (ss_cold) and 0.42 V (sf_cold) during the 4.9 ns low
phase of the clock. The hvt pfet threshold rises to 1.03 and 1.08 V at
-40 C, which is as much as the 1.08 V supply. Its current at full gate drive
falls to 0.64 and 0.31 uA, 17 and 35 times less than at tt. The nfet_01v8
keeps at least 23 uA, so the cells fail on their pull-ups. Note that the
lowest supply of the kit's Liberty corners for ``sky130_fd_sc_hd`` is 1.28 V
(``ss_n40C_1v28``), so at 1.08 V the cells run below every supply that the
library was characterised for.

At ff_hot the pointer and the cells work, and every tran figure within its
sign-off limit passes except the supply current. It is 137.1 uA against the
120 uA limit, with 55.3 uA from VDDD against 29.1 to 35.4 uA at the sign-off
corners. How much of it is leakage and how much is switching was not
measured by a bench.

At ss_hot the enables settle within 5.86 ns and the register switches within
2.45 ns, which is the least timing slack of the three sign-off corners. The
5.34 ns at ff_cold is not a late enable. Enable 7 settles at 1.37 ns and then
shows a pulse of about 50 ps just after the falling clock edge, when the
master transfer gates of the cell latches open. The pulse ends 4.7 ns before
the latches close, so it does no harm.

Run times
---------

ngspice time per case in seconds, from ``result.json``, with three runs at
once on the same machine as other users' simulations.

=========  =======  =======  ======  ===  ======  =======
bench      ss_cold  sf_cold  ff_hot  tt   ss_hot  ff_cold
=========  =======  =======  ======  ===  ======  =======
tran       178      180      187     199  182     181
probe      183      191      173     202  168     187
margins    34       31       31      24   24      26
flip_flop  15       15       15      15   15      16
=========  =======  =======  ======  ===  ======  =======

Tests
-----

``tests/test_crossing.py`` covers the deck composer and the post scripts
without ngspice, except that one test composes the real tran deck with the
kit and the built netlists.

================================  ===========================================
test                              requirement
================================  ===========================================
deck sets process and corner      ``.lib``, ``.temp``, ``.param vdd`` and the
                                  four includes present, bench title dropped
bad process refused               nokit, xx, TT, tt_mm and an empty name, and
                                  a process missing from the library
missing netlist refused           each of the three netlists and the hd cells,
                                  and a netlist without its subcircuit
bench lines checked               no maximum step, no ``num_threads=1``, no
                                  ``{vdd}``, own ``.temp`` or ``.lib``, no
                                  ``.end``
garbled margin line               bad number, short line, NaN, margin not
                                  VDS - VDSAT, unknown device or group, an
                                  ngspice error line, an unexpanded variable
missing margin line               a device, a drain, the time, the supply or a
                                  gate missing, or a device printed twice
worst of a group                  the least of unequal margins picked in both
                                  orders, negative margins included
margins post script               pass, negative margin, cell not on OUTP,
                                  wrong time, missing drain, missing file
probe                             register bits from the netlist name, ideal
                                  pointer passes, stuck bit and late enables
                                  fail
flip-flop                         ideal flip-flop passes, stuck Q fails,
                                  garbled device lines fail
================================  ===========================================

Not run
-------

Mismatch, the extracted views and the fs process were not run at the
crossings. The margins were taken at full scale only, not over the code
sequence of the tran bench. The clock rate at which the dfstp_1 starts to
fail was not searched for beyond the two rates of the flip-flop bench. The
design was not changed.
