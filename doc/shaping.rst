Mismatch shaping of dac9
========================

Loop
----

The shaping of the dac9 cell mismatch is checked in a first-order low-pass
delta-sigma loop, simulated in ``siacell/loop.py`` with NumPy. All signals are
in LSB, one LSB being one unit cell. The integrator state u starts at 0. At
every sample n the quantizer gives the code

  q(n) = floor(u(n) + 1/2), clipped to 0 ... 8

and a selection turns on q(n) of the eight cells. The DAC output y(n) is the sum
of the weights of the cells that are on, with weight_k = 1 + e_k, and the
integrator takes

  u(n + 1) = u(n) + x(n) - y(n)

The record is 16,384 samples long. Every input is run twice, once with each
selection:

=========  ==================  =========================================
name       selection           description
=========  ==================  =========================================
rotated    ``Pointer().step``  reference model of ``rtl/dac9_pointer.v``
rotated    ``--rtl``           ``rtl/dac9_pointer.v`` on Icarus, through
                               cocotb
unrotated  ``unrotated``       cells 0 to code - 1
=========  ==================  =========================================

The selection is a callable that takes a code and returns eight enables. A
fresh pointer, reset to 7, is made for every input.

With ``--rtl`` the loop is closed through the RTL. All inputs run in one
cocotb session on Icarus. Before each input the testbench holds RST_N low
with C at 0 and releases it at a falling edge of CLK, so the pointer starts
from 7 as in the model and the next rising edge takes the first code. For
every sample the testbench drives the code onto C after the falling edge of
CLK, reads the eight enables 4 ns later, before the rising edge at which the
cells' latches take them and the pointer takes the code, and feeds them to the
modulator. The selections of each input are then replayed through a fresh
modulator, which must arrive at the same codes.

The rotated selection follows the low-pass element rotation of section 2.2 of
"A Noise-Shaping Algorithm of Multi-bit DAC Nonlinearities in Complex Bandpass
Delta-Sigma AD Modulators". The cells mod8(P + 1) to mod8(P + c) are turned
on, and then P takes mod8(P + c). The pointer resets to 7, so the first code
turns on cells from 0, as in the 4, 3, 2, 2, 5 example of that section. The
loop is also available as the class ``Modulator``, whose ``code()`` and
``feed(enables)`` step one sample, so that a cocotb testbench can place the RTL
between the two. Every selection must return eight enables with exactly q(n)
of them on. Anything else stops the run with a message.

Mismatch
--------

The cell mismatch e_k is DAC1 of section 4 of the same paper. The values add
up to 0.005 LSB, not zero, so their mean of 0.000625 LSB is removed from every
cell before the run, and the command prints the mean it removed. The mean is a
gain error common to all cells, which no selection can shape. Kept in, it would
add 8 x 0.000625 = 0.005 LSB to the running sum of the error at every full
turn of the pointer, so the running sum would drift without bound. The vector
can be read from a file with ``--mismatch FILE`` (a JSON list of eight
numbers). A missing file, invalid JSON, a list of another length or an entry
that is not a finite number stops the command with a message and exit code 2.

====  ==============  ==============  ==========================
cell  e_k (LSB)       e_k - mean      prefix sum, cells 0 to k
====  ==============  ==============  ==========================
0     0.0023          0.001675        0.001675
1     -0.0015         -0.002125       -0.000450
2     -0.003          -0.003625       -0.004075
3     0.0028          0.002175        -0.001900
4     0.0025          0.001875        -0.000025
5     0.0029          0.002275        0.002250
6     -0.001          -0.001625       0.000625
7     0.0             -0.000625       0
====  ==============  ==============  ==========================

Inputs
------

Every input is a sine around mid-scale,

  x(n) = 4 + A sin(2 pi C n / 16384 + phi),   A = 4 x 10^(dBFS / 20) LSB

given by its level in dBFS, its number of periods C in the record (not
necessarily an integer) and its starting phase phi in radians. Full scale is a
sine of 4 LSB, from 0 to 8 LSB.

The proof runs an ensemble of 32 inputs drawn with a fixed seed. The level is
uniform over -20 to -3 dBFS, C over 4 to 128 and phi over 0 to 2 pi. The draw
takes ``numpy.random.default_rng(seed)`` and draws the 32 levels, then the 32
values of C, then the 32 phases. The ensemble is kept in
``tests/cases/shaping/ensemble.json``, which was written with seed 1 by

.. code-block:: sh

   python3 -m siacell.loop --draw tests/cases/shaping/ensemble.json --seed 1 --count 32

and records that command under the key ``generator``. The command reads the
ensemble from that file (``--ensemble FILE`` names another) and never draws
anew. ``--draw`` refuses fewer than 16 inputs. These conditions stop the
command with a message and exit code 2:

* a missing file or invalid JSON
* no list ``inputs``, or fewer than 16 inputs in an ensemble
* an input without ``dbfs``, ``cycles`` or ``phase``, with another key, or
  with a value that is not a finite number
* a level outside -20 to -3 dBFS, C outside 4 to 128 or a phase outside 0 to
  2 pi
* an input of an ensemble that repeats an earlier one
* a code clipped after sample 16 in either run, because the error then comes
  from the overloaded quantizer and not from the selection

Code 0 at n = 0 comes from the reset state and is not counted as clipped.

The first input of the loop, x(n) = 4 + 3 sin(2 pi 13 n / 16384) (-2.50 dBFS,
13 periods, phase 0), is no longer judged, here or on the extracted array
below.

Measurement
-----------

The DAC error is the output minus the code, y(n) - q(n). These figures are
taken for each input and selection.

Running sum
  s(n) is the sum of the error over the samples before n, with s(0) = 0.
  Section 2.2 of the paper derives the rotation from a DAC with an unbounded
  row of cells driven by the running sum of the codes, whose output C3(n)
  differs from the ideal C2(n) by the mismatch summed over the first C2(n)
  cells, and s(n) is that difference folded onto the ring of eight cells.
  With rotation the cells turned on from the first sample up to sample n are
  consecutive around the ring, starting at the cell after the reset
  pointer. Because the mismatch sums to zero, every full turn adds nothing,
  and s(n) is the prefix sum of the mismatch over the first mod8(S) cells from
  that start, S being the sum of the codes so far. The prefix sums from a
  start cell a are E(a + j) - E(a) for j = 0 ... 7, with E the prefix sums
  from cell 0 in the table above repeated every eight cells, so their span
  (max - min) is the same for every start cell. This ring span is
  0.002250 - (-0.004075) = 0.006325 LSB. The rule is that the span of s(n)
  over the record may not exceed the ring span. A margin of 1e-9 LSB is
  allowed, because the float sum of 16,384 outputs near 4 LSB leaves an error
  of about 2e-12 LSB. The rule holds whatever the input and whatever the reset
  position of the pointer, so it is judged on every input.

Spectrum and slope
  The error spectrum is a Welch average of 15 Hann segments of 2,048 samples
  with half overlap, each with its mean removed, given as a one-sided density
  in LSB^2 per fs. The slope is the least-squares line of 10 log10(density)
  against log10(f) over the fitted band, in dB per decade. The fitted band is
  4/2048 to 64/2048 fs (0.00195 to 0.03125 fs, the 61 bins 4 to 64). It starts
  above the main lobe of the Hann window at DC. The input itself (0.5 to 16
  bins of a segment) can lie in the band, but the error y(n) - q(n) does not
  contain it. At its top, first-order shaping, ``|1 - z^-1|^2``, has a local
  slope of 19.94 dB per decade. The estimator refuses a band with an edge
  outside the spectrum (below 0 or above 0.5 fs), a band that reaches DC, a
  band of fewer than three bins and a band with a zero, negative or
  non-finite density. On white noise of 16,384 samples its slope scatters by
  0.7 dB (one sigma).

In-band error
  The in-band error is the density summed over the bins of the fitted band
  times the bin width of 1/2048 fs, in LSB^2.

Averaged spectrum
  The averaged spectrum of a selection is the mean of the Welch densities of
  all inputs of the ensemble, bin by bin. The averaged slope and the ensemble
  in-band error are taken from it in the same way. The ensemble in-band error
  is therefore the mean of the single in-band errors.

The rotated error of a single input is not noise. It is set by the pointer
sequence, which the input fixes, and its spectrum is a set of tones. A
straight line over bins 4 to 64 can miss them by several dB per decade, so
the slope is judged on the averaged spectrum only. The share of single inputs
whose own rotated slope lies inside 17 to 23 dB per decade is reported and
gates nothing. The same holds for the comparison of the single in-band
errors. At a small and slow input the loop toggles between two adjacent
codes, so the unrotated error is itself shaped and can lie below the rotated
one.

Rules
-----

The command passes when all of these rules hold:

==================================================  ==========================
rule                                                limit
==================================================  ==========================
span of the rotated running sum, every input        ring span + 1e-9 LSB
slope of the averaged rotated spectrum              17 to 23 dB per decade
slope of the averaged unrotated spectrum            below 5 dB per decade
ensemble in-band error, rotated                     below the unrotated one
==================================================  ==========================

It prints, for every input, the level, A, C, phi, the span of the rotated
running sum and whether it held, the single rotated and unrotated slopes, both
in-band errors and their ratio in dB. It then prints the widest rotated
running-sum span, the averaged slopes, the ensemble in-band errors and their
ratio, the share of single inputs inside the slope window, the count of single
inputs whose rotated in-band error is below the unrotated one, the CPU time of
each selection, and PASS or FAIL for each rule. It writes every figure to
``build/loop/figures.json`` and the plot to ``build/loop/spectra.png``, and
exits with 0 when every rule holds, 1 when a rule fails and 2 on an input
error.

Results
-------

The figures and the plot were produced by:

.. code-block:: sh

   python3 -m siacell.loop --rtl

The same command without ``--rtl`` (the pointer model) writes the same
``figures.json`` apart from the CPU times and the name of the selection,
because the RTL selects the same cells as the model in every sample of every
input.

===================================================  ============  ============
figure                                               rotated       unrotated
===================================================  ============  ============
slope of the averaged spectrum (dB per decade)       20.44         -25.94
ensemble in-band error (LSB^2)                       1.569e-09     1.608e-06
rotated against unrotated in-band error (dB)         -30.11
widest running-sum span (LSB)                        0.006325
single slopes (dB per decade)                        12.52 to      -37.48 to
                                                     25.36         4.55
single inputs inside 17 to 23 dB per decade          25 of 32
single inputs with the rotated in-band error lower   30 of 32
===================================================  ============  ============

All four rules pass. In every one of the 32 inputs the rotated running sum
reaches both ends of the ring's prefix sums, so its span equals the ring span
of 0.006325 LSB (to 2.6e-12 LSB). The averaged rotated error rises at 20.44 dB
per decade in the band, and its in-band error is 30.11 dB below that of the
unrotated DAC.

Seven single inputs have a rotated slope outside the window:

=====  ======  =======  =====  ====================
input  dBFS    C        phi    rotated slope
=====  ======  =======  =====  ====================
13     -14.39  108.145  4.231  16.51
17     -17.72  22.342   4.149  12.52
18     -13.15  105.634  1.543  23.42
23     -11.75  27.724   5.187  16.29
25     -3.65   110.048  2.357  24.53
27     -10.80  112.691  4.344  25.36
29     -17.27  37.982   2.490  14.37
=====  ======  =======  =====  ====================

In two single inputs the rotated in-band error lies above the unrotated one:
input 5 (-14.70 dBFS, C = 8.910) by 7.79 dB, where the unrotated error rises
at 2.87 dB per decade, and input 8 (-13.04 dBFS, C = 11.731) by 0.26 dB. Both
are small, slow inputs at which the loop toggles between two codes.

The averaged figures do not hang on seed 1. Ensembles of 32 inputs from other
seeds, each written with ``python3 -m siacell.loop --draw FILE --seed N
--count 32`` and run with ``python3 -m siacell.loop --ensemble FILE`` (pointer
model), give:

====  ===============  =================  ==============  ===============
seed  averaged slope,  averaged slope,    rotated         single inputs
      rotated          unrotated          against         inside 17 to 23
                                          unrotated (dB)
====  ===============  =================  ==============  ===============
2     20.84            -31.50             -30.24          23 of 32
3     21.45            -31.71             -30.15          27 of 32
4     20.78            -26.84             -31.87          23 of 32
5     20.23            -32.49             -30.51          23 of 32
====  ===============  =================  ==============  ===============

Every rule passes for each of them.

The figure shows the averaged densities of both selections, the fitted band
(grey), the fitted lines (dashed) and, in light grey, the 32 single rotated
densities. The copy in this directory was made by:

.. code-block:: sh

   python3 -m siacell.loop --rtl && cp build/loop/spectra.png doc/shaping_spectra.png

.. image:: shaping_spectra.png
   :alt: averaged DAC error density of the rotated and the unrotated dac9 against frequency, with the single rotated densities

The unrotated error falls with frequency instead of lying flat as in the
fourth-order modulator of the paper. The first-order loop moves mostly between
two adjacent codes, so the unrotated error is the prefix sum of the mismatch
interpolated at the input, which is a distortion of the slow sine, plus a
first-order shaped part.

Inputs outside the ensemble
---------------------------

Six inputs outside the ensemble, all at phase 0, are kept in
``tests/cases/shaping/unseen.json``, each with the single rotated slope that
was recorded when it was found with the DAC1 mismatch. ``--cases FILE`` runs
the inputs of a case file one by one and judges only the rule of a single
input, the running-sum span (and stops on a clipped code as above). The
figures were produced by:

.. code-block:: sh

   python3 -m siacell.loop --cases tests/cases/shaping/unseen.json

====  ======  ======  =========  ========  =========  ===========  ===========  ===========
case  dBFS    C       rotated    recorded  unrotated  in-band      in-band      rotated
                      slope      slope     slope      rotated      unrotated    against
                                                      (LSB^2)      (LSB^2)      unrotated
                                                                                (dB)
====  ======  ======  =========  ========  =========  ===========  ===========  ===========
1     -9.24   13.121  25.34      25.34     -27.80     2.164e-09    1.630e-07    -18.77
2     -18.24  6.013   26.84      26.84     12.93      2.460e-09    3.344e-10    8.67
3     -7.47   4.309   24.09      24.09     -16.09     1.107e-09    1.041e-08    -9.73
4     -9.68   43.130  24.35      24.35     -31.74     1.073e-09    2.543e-06    -33.75
5     -9.59   21.313  16.93      16.93     -32.75     1.039e-09    2.855e-07    -24.39
6     -15.71  79.958  26.29      26.29     -1.89      8.491e-10    8.777e-07    -30.14
====  ======  ======  =========  ========  =========  ===========  ===========  ===========

Slopes are in dB per decade. Every case holds the running-sum span (0.006325
LSB, the ring span) and clips no code, and every rotated slope equals the
recorded one to 0.01 dB, which checks the definition of the input. None of the
six single rotated slopes lies inside 17 to 23 dB per decade. In case 2 the
rotated in-band error is 8.67 dB above the unrotated one, because at -18.24
dBFS and 6 periods the loop toggles between two codes and the unrotated error
rises at 12.93 dB per decade, which would also break the limit on the
unrotated slope if it were judged per input. The in-band comparison and the
unrotated slope are rules of the ensemble, so the case passes and these
figures are only reported.

Choice of the first input
-------------------------

Before the ensemble was built the loop ran one input, x(n) = 4 + 3 sin(2 pi
13 n / 16384), and judged the slope on its spectrum. That input was chosen
after a sweep of 32 inputs with 7 to 31 periods and amplitudes of 2 to 3.5
LSB, in which the rotated slopes ran from 16.9 to 23.5 dB per decade and three
inputs lay outside 17 to 23. The grid of that sweep was not recorded. The grid
of the amplitudes 2, 2.5, 3 and 3.5 LSB and the periods 7, 11, 13, 17, 19, 23,
29 and 31, at phase 0, reproduces that range and that count exactly. It is a
reconstruction that reproduces the record, not the recorded grid itself, and
is run by:

.. code-block:: sh

   python3 -m siacell.loop --sweep

Its rotated slopes run from 16.87 to 23.54 dB per decade. Every input holds
the running-sum span, and 29 of the 32 lie inside the window. The three
outside are:

===============  =======  =========================
amplitude (LSB)  periods  rotated slope (dB/decade)
===============  =======  =========================
2                13       16.92
2                31       16.87
3                7        23.54
===============  =======  =========================

The first input (3 LSB, 13 periods) gives 20.79 dB per decade in the same run.

Tests
-----

``tests/test_loop.py`` and ``tests/test_shaping.py`` check that:

* the slope of white noise is 0 and that of differenced white noise 20 dB per
  decade (within 1 dB), and the in-band power of white noise and of a tone
  match their hand values
* the mean of two known densities is their bin-by-bin mean, and the mean of
  two power laws of 20 dB per decade keeps that slope
* the share counts 17.01 and 22.99 dB per decade inside and 16.99 and 23.01
  outside, and the rules fail at 16.99 and 23.01, at an unrotated slope of
  5.0, and when the in-band errors are swapped
* a break of the running-sum span is found when the failing input is the
  first or the last, and the widest span and the lowest and highest slope are
  found in either order
* a missing or garbled case file, 15 inputs, a repeated input, and a level, C
  or phase just past its limit stop the command, while the limits themselves
  and 16 inputs are taken
* ``ensemble.json`` is exactly what its generator draws from its seed
* an input that clips is refused
* the ensemble passes with the pointer model at the figures above, and the
  off-by-one pointer P(n+1) = mod8(P(n) + c + 1) breaks the running-sum span
  in every input
* the six cases reproduce their recorded slopes to 0.01 dB and hold the span,
  and the reconstructed sweep gives the three inputs outside the window above
* the ensemble passes through the RTL, clips no code, and the RTL selects
  exactly the cells of the model in every sample of every input
* on the first two inputs the RTL with the off-by-one patch selects exactly the
  cells of the off-by-one pointer started at 7, so no clock edge reaches the
  pointer between the release of the reset and the first code
* a missing or garbled result of the RTL run, or a replay that leaves the
  codes of the run, stops the command

Fault
-----

The fault ``pointer_off_by_one`` of ``signoff/dac9.toml`` patches the RTL to
P(n+1) = mod8(P(n) + c + 1) and runs ``python3 -m siacell.loop --rtl``. The
pointer then skips a cell at every sample. Run on a copy of the project with
the patch applied, the command printed running-sum spans of 0.105 to 0.826
LSB, all 32 inputs past the ring span, and an averaged rotated slope of 0.61
dB per decade, so it failed the rule of the running-sum span and that of the
averaged slope and exited with 1.

Extracted array
---------------

The loop is also closed around the unit currents of the extracted
``dac9_array``. The bench ``mismatch`` of ``signoff/dac9.toml`` runs the layout
netlist of the array for 30 fixed-seed Monte Carlo samples at tt and prints the
eight unit currents of each sample. The rows ``unit_ua_0`` to ``unit_ua_7`` of
that configuration are stretch rows on these figures, so signoff lists every
sample's currents in ``spec/values.csv`` beside the rms of the row
``unit_mismatch``. The command reads what signoff leaves for datasheets in
``build/signoff/dac9`` (``--signoff`` names another folder), and nothing from
the folders of the single runs:

=====================  ==========================================================
file                   taken from it
=====================  ==========================================================
``report.json``        status of the item ``unit_mismatch`` of the check
                       ``spec``, and the figure ``spec.unit_mismatch``
``spec/values.csv``    the rows ``unit_mismatch`` (%) and ``unit_ua_0`` to
                       ``unit_ua_7`` (uA), each at ``tt sample 1`` to
                       ``tt sample 30`` on the ``layout`` netlist
=====================  ==========================================================

The largest rms in ``values.csv`` must equal the report's figure to 1e-5
relative, so that both come from the same run. A missing or unreadable file, a
report without the item ``unit_mismatch`` or with that item neither passed nor
failed, and a ``values.csv`` in which any of the nine rows does not hold exactly
samples 1 to 30 at tt on the layout netlist, in its unit, with positive numbers,
stop the command with a message and exit code 2.

For each sample the mismatch is e_k = I_k / mean - 1, the mean being taken over
the eight currents. One LSB is the mean unit current, so e_k is already in LSB
and the vector sums to zero. The loop of the sections above then runs with the
weights 1 + e_k and the rotated selection, sample k on input k of the
ensemble, so that the average is taken over inputs and mismatch vectors
together. The rotation is the pointer model
(``Pointer().step``) and not the RTL, because ``tests/test_shaping.py`` shows the
RTL selecting the same cells as the model in every sample of the 32 inputs,
and 30 runs through the RTL would take much longer in CI. The command prints the
same reason. The error spectra of the 30 rotated runs are averaged (the mean of
the 30 Welch densities) and the slope of that mean is fitted over the band of
the loop.

The run passes when all of these rules hold:

=============================================  ==================================
rule                                           limit
=============================================  ==================================
rms of e_k, against ``values.csv``             within 1e-5 relative, every sample
spread of e_k (max - min)                      at least 0.01 %, every sample
span of the rotated running sum                ring span of the sample's vector
                                               + 1e-9 LSB, every sample
clipped codes after sample 16                  none, every sample
slope of the averaged spectrum                 17 to 23 dB per decade
status of the signoff item ``unit_mismatch``   pass
=============================================  ==================================

``values.csv`` gives the rms to six significant digits, which rounds it by at
most 5e-6 relative, and the currents to eleven. The spread rule catches a run
in which the Monte Carlo mismatch never reached the currents. With a spread
that small the ring span is close to zero and the running-sum rule would pass
without showing anything. The slope is judged only on the average, because a
single rotated error sequence is deterministic and its slope scatters.

The command prints, for each sample, the rms, the spread, the running-sum span,
the ring span and PASS or FAIL, then the failed rules with their figures, the
worst and median rms, the averaged slope, the largest running-sum span against
its ring span, and a last line ``siacell.extracted: PASS`` or ``FAIL``. It
writes every figure and the currents to ``build/extracted/figures.json`` and
exits with 0 when every rule holds and 1 when one fails. The function
``evaluate`` takes a list of 30 vectors (LSB) directly and applies the same
rules, except the status of the signoff item, and compares the rms only when
it is given the 30 listed values as well.

The figures of the run on the current layout were produced by:

.. code-block:: sh

   make && signoff run signoff/dac9.toml
   python3 -m siacell.extracted

=============================================  ==========================
figure                                         value
=============================================  ==========================
worst rms                                      0.642429 % (sample 20)
median rms                                     0.452840 %
spread                                         0.668 to 2.211 %
slope of the averaged spectrum                 21.12 dB per decade
largest running-sum span (sample 20)           0.018700 LSB
ring span of sample 20                         0.018700 LSB
=============================================  ==========================

Every rule passes. In each sample the running-sum span equals the ring span to
the printed digits, so the running sum reaches both ends of the ring's prefix
sums.

``tests/cases/extracted/mismatch.json`` holds the 30 vectors of this run,
written by ``python3 -m siacell.extracted --vectors
tests/cases/extracted/mismatch.json``. ``tests/test_extracted.py`` builds a
signoff folder from them (currents of 10 uA x (1 + e_k) in ``values.csv``, so
it needs no signoff run) and checks that:

* the 30 vectors pass, and a zero vector and a vector with a spread of
  0.00999 % fail on the spread while one of 0.01001 % passes
* a listed rms 1.1e-5 off the currents fails in either direction and one
  0.9e-5 off passes, and a report whose figure is 1.1e-5 off ``values.csv``
  stops the command
* a missing or garbled report, a row on the schematic netlist, a missing
  sample, a missing, doubled or garbled current and a current in the wrong
  unit stop the command
* the slope rule fails on the unrotated selection and at 16.99 and 23.01 dB
  per decade, and passes at 17.01 and 22.99
* the widest running sum and the worst rms are found whichever of two unequal
  samples comes first
* the off-by-one pointer P(n+1) = mod8(P(n) + c + 1) takes the running sum past
  ten times the ring span in every one of the 30 samples
* sample k runs input k of the ensemble, 29 inputs for 30 samples stop the
  command, and an input that clips fails its own sample

Up to commit 02c97e6 every sample ran the first input, and the same command
gave an averaged slope of 19.70 dB per decade on the same 30 vectors.
