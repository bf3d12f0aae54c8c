Crossings of the ranges
=======================

The sign-off corners move supply, temperature and passives together with
the process (tt, ss_hot, ss_cold and ff_cold). The shortest bench of each
block is also run at four corners where the ranges cross in ways those
corners never visit. The crossings are run by hand, outside CI, and sign off
nothing. Slow and cold with wcs passives is
the sign-off corner ss_cold and is not repeated here.

1. Corners
----------

The four crossings are defined in ``benches/crossings.toml`` as follows.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 10 12 48

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
     - Reason
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - Lowest thresholds at the least headroom. Bias currents that follow
       vdd - vgs are at their largest against the supply.
   * - ff_hot_high
     - ff
     - 1.32 V
     - 85 C
     - bcs
     - Leakage of the held charge, and device stress at the highest supply.
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - Slow, cold transistors against low-valued resistors and capacitors.
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - Fast, hot transistors against high-valued resistors and capacitors.

2. Running the crossings
------------------------

``make crossings`` runs the comparator, comparator_noise, settle, weights,
sampler and held benches at each crossing, one after another on one core, as

.. code-block:: sh

   signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 -j 1 \
       --out build/crossings/CORNER/BENCH

``benches/crossings.toml`` includes ``signoff/espsar.toml`` and adds the
corners and one row. Every bench runs the extracted capacitor array, as
in the sign-off, and the other blocks from their schematics. Mismatch rows
are left out by ``--samples 0``, so ``bridge_weight_error_nominal`` judges
``weights.bridge_error_lsb`` without mismatch, at the 1 LSB limit of
``bridge_weight_error``. Each run leaves its log in
``build/crossings/CORNER/BENCH.log`` and its decks beside it.

A missed row is listed at the end and does not fail the target. The target
exits non-zero only when a row listed in ``benches/crossings.mk`` has no
figure, which happens when a simulation or its post script stops.

3. Results
----------

Every figure in this section comes from one ``make crossings`` run on
2026-12-24, from 17:35 to 18:03 UTC (28 minutes on one core), on the tree
of commit 98b3814, after the tracking group moved onto the boosted gates.
Seven rows were missed, listed in section 4, and the target ended with
status 0, since every row had a figure. Rows marked stretch are printed
and gate nothing.

3.1 Comparator
~~~~~~~~~~~~~~

The comparator and comparator_noise benches give the figures below. Both
noise rows carry their own temperature of 85 C, which replaces the
corner's, so at ss_bcs the noise bench runs ss MOS and bcs passives at
85 C.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Row
     - Limit
     - ff_hot_low
     - ff_hot_high
     - ss_bcs
     - ff_wcs
   * - comparator_delay (ns)
     - at most 3
     - 1.39
     - 0.67
     - 0.93
     - 0.82
   * - comparator_overdrive (mV)
     - at most 1
     - 0.945
     - 0.944
     - 0.946
     - 0.956
   * - comparator_gain
     - at least 6
     - 6.52
     - 8.65
     - 7.30
     - 9.11
   * - comparator_offset (mV), stretch
     - at most 100
     - 0.066
     - 0.095
     - 0.116
     - 0.080
   * - comparator_tail (uA), stretch
     - at least 0
     - 67.4
     - 85.9
     - 43.4
     - 70.8
   * - comparator_noise (mV)
     - at most 0.5
     - 0.274
     - 0.235
     - 0.288
     - 0.224
   * - comparator_load_noise (mV)
     - at least 0.03
     - 0.199
     - 0.140
     - 0.271
     - 0.136

3.2 Settling and weights
~~~~~~~~~~~~~~~~~~~~~~~~

The settle and weights benches give the figures below.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Row
     - Limit
     - ff_hot_low
     - ff_hot_high
     - ss_bcs
     - ff_wcs
   * - msb_settle (ns)
     - at most 5
     - 2.62
     - 2.35
     - 3.56
     - 2.69
   * - preamp_settle (ns)
     - at most 4.9
     - 4.95
     - 4.31
     - 3.54
     - 4.23
   * - full_scale (Vpp)
     - at least 1.6
     - 1.671
     - 1.673
     - 1.675
     - 1.699
   * - bridge_weight_error_nominal (LSB)
     - at most 1
     - 0.09
     - 0.03
     - 0.18
     - 0.41
   * - code512_step (LSB), stretch
     - -1 to 1
     - +0.36
     - +0.36
     - +0.36
     - -0.10
   * - input_gain, stretch
     - at least 0
     - 0.864
     - 0.863
     - 0.868
     - 0.865

The code-512 step follows the capacitor corner. It is positive with bcs
passives and negative with wcs, as at the sign-off corners (failure note
20). The preamplifier settles slowest at ff_hot_low, where its gain and
bias current are lowest against the supply.

3.3 Sampler
~~~~~~~~~~~

The sampler bench gives the figures below.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Row
     - Limit
     - ff_hot_low
     - ff_hot_high
     - ss_bcs
     - ff_wcs
   * - sampler_thd (dBc)
     - at most -67
     - -65.8
     - -66.3
     - -82.9
     - -67.5
   * - sampler_stress (V)
     - at most 1.32
     - 1.27273
     - 1.32061
     - 1.27911
     - 1.32050
   * - sampler_drive (V)
     - at least 0.9
     - 0.907
     - 1.119
     - 0.910
     - 1.153
   * - sampler_gain, stretch
     - at least 0
     - 0.8832
     - 0.8829
     - 0.8825
     - 0.8816

The other stress rows of the run, all met, are: the edge excursion
less the kit inverter's, -0.063, -0.001, -0.072 and -0.001 V; the gate to
channel of the boosted devices, 1.052, 1.285, 1.043 and 1.313 V; the
cascode's gate to drain in track, 0.827, 0.800, 0.830 and 0.833 V, and in
hold 1.080, 1.31999, 1.080 and 1.31999 V; and the group overlap, 0 ps at
each crossing (same order as the table). At ff_hot_high and ff_wcs the
supply is 1.32 V and the held level and its time above 1.32 V miss their
rows as at ff_cold, through the RC copy of ``trk`` (failure note 50),
while the cascode's hold figure stays just under the limit there, since
at 85 C leakage lifts the boosted gate above ground.

The sampler's THD is worst at the two hot crossings, where the held-off
comparator's input pair lets the held plates drift fastest after the
group's step at hold start (failure note 51).

3.4 Held charge
~~~~~~~~~~~~~~~

The held bench samples +0.75 V and -0.75 V, sets the array to the code
nearest each, so the off switches hold the whole input across them, and
reads the drift of the top plates from the first decision to the end of
the conversion. Its row ``held_drift`` allows a quarter LSB at the top
plates, 0.36 mV. It met the row at each crossing, as the table below
shows.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - ff_hot_low
     - ff_hot_high
     - ss_bcs
     - ff_wcs
   * - held_drift (mV)
     - 0.018
     - 0.030
     - 0.021
     - 0.020

Before the held bench existed, copies of the first run's sampler deck
were run by hand at ff_hot_high and at tt. They read the change of the
held top plates from 6.25 ns to 125 ns after the sampling instant, with
the array at mid code, and saw up to 0.37 mV at ff_hot_high and 0.61 mV
at tt. That sampler has since changed.

4. Misses
---------

The run of section 3 missed seven rows, none of which gates the sign-off:

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Miss
     - Cause
     - Status
   * - sampler_thd -65.8 dBc at ff_hot_low and -66.3 dBc at ff_hot_high
     - The held-off comparator lets the held plates drift after the
       group's step at hold start, fastest when hot (failure note 51)
     - Open; the transistor sine (``make sine``) is the converter's figure
   * - sampler_stress 1.32061 V at ff_hot_high and 1.3205 V at ff_wcs,
       sampler_stress_time 2183 and 2173 ps there
     - The RC copy of ``trk`` rests above the 1.32 V supply (failure
       note 50)
     - Open, as at ff_cold, with three recorded attempts
   * - preamp_settle 4.946 ns at ff_hot_low
     - The preamplifier's gain there is 5.95 in the settle bench, its
       lowest, and the MSB step now starts from the group's return at
       hold start
     - Open; 4.42 ns in the earlier run

Misses of the first run
~~~~~~~~~~~~~~~~~~~~~~~

The first ``make crossings`` run, from 01:28 to 01:44 UTC on the tree as
it then stood, missed five rows. Each led to a repair, and the run of
section 3 shows the repaired tree.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Miss
     - Cause
     - Repair
   * - comparator_gain 3.99 at ff_hot_low, 5.78 at ff_hot_high, 5.27 at
       ff_wcs
     - Output common mode at the bias diode's gate-source voltage, so
       the input pair and cascode left saturation at ff and 85 C
     - Cascode gate from the tail, failure note 32
   * - settle gave no figure at ss_bcs
     - No hold before the bench's only track, so the boot capacitors
       never charged
     - Hold from 4 ns to 100 ns, failure note 28
   * - bridge_weight_error_nominal and code512_step near 2 LSB at every
       crossing
     - The crossings ran the array's schematic, which has no wiring but
       bridges sized for the drawn Cp1 and Cp2
     - The crossings run the extracted array, failure note 29
   * - sampler_thd -53.8 to -63.4 dBc
     - A late gate pull-down in the sampler then under rework
     - Armed fast pull-down, failure note 23
   * - sampler_stress 1.323 V at ff_wcs
     - Bootstrap bases 25 mV below ground at the rising edge of trk
     - Failure notes 21 and 22

5. What was not run
-------------------

The following were not run at the crossings:

- mismatch rows, which ``--samples 0`` leaves out
- ``make sine``, which runs at the sign-off corners only (section 6)
- the ramp, power and range benches, which are whole-converter or
  mismatch benches
- the comparator noise at -40 C at ss_bcs, since both noise rows fix 85 C
- the model, logic and flow benches, which take their corners from the
  sign-off configuration or bear no corner

6. Whole-converter sine
-----------------------

``make sine`` converts a coherent sine of 64 conversions at tone 31 of 64
(2.4219 MHz) and 1.6 Vpp on transistors at each sign-off corner, with the
extracted array and noise-free devices, in eight slices of eight
conversions that each continue the record after their own warm-up frame.
It then runs the model with its noise off on the same sampled inputs and
fits out a sampling-instant offset. The run below was made on commit
98b3814 on 2026-12-24 with ``SINE_JOBS=6``; it took 26.5 minutes of wall
time and 9200 s of CPU, of which the transistor slices took 2480 s at tt,
2224 s at ss_hot, 2232 s at ss_cold and 2189 s at ff_cold. Harmonics are
in dBc; with 64 points a harmonic's bin also holds about -77 dBc of
quantisation noise on average, so a level near or below that is the
floor and not the harmonic.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SNDR, transistors (dB)
     - 60.37
     - 61.14
     - 60.08
     - 61.46
   * - SNDR, model, noise off (dB)
     - 60.25
     - 60.90
     - 61.15
     - 61.47
   * - SFDR, transistors (dBc)
     - 69.1
     - 68.1
     - 64.5
     - 69.0
   * - SFDR, model (dBc)
     - 66.1
     - 68.7
     - 66.8
     - 70.3
   * - HD2 to HD6, transistors
     - -78.0, -87.6, -96.4, -71.9, -83.2
     - -77.0, -68.1, -79.5, -71.6, -84.7
     - -82.5, -64.5, -73.5, -72.6, -74.3
     - -74.7, -71.8, -80.9, -69.0, -77.1
   * - HD2 to HD6, model
     - -73.0, -66.1, -74.8, -73.9, -77.6
     - -77.8, -71.2, -71.8, -77.3, -75.8
     - -81.9, -73.6, -66.8, -80.8, -78.0
     - -83.9, -73.0, -83.9, -70.3, -83.9
   * - Aperture of the sampler bench (ns)
     - -0.337
     - -0.533
     - -0.520
     - -0.233
   * - Fitted sampling offset (ns)
     - -0.10
     - -0.19
     - -0.19
     - -0.08
   * - Model less transistors, after the fit: worst, rms (LSB)
     - 1, 0.545
     - 1, 0.433
     - 1, 0.451
     - 1, 0.433

Misses against what the issue expected. The transistors' third harmonic
is below -70 dBc at tt and ff_cold, but -68.1 dBc at ss_hot and -64.5 dBc
at ss_cold, where the first cut read -61.8 dBc; the fifth, which read
-64.1 dBc at ss_cold, is now -72.6 dBc. The model's noise-off SNDR is
within 0.25 dB of the transistors' at tt, ss_hot and ff_cold and 1.07 dB
above it at ss_cold. The third harmonic at ss_cold is not the front end's:
the sampler bench, which drives the group as the converter does, reads
-82.6 dBc of THD there, and the model, which takes its polynomial from
that bench, reads -73.6 dBc. Its cause is not located. One experiment
was run at ss_cold, in a copy of the tree: the decide enable's first
buffer stage drawn 1.5 um long, so the enable rises later (by how much
was not measured). The transistors then read -65.6 dBc, so the
preamplifier's turn-on at hold start is not the main cause.
The candidates left are the settling of the preamplifier and of the
references from one decision to the next at ss_cold, which the model
takes as complete.
