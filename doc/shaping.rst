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

The record is 16,384 samples long. The input is a slow sine well inside full
scale:

  x(n) = 4 + 3 sin(2 pi 13 n / 16384)

It has exactly 13 periods in the record and runs from 1 to 7 LSB, so the codes
stay between 1 and 7 after the first sample (code 0 at n = 0 comes from the
reset state) and no code is clipped.

The selection is a callable that takes a code and returns eight enables. Two
are run:

=========  ==================  =========================================
name       selection           description
=========  ==================  =========================================
rotated    ``Pointer().step``  reference model of ``rtl/dac9_pointer.v``
rotated    ``--rtl``           ``rtl/dac9_pointer.v`` on Icarus, through
                               cocotb
unrotated  ``unrotated``       cells 0 to code - 1
=========  ==================  =========================================

With ``--rtl`` the loop is closed through the RTL. For every sample the
testbench drives the code onto C after the falling edge of CLK, reads the
eight enables 4 ns later, before the rising edge at which the cells' latches
take them and the pointer takes the code, and feeds them to the modulator.
The selections of the run are then replayed through a fresh modulator, which
must arrive at the same codes. ``tests/test_shaping.py`` runs the loop through
the RTL, requires every rule to pass, and requires the RTL to select exactly
the cells of the model in each of the 16,384 samples.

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

Measurement
-----------

The DAC error is the output minus the code, y(n) - q(n). Four figures are
taken for each selection.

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
  of about 2e-12 LSB. The rule holds whatever the reset position of the
  pointer is.

Spectrum and slope
  The error spectrum is a Welch average of 15 Hann segments of 2,048 samples
  with half overlap, each with its mean removed, given as a one-sided density
  in LSB^2 per fs. The slope is the least-squares line of 10 log10(density)
  against log10(f) over the fitted band, in dB per decade. The fitted band is
  4/2048 to 64/2048 fs (0.00195 to 0.03125 fs, the 61 bins 4 to 64). It starts
  above the main lobe of the Hann window at DC and above the input frequency
  (13/16384 fs, bin 1.6). At its top, first-order shaping, ``|1 - z^-1|^2``, has
  a local slope of 19.94 dB per decade. The estimator refuses a band with an
  edge outside the spectrum (below 0 or above 0.5 fs), a band that reaches DC,
  a band of fewer than three bins and a band with a zero, negative or
  non-finite density. On white noise of 16,384 samples its slope scatters by
  0.7 dB (one sigma).

In-band error
  The in-band error is the density summed over the bins of the fitted band
  times the bin width of 1/2048 fs, in LSB^2.

Clipping
  A code is counted as clipped when floor(u + 1/2) lies outside 0 ... 8. The
  first 16 samples are not counted.

The run passes when all of these rules hold:

==============================================  ==========================
rule                                            limit
==============================================  ==========================
span of the rotated running sum                 ring span + 1e-9 LSB
rotated slope                                   17 to 23 dB per decade
unrotated slope                                 below 5 dB per decade
rotated in-band error                           below the unrotated one
clipped codes after sample 16, both runs        0
==============================================  ==========================

Results
-------

The figures and the plot were produced by:

.. code-block:: sh

   python3 -m siacell.loop --rtl

The command without ``--rtl`` (the pointer model) prints the same figures,
because the RTL selects the same cells in every sample. It prints every figure,
writes ``build/loop/figures.json`` and ``build/loop/spectra.png`` and exits
with 1 when a rule fails. Each run records its CPU time in ``figures.json``.

==============================  ============  ============
figure                          rotated       unrotated
==============================  ============  ============
mean removed (LSB)              0.000625      0.000625
running sum max (LSB)           0.002250      0.738125
running sum min (LSB)           -0.004075     -0.065700
running sum span (LSB)          0.006325      0.803825
ring span (LSB)                 0.006325      0.006325
slope (dB per decade)           20.79         -36.37
in-band error (LSB^2)           8.78e-10      1.75e-06
in-band error (dB LSB^2)        -90.57        -57.57
clipped codes after sample 16   0             0
==============================  ============  ============

All five rules pass. The rotated running sum reaches both ends of the prefix
sums from cell 0, so its span equals the ring span (to 1.8e-12 LSB). The
rotated error rises at 20.8 dB per decade in the band, and its in-band error
is 33.0 dB below that of the unrotated DAC.

The unrotated error falls with frequency instead of lying flat as in the
fourth-order modulator of the paper. The first-order loop moves mostly between
two adjacent codes, so the unrotated error is the prefix sum of the mismatch
interpolated at the input, which is a distortion of the slow sine, plus a
first-order shaped part.

The rotated error is set by the pointer sequence and is not random, so its
slope depends on the input. The command runs one input, so its slope rule is
judged on a single spectrum. The plan judges the slope on the spectrum
averaged over an ensemble of 16 or more inputs, which is not built yet and is
listed in ``signoff/pending``.

The figure shows both densities, the fitted band (grey) and the fitted lines
(dashed). The copy in this directory was made by:

.. code-block:: sh

   python3 -m siacell.loop --rtl && cp build/loop/spectra.png doc/shaping_spectra.png

.. image:: shaping_spectra.png
   :alt: DAC error density of the rotated and the unrotated dac9 against frequency

Fault
-----

The fault ``pointer_off_by_one`` of ``signoff/dac9.toml`` patches the RTL to
P(n+1) = mod8(P(n) + c + 1) and runs ``python3 -m siacell.loop --rtl``. The
pointer then skips a cell at every sample, the running sum leaves the ring
span, and the command fails the first rule. ``tests/test_loop.py`` runs the
same off-by-one pointer in Python and requires the running sum to leave the
ring span.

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
weights 1 + e_k and the rotated selection. The rotation is the pointer model
(``Pointer().step``) and not the RTL, because ``tests/test_shaping.py`` shows the
RTL selecting the same cells as the model in every one of the 16,384 samples,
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
slope of the averaged spectrum                 19.70 dB per decade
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
