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

The 10/5 segment is kept. With the ideal 2.5 uA bias its unit current stays
within 9.66 and 10.05 uA, and M1 keeps at least 102 mV above its vdsat at every
corner of the study. Its relative current sigma is 0.470 % at tt, which puts
the chance that any of the 30 Monte Carlo arrays of the unit_mismatch row
exceeds the specification's 1.0 % rms at 1.9e-4. The sigma rises to 0.647 % at
sf, 1.08 V, -40 C, the worst corner, where a 30-sample check would fail with a
chance of 0.21.

The smaller 8/4 segment raises the chance at tt to 4.5e-2. The larger 12/6
segment lowers the sigma to 0.392 % but costs 44 % more gate area, which buys
nothing that the check at tt needs. A single 12/6 device has 0.414 % at tt with
a third of the area, because its higher overdrive offsets the smaller area,
but it is rejected: its VSG reaches 1.097 V at sf, 1.08 V, -40 C, more than
the supply, M1 then sits 18 mV inside triode, and its sigma there is 1.072 %.

Testbench
---------

The study runs through ``signoff sim`` on ``signoff/unit_sizing.toml``. Its
rows take the three CI corners of the specification and five of the
crossings that ``signoff/crossings.toml`` defines for every study, each with
the resistor and capacitor corner that goes with its process:

=======  =======  =======  ========  ================
corner   process  vdd (V)  temp (C)  res and cap
=======  =======  =======  ========  ================
tt       tt       1.20     27        nominal
ss_hot   ss       1.08     125       high
ff_cold  ff       1.32     -40       low
ss_cold  ss       1.08     -40       high
sf_cold  sf       1.08     -40       high
ff_hot   ff       1.08     125       low
fs_cold  fs       1.08     -40       high
fs_hot   fs       1.08     125       high
=======  =======  =======  ========  ================

The deck has no resistor or capacitor, so the resistor and capacitor corners
do not change its figures.

The cell ``unit_cell`` is M1 with its on switch (ports VDD, VBP, OUT and VSS).
Its segments are separate instances, because the kit draws the threshold
mismatch once per instance and divides it by sqrt(mult), so a ``m=`` would
give all segments one shared draw. The bench ``unit_char`` places 200 of these
cells on one bias diode of a quarter unit (width W times segments / 4) fed by
an ideal 2.5 uA sink, and holds every output at 0.2 V through a voltage source
that also senses the cell's current. All cells see the same VBP, as the eight
units of the array do, so the draw of the diode moves every cell alike and
drops out of I / mean. The off switch, the bias generator and the layout are
not in the bench.

One deck and one cell schematic per size are rendered into
``build/unit_sizing/`` by ``python3 -m benches.unit_char deck SIZE`` and
``python3 -m benches.unit_char cell SIZE`` from ``benches/unit_char.sp.j2`` and
``benches/unit_char_cell.sp.j2``, and the size is chosen with ``-D size=SIZE``.
The deck prints the operating point of cell 0 and the current and mean
threshold shift of every cell. The post script (``python3 -m
benches.unit_char``) turns the cells into the figures of a mismatch run.

====================  ============================================================
figure                definition
====================  ============================================================
unit_ua               current of cell 0 through its switch into the output (uA)
vsg                   VDD - VBP, the source-gate voltage of M1 (V)
m1_margin_mv          VSD of M1 minus vdsat of its segment 0 (mV)
sw_margin_mv          VSD of the switch minus its vdsat (mV)
m1_gm_id              gm / id of segment 0 of M1 (1/V)
sigma_pct             sample standard deviation (n - 1) of the 200 cell currents
                      over their mean (%)
delvto_sigma_mv       sample standard deviation of the cells' mean ``delvto`` over
                      their segments (mV)
current_per_delvto    least-squares slope of I / mean - 1 against that mean
                      ``delvto`` (1/V)
====================  ============================================================

Every figure is a stretch row of the configuration, so that it reaches
``spec/values.csv`` and gates nothing. vdsat is the BSIM4 operating-point value.
A negative margin means the device is in triode.

A nominal run has no mismatch. The rows of the mismatch figures have two
samples, the least that signoff takes, at every corner. signoff sets
``MC_MM_SWITCH=1`` and the seed of the sample (1 and 2), so each of the 200
cells of a run draws its own mismatch, and the two samples give 400 cells at
each corner. The mismatch term of the kit's ``delvto`` does not depend on the
corner, and every corner sees the same draws for the same seed, which the
equal ``delvto`` sigma of the plan size at all eight corners below shows. The
corner sigmas therefore differ through the operating point alone.

The sigma of a corner is pooled over the two samples (the root of the mean of
their squares). The Pelgrom expectation is

  sigma_I / I = (gm / id) * A_VT / sqrt(W L n)

with n segments, gm / id from the nominal run of the same size and corner and
A_VT = 10.89 mV um, read from ``sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt`` in the
kit's ``continuous/models_global.spice``. A_VT is the sigma of one device, not
of a pair. The chance p(fail) of failing the array check treats each array of 8
units as a Gaussian draw, so 8 rms^2 / sigma^2 follows a chi-square
distribution with 7 degrees of freedom, and p(fail) is the chance that at least
one of 30 arrays exceeds 1.0 % rms, the figures of the specification's
unit_mismatch row.

Results
-------

Every table in this section is printed by one command, which runs the
``signoff sim`` calls and then ``python3 -m benches.unit_char_summary
build/unit_sizing``:

.. code-block:: sh

   make characterise

The plan size, 10/5 x 4, at every corner:

=======  =======  =======  ========  =========  =======  ==============  ==================  ===========  =========  ===========  ===============  =======
corner   process  vdd (V)  temp (C)  unit (uA)  vsg (V)  m1 margin (mV)  switch margin (mV)  gm/id (1/V)  sigma (%)  pelgrom (%)  sigma / pelgrom  p(fail)
=======  =======  =======  ========  =========  =======  ==============  ==================  ===========  =========  ===========  ===============  =======
tt       tt       1.20     27        9.959      0.699    347             211                 8.07         0.470      0.621        0.76             1.9e-04
ss_hot   ss       1.08     125       9.939      0.634    226             114                 7.05         0.417      0.543        0.77             2.5e-06
ff_cold  ff       1.32     -40       9.987      0.720    490             249                 9.06         0.517      0.697        0.74             3.0e-03
ss_cold  ss       1.08     -40       9.740      0.867    129             416                 10.01        0.602      0.771        0.78             7.1e-02
sf_cold  sf       1.08     -40       9.664      0.916    102             466                 10.27        0.647      0.791        0.82             2.1e-01
ff_hot   ff       1.08     125       10.046     0.487    346             -82                 6.54         0.375      0.504        0.74             1.8e-08
fs_cold  fs       1.08     -40       9.944      0.670    297             163                 8.65         0.487      0.666        0.73             5.6e-04
fs_hot   fs       1.08     125       10.088     0.438    355             -138                6.31         0.358      0.486        0.74             1.5e-09
=======  =======  =======  ========  =========  =======  ==============  ==================  ===========  =========  ===========  ===============  =======

The sigma follows gm / id. It is lowest hot, where the overdrive is largest,
and highest cold at 1.08 V. The ratio to the Pelgrom expectation stays between
0.73 and 0.82. The specification checks mismatch at tt only. The switch is in
triode at 1.08 V and 125 C (ff and fs), which is harmless because M1 keeps 346
and 355 mV of margin there and sets the current. The highest VSG, 0.916 V at sf, 1.08 V,
-40 C, leaves VBP 0.164 V above ground for the bias sink, which constrains the
bias generator rather than this cell.

The operating point of every size, where the window margin is the distance of
the unit current from the nearer end of the specification's 8.5 to 11.5 uA:

========  =======  =========  ==================  =======  ==============  ==================
size      corner   unit (uA)  window margin (uA)  vsg (V)  m1 margin (mV)  switch margin (mV)
========  =======  =========  ==================  =======  ==============  ==================
10/5 x 4  tt       9.959      1.46                0.699    347             211
10/5 x 4  ss_hot   9.939      1.44                0.634    226             114
10/5 x 4  ff_cold  9.987      1.49                0.720    490             249
10/5 x 4  ss_cold  9.740      1.24                0.867    129             416
10/5 x 4  sf_cold  9.664      1.16                0.916    102             466
10/5 x 4  ff_hot   10.046     1.45                0.487    346             -82
10/5 x 4  fs_cold  9.944      1.44                0.670    297             163
10/5 x 4  fs_hot   10.088     1.41                0.438    355             -138
12/6 x 4  tt       9.966      1.47                0.702    347             211
12/6 x 4  ss_hot   9.949      1.45                0.637    226             114
12/6 x 4  ff_cold  9.989      1.49                0.723    491             249
12/6 x 4  ss_cold  9.783      1.28                0.869    130             416
12/6 x 4  sf_cold  9.719      1.22                0.918    102             466
12/6 x 4  ff_hot   10.036     1.46                0.492    346             -82
12/6 x 4  fs_cold  9.953      1.45                0.673    299             163
12/6 x 4  fs_hot   10.070     1.43                0.442    355             -138
8/4 x 4   tt       9.950      1.45                0.695    346             211
8/4 x 4   ss_hot   9.924      1.42                0.630    226             114
8/4 x 4   ff_cold  9.985      1.49                0.715    488             249
8/4 x 4   ss_cold  9.675      1.17                0.863    128             416
8/4 x 4   sf_cold  9.582      1.08                0.912    101             466
8/4 x 4   ff_hot   10.063     1.44                0.481    346             -82
8/4 x 4   fs_cold  9.930      1.43                0.665    295             163
8/4 x 4   fs_hot   10.118     1.38                0.432    355             -138
12/6 x 1  tt       9.629      1.13                0.920    196             210
12/6 x 1  ss_hot   9.649      1.15                0.893    44              113
12/6 x 1  ff_cold  9.491      0.99                0.912    362             248
12/6 x 1  ss_cold  9.540      1.04                1.052    4               416
12/6 x 1  sf_cold  9.320      0.82                1.097    -18             466
12/6 x 1  ff_hot   9.462      0.96                0.754    160             -82
12/6 x 1  fs_cold  9.441      0.94                0.870    163             162
12/6 x 1  fs_hot   9.529      1.03                0.714    161             -139
========  =======  =========  ==================  =======  ==============  ==================

The unit current is set by the ideal bias, so it shows the mirror error alone,
-3.4 % to +0.9 % of 10 uA for 10/5 x 4. The low end comes from
channel-length modulation at ss and sf cold, where the switch is in
saturation and sets the drain of M1 at its own VSG, so M1 runs at a lower VSD
than the diode, whose VSD is its VSG.

The mismatch of every size, at tt and at the corner where its sigma is
highest:

========  ===============  ===========  ===================  =========  ===========  ===============  =======  =================  =============  ====================
size      gate area (um2)  gm/id (1/V)  sigma by sample (%)  sigma (%)  pelgrom (%)  sigma / pelgrom  p(fail)  highest sigma (%)  p(fail) there  least m1 margin (mV)
========  ===============  ===========  ===================  =========  ===========  ===============  =======  =================  =============  ====================
10/5 x 4  200              8.07         0.474 0.465          0.470      0.621        0.76             1.9e-04  0.647 (sf_cold)    2.1e-01        102 (sf_cold)
12/6 x 4  288              8.06         0.395 0.388          0.392      0.517        0.76             1.6e-07  0.545 (sf_cold)    1.0e-02        102 (sf_cold)
8/4 x 4   128              8.07         0.592 0.581          0.587      0.776        0.76             4.5e-02  0.797 (sf_cold)    9.2e-01        101 (sf_cold)
12/6 x 1  72               4.90         0.445 0.381          0.414      0.629        0.66             2.0e-06  1.072 (sf_cold)    1.0e+00        -18 (sf_cold)
========  ===============  ===========  ===================  =========  ===========  ===============  =======  =================  =============  ====================

The three four-segment sizes are built in the same order with the same seeds,
so they see the same normal draws scaled by their own area, and their sigmas
stand in area ratio. The single 12/6 device has one draw per cell, and its two
samples differ by more (0.445 and 0.381 %), so its pooled sigma carries a
larger sampling error than the others.

Two effects pull the sigma below the Pelgrom expectation, as the threshold
draws of the plan size show:

=======  =================  =============  ===================  ========================  ===========  =============
corner   delvto sigma (mV)  expected (mV)  measured / expected  current per delvto (1/V)  gm/id (1/V)  slope / gm/id
=======  =================  =============  ===================  ========================  ===========  =============
tt       0.731              0.770          0.950                6.41                      8.07         0.79
ss_hot   0.731              0.770          0.950                5.66                      7.05         0.80
ff_cold  0.731              0.770          0.950                7.07                      9.06         0.78
ss_cold  0.731              0.770          0.950                7.96                      10.01        0.80
sf_cold  0.731              0.770          0.950                8.22                      10.27        0.80
ff_hot   0.731              0.770          0.950                5.12                      6.54         0.78
fs_cold  0.731              0.770          0.950                6.64                      8.65         0.77
fs_hot   0.731              0.770          0.950                4.89                      6.31         0.77
=======  =================  =============  ===================  ========================  ===========  =============

The draws of these 400 cells came out 5 % low, and a threshold shift moves the
current of this model by only 0.77 to 0.80 times gm / id times the shift.
Their product, about 0.75, is close to the ratio of sigma to Pelgrom at tt
(0.76).

Model bins and the wide_unit_cell fault
---------------------------------------

The fault ``wide_unit_cell`` draws unit 3 of dac9_array with 6/5 um fingers
in place of 5/5 um. Currents of 1.2 against seven of 1.0 give 6.45 % rms, but
``signoff run signoff/dac9.toml --only faults`` gives 5.30 to 6.16 % in the 30
samples. Magic extracts the array finger by finger, so the unit sources are
5/5 um devices and those of unit 3 are 6/5 um devices. For L from 4 to 8 um,
the kit's pfet_01v8_lvt has bins with W edges at 0.55, 1, 3, 5 and 7 um
(``continuous/models_fet.spice``), and both widths fall in the bin
``plowvt_model.9`` (W 5 to 7 um), in which the drain current per um of width
falls with width. The 10/5 and 12/5 segments of the schematic fall in
``plowvt_model.2`` (W 7 to 1010 um), where it is nearly flat.

The bench ``unit_bins`` (``benches/unit_bins.sp`` with its post script
``python3 -m benches.unit_bins``) biases single devices at the VBP of the
block's diode of two 5/5 fingers fed by 2.5 uA, and holds every drain at the
drain voltage of a plan unit behind its on switch (0.645 V at tt). Its run log
lists the bin of each width (``showmod``). The tables are printed by ``make
characterise`` from

.. code-block:: sh

   signoff sim signoff/unit_sizing.toml unit_bins --out build/unit_sizing/bins -j 3

======  ======================
W (um)  current per um (uA/um)
======  ======================
4.9     0.24955
5       0.24907
5.1     0.24845
6       0.24371
6.9     0.24011
7.1     0.23980
10      0.24064
12      0.24098
======  ======================

=================  =============  =================================
devices            current ratio  rms of one such unit in eight (%)
=================  =============  =================================
6/5 against 5/5    1.1742         5.638
12/5 against 10/5  1.2017         6.507
=================  =============  =================================

The current per um is continuous at the bin edges, but from 5 to 6 um it falls
by 2.2 %, so a 6/5 finger carries 1.1742 times a 5/5 finger, and one such unit
in eight gives 5.64 % rms. The extracted array of the patched copy without
mismatch gives 5.61 % (unit 3 at 11.689 uA, the others at 9.961 uA), run in a
copy of the project with

.. code-block:: sh

   patch -p1 < tests/faults/wide_unit_cell.patch && make
   signoff sim signoff/dac9.toml mismatch --samples 0 --corner tt

The bench holds both fingers at one drain voltage, while unit 3 of the array
sits behind its own switch at 11.7 uA. The random mismatch of the 30 samples
spreads the fault's figure about 5.61 %.

Earlier estimates
-----------------

=============================  ==========  =========================================
figure                         estimate    this study
=============================  ==========  =========================================
sigma, 40/5 (10/5 x 4), tt     0.52 %      0.470 % (0.647 % at sf, 1.08 V, -40 C)
sigma, single 12/6, tt         0.44 %      0.414 %, fails headroom
sigma, 32/2                    1.26 %      not run
VSG of 40/5 at ss, -40 C       0.87 V      0.867 V (0.916 V at sf, -40 C)
=============================  ==========  =========================================
