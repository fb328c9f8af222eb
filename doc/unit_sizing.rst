Unit current source sizing
==========================

Design
------

Each of the eight dac9 unit current sources (M1) is four pfet_01v8_lvt
segments of W/L = 10/5 um in parallel, 40/5 um in all, with the gates at VBP.
VBP is made by a diode-connected pfet of one segment (a quarter of a unit)
carrying 2.5 uA, so every unit carries 10 uA. The conducting switch is a
pfet_01v8_lvt of 2/0.35 um with its gate at 0 V, placed between the drain of M1
and the output. At full scale the output is at 0.2 V (80 uA into 2.5 kohm).

The 10/5 segment is kept. It meets the unit current limits and keeps M1 in
saturation at every corner below, with at least 102 mV of margin. Its relative
current sigma is 0.47 % at tt, which puts the chance that any of the 30 Monte
Carlo arrays exceeds the 1.0 % rms limit at about 3e-4. The sigma rises to
0.65 % at sf, 1.08 V, -40 C, the worst corner. The smaller 8/4 segment
raises that chance to 5 %. The larger 12/6 segment lowers the sigma to 0.40 %
but costs 44 % more gate area and buys nothing that the spec needs. A single
12/6 device matches the mismatch of 10/5 x 4 with a third of the area, because
its higher overdrive offsets the smaller area. It is rejected because its VSG
reaches 1.10 V at sf, 1.08 V, -40 C, which is more than the supply, and M1
then leaves saturation.

Testbench
---------

The deck is ``siacell/templates/unit_char.sp.j2``. It loads one section of
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` and contains a single
unit cell as placed in dac9:

* an ideal 2.5 uA sink into the bias diode, which is a quarter of a unit
  (width W times segments / 4, so one segment for the four-segment sizes)
* M1 as separate segment instances, gates at VBP, sources and bodies at VDD
* the on switch, gate at 0 V, body at VDD, drain held at 0.2 V by a voltage
  source, which also senses the unit current

The off switch is not in the deck. The segments are separate instances
because the kit draws the threshold mismatch once per instance and divides it
by sqrt(mult). A subcircuit with ``m=`` would give all segments one shared
draw, so the mismatch would come out twice too large for four segments.

The deck takes the library section, VDD, temperature, segment W and L,
segments per unit, number of Monte Carlo samples and seed. It prints these
figures, all from the operating point of cell 1:

============  ==========================================================
figure        definition
============  ==========================================================
unit_ua       unit current through the switch into the output (uA)
vsg           VDD - VBP, the source-gate voltage of M1 (V)
m1_margin     VSD of M1 minus ``@m.xm1_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]``
              (V)
sw_margin     VSD of the switch minus ``@m.xsw1.msky130_fd_pr__pfet_01v8_lvt[vdsat]``
              (V)
m1_gm_id      gm / id of segment 1 of M1 (1/V)
sample k      current of cell k in a mismatch run (uA)
============  ==========================================================

VDSAT is the BSIM4 operating-point value of segment 1. For nominal runs all
segments are identical, so segment 1 stands for all four. A negative margin
means the device is in triode.

Mismatch is switched on by library section. Every basic corner of the kit
(tt, ss, sf, fs, ff and the four resistor and capacitor corners) has a copy
named ``<corner>_mm`` that differs from it only in ``.param MC_MM_SWITCH=1``.
The switch enables the ``AGAUSS`` term of ``delvto`` in the device
subcircuit, scaled by ``sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt`` and
``mismatch_factor``. Neither of these depends on the corner, so the threshold
mismatch is the same at every corner and only its effect on the current
changes. The ``mc`` section varies the process and leaves mismatch off.
Before a mismatch run, ``characterise.py`` reads the library and checks that
``<process>_mm`` exists, sets MC_MM_SWITCH=1 and otherwise matches
``<process>``. A corner that fails the check gets no mismatch run, its sigma
reads "no mismatch" and the reason is printed below the tables. In this kit
the check passes for every process of the tables (tt, ss, sf and ff) and for
fs.

A mismatch run is made for every size at tt (``tt_mm``, 1.20 V, 27 C) and for
10/5 x 4 at the five other corners of the operating-point table, with the
``_mm`` section of the corner process and the VDD and temperature of the
corner. The deck places N cells on the one bias diode. A single operating
point is solved, and a control loop prints the current of every cell. All
cells see the same VBP, as the eight units of the array do, so the draw of the
diode moves every cell alike and drops out of I_k / mean. A loop that reloads
a single cell with ``mc_source`` for each sample would redraw the diode as
well. A one-off run of that kind for 10/5 x 4 (200 reloads, not part of the
kept bench) gave 1.13 %, almost all of it from the quarter-size diode. The seed
is set with ``.option seed=1``. Note that ``.option seed`` is applied again at
every ``mc_source``, so a reload loop with it repeats the same draw.

The corner runs of 10/5 x 4 use the same seed and the same instance order as
the tt run, so every corner sees the same 200 sets of normal draws. This was
checked once outside the bench: with 3 cells, ``delvto`` of segments 1 and 4
of each cell and of the diode differed between ``tt_mm``, ``ss_mm`` and
``ff_mm`` only by the corner shift, which is the same for every instance.
The corner sigmas therefore differ through the operating point alone and
share one sampling error.

``siacell/characterise.py`` renders one deck per case into
``build/characterise/<case>/``, writes a ``.spiceinit`` (``ngbehavior=hsa``,
``num_threads=1``) next to it and runs ``ngspice -b``, at most three at once.
Every figure must be printed exactly once as a plain number, and a mismatch
run must print samples 1 to N. Anything else raises. The tables are written
to ``build/characterise/summary.rst`` and the sample currents to
``build/characterise/samples.csv``, one column per size and corner.
Mismatch decks are written to ``build/characterise/mm_<corner>_<size>/``.

The relative sigma is the sample standard deviation (n - 1) of the N currents
divided by their mean. The Pelgrom expectation is

  sigma_I / I = (gm / id) * A_VT / sqrt(W L n)

with n segments, gm / id from the nominal run of the same size and corner and
A_VT = 10.89 mV um, read from ``sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt`` in
the kit's ``continuous/models_global.spice``. A_VT is the sigma of one
device, not of a pair. The chance of failing the array spec treats each
array of 8 units as a Gaussian draw, so 8 rms^2 / sigma^2 follows a
chi-square distribution with 7 degrees of freedom, and p(fail) is the
chance that at least one of 30 arrays exceeds 1.0 % rms.

Results
-------

Every table and figure in this section was produced by one run:

.. code-block:: sh

   python3 -m siacell.characterise --samples 200

It took 69 s of wall time and 199 s of CPU time (188 s user, 11 s system,
measured with ``/usr/bin/time -v``) on this machine with ngspice 45, three
ngspice processes at once.

The plan size, 10/5 x 4, at every corner, with the ideal 2.5 uA bias and 200
Monte Carlo samples, seed 1:

=======  =======  =======  ========  =========  =======  ==============  ==================  ================  ===========  =========  ===========  =====  =======
case     process  vdd (V)  temp (C)  unit (uA)  vsg (V)  m1 margin (mV)  switch margin (mV)  mismatch section  gm/id (1/V)  sigma (%)  pelgrom (%)  ratio  p(fail)
=======  =======  =======  ========  =========  =======  ==============  ==================  ================  ===========  =========  ===========  =====  =======
tt       tt       1.20     27        9.959      0.699    347             211                 tt_mm             8.07         0.474      0.621        0.76   2.6e-04
ss_hot   ss       1.08     125       9.939      0.634    226             114                 ss_mm             7.05         0.421      0.543        0.78   3.7e-06
ff_cold  ff       1.32     -40       9.987      0.720    490             249                 ff_mm             9.06         0.522      0.697        0.75   3.7e-03
ss_cold  ss       1.08     -40       9.740      0.867    129             416                 ss_mm             10.01        0.607      0.771        0.79   8.3e-02
sf_cold  sf       1.08     -40       9.664      0.916    102             466                 sf_mm             10.27        0.651      0.791        0.82   2.3e-01
ff_hot   ff       1.08     125       10.046     0.487    346             -82                 ff_mm             6.54         0.378      0.504        0.75   2.9e-08
=======  =======  =======  ========  =========  =======  ==============  ==================  ================  ===========  =========  ===========  =====  =======

The sigma follows gm / id. It is lowest hot, where the overdrive is largest,
and highest cold at 1.08 V. The ratio to the Pelgrom expectation stays
between 0.75 and 0.82, so the corner runs agree with the tt run. The array
spec checks mismatch at tt only, where 10/5 x 4 fails it in about 3 of 10,000
sets of 30 samples. If the same 30-sample check were run at sf, 1.08 V,
-40 C, the sigma of 0.651 % would make a single array exceed 1.0 % rms with a
chance of 0.9 %, and at least one of the 30 arrays would fail with a chance
of 23 % (8 % at ss, 1.08 V, -40 C). The unit cell alone thus holds the limit
with a 1.5 times margin on sigma at the worst corner, which is not enough to
pass a cold low-supply check reliably.

Operating point of every size per corner, with the ideal 2.5 uA bias:

========  =======  =======  =======  ========  =========  =======  ==============  ==================  ============
size      case     process  vdd (V)  temp (C)  unit (uA)  vsg (V)  m1 margin (mV)  switch margin (mV)  unit current
========  =======  =======  =======  ========  =========  =======  ==============  ==================  ============
10/5 x 4  tt       tt       1.20     27        9.959      0.699    347             211                 pass
10/5 x 4  ss_hot   ss       1.08     125       9.939      0.634    226             114                 pass
10/5 x 4  ff_cold  ff       1.32     -40       9.987      0.720    490             249                 pass
10/5 x 4  ss_cold  ss       1.08     -40       9.740      0.867    129             416                 pass
10/5 x 4  sf_cold  sf       1.08     -40       9.664      0.916    102             466                 pass
10/5 x 4  ff_hot   ff       1.08     125       10.046     0.487    346             -82                 pass
12/6 x 4  tt       tt       1.20     27        9.966      0.702    347             211                 pass
12/6 x 4  ss_hot   ss       1.08     125       9.949      0.637    226             114                 pass
12/6 x 4  ff_cold  ff       1.32     -40       9.989      0.723    491             249                 pass
12/6 x 4  ss_cold  ss       1.08     -40       9.783      0.869    130             416                 pass
12/6 x 4  sf_cold  sf       1.08     -40       9.719      0.918    102             466                 pass
12/6 x 4  ff_hot   ff       1.08     125       10.036     0.492    346             -82                 pass
8/4 x 4   tt       tt       1.20     27        9.950      0.695    346             211                 pass
8/4 x 4   ss_hot   ss       1.08     125       9.924      0.630    226             114                 pass
8/4 x 4   ff_cold  ff       1.32     -40       9.985      0.715    488             249                 pass
8/4 x 4   ss_cold  ss       1.08     -40       9.675      0.863    128             416                 pass
8/4 x 4   sf_cold  sf       1.08     -40       9.582      0.912    101             466                 pass
8/4 x 4   ff_hot   ff       1.08     125       10.063     0.481    346             -82                 pass
12/6 x 1  tt       tt       1.20     27        9.629      0.920    196             210                 pass
12/6 x 1  ss_hot   ss       1.08     125       9.649      0.893    44              113                 pass
12/6 x 1  ff_cold  ff       1.32     -40       9.491      0.912    362             248                 pass
12/6 x 1  ss_cold  ss       1.08     -40       9.540      1.052    4               416                 pass
12/6 x 1  sf_cold  sf       1.08     -40       9.320      1.097    -18             466                 pass
12/6 x 1  ff_hot   ff       1.08     125       9.462      0.754    160             -82                 pass
========  =======  =======  =======  ========  =========  =======  ==============  ==================  ============

Mismatch at tt, 1.20 V, 27 C, 200 samples, seed 1:

========  ===============  ===========  =========  ===========  =====  =======
size      gate area (um2)  gm/id (1/V)  sigma (%)  pelgrom (%)  ratio  p(fail)
========  ===============  ===========  =========  ===========  =====  =======
10/5 x 4  200              8.07         0.474      0.621        0.76   2.6e-04
12/6 x 4  288              8.06         0.395      0.517        0.76   2.5e-07
8/4 x 4   128              8.07         0.592      0.776        0.76   5.4e-02
12/6 x 1  72               4.90         0.445      0.629        0.71   3.1e-05
========  ===============  ===========  =========  ===========  =====  =======

The unit current in the operating-point tables is set by the ideal bias, so
it shows the mirror error alone. For 10/5 x 4 it stays within -3.4 % and
+0.5 % of 10 uA.
The low end comes from channel-length modulation at sf and ss cold. The
switch is in saturation there and sets the drain of M1 at its own VSG, so M1
runs at a VSD of 0.25 to 0.29 V while the diode runs at its VSG of about
0.9 V (read from the operating point of the same decks). The rest of the 8.5
to 11.5 uA window is left to the bias generator. The "pass" column checks
only the current. For 12/6 x 1 at sf cold, VSG exceeds VDD, so VBP would have
to sit 17 mV below ground, which no real bias sink can do.

The smallest M1 margin of the plan size is 102 mV, at sf, 1.08 V, -40 C. The
switch margin is negative at ff, 1.08 V, 125 C, so the switch is in triode
there. That is harmless because M1 keeps 346 mV of margin and sets the
current. The highest VSG of the plan size is 0.916 V at sf cold, which leaves
VBP at 0.164 V above ground for the bias sink. That figure constrains the bias
generator, not this cell.

The measured sigma is 0.71 to 0.76 of the Pelgrom expectation at tt, and 0.75
to 0.82 for 10/5 x 4 at the other corners, well inside the factor of 2 of the
sanity check. Two effects pull it below 1. The threshold draws of this seed
came out a few percent low (the four-segment mean delvto of the 200 cells of
10/5 x 4 has a sigma of 0.74 mV against 0.77 mV expected). A delvto shift
also moves the current of this model by only about 0.8 times gm / id times
the shift. Both figures come from a one-off run that read back delvto of every segment and is
not part of the bench. The three four-segment sizes are built in the same
order with the same seed, so they see the same normal draws scaled by their
own area. Their sigmas therefore stand in exact area ratio and share one
sampling error, which for 200 samples is about 5 % (one sigma) of the value.

Earlier estimates
-----------------

=============================  ==========  =============================
figure                         estimate    this bench
=============================  ==========  =============================
sigma, 40/5 (10/5 x 4), tt_mm  0.52 %      0.47 % (0.65 % at sf_mm, 1.08 V, -40 C)
sigma, single 12/6, tt_mm      0.44 %      0.45 %, fails headroom
sigma, 32/2                    1.26 %      not run
VSG of 40/5 at ss, -40 C       0.87 V      0.867 V (0.916 V at sf, -40 C)
=============================  ==========  =============================

Coverage
--------

Run: the operating point of one unit cell for the three CI corners (tt 1.20 V
27 C, ss 1.08 V 125 C, ff 1.32 V -40 C) and for ss and sf at 1.08 V -40 C and
ff at 1.08 V 125 C, each for the four sizes above, the tt_mm mismatch of
each size from 200 samples, and the mismatch of 10/5 x 4 at the five other
corners (ss_mm, sf_mm and ff_mm sections) from the same 200 samples.

Not run:

* the fs corner, and the other combinations of VDD and temperature inside
  1.08 to 1.32 V and -40 to 125 C
* mismatch of 12/6 x 4, 8/4 x 4 and 12/6 x 1 at any corner other than tt
* mismatch with more than one seed, so the shared sampling error of about
  5 % is not reduced
* transients, the off switch and the switching of the cell
* the real bias generator, whose own error adds to the unit current
* the array of eight units with its layout, its gradients and the drain
  voltage of each unit in the block, which the array mismatch bench covers
* the 32/2 size
