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

``make crossings`` runs the comparator, comparator_noise, settle, weights
and sampler benches at each crossing, one after another on one core, as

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
2026-12-24, from 03:06 to 03:26 UTC, on the tree of the clean-clone CI run
that the README quotes. Every row was met, and the target ended with
status 0. Rows marked stretch are printed and gate nothing.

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
     - 0.080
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
     - 0.281
     - 0.241
     - 0.296
     - 0.231
   * - comparator_load_noise (mV)
     - at least 0.03
     - 0.201
     - 0.142
     - 0.272
     - 0.137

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
     - 2.26
     - 1.97
     - 2.65
     - 2.28
   * - preamp_settle (ns)
     - at most 4.9
     - 4.42
     - 3.63
     - 4.00
     - 3.44
   * - full_scale (Vpp)
     - at least 1.6
     - 1.685
     - 1.687
     - 1.687
     - 1.711
   * - bridge_weight_error_nominal (LSB)
     - at most 1
     - 0.12
     - 0.03
     - 0.21
     - 0.36
   * - code512_step (LSB), stretch
     - -1 to 1
     - +0.22
     - +0.22
     - +0.21
     - -0.20
   * - input_gain, stretch
     - at least 0
     - 0.864
     - 0.862
     - 0.872
     - 0.864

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
     - -73.3
     - -74.8
     - -72.7
     - -75.4
   * - sampler_stress (V)
     - at most 1.32
     - 1.08
     - 1.32
     - 1.125
     - 1.32
   * - sampler_drive (V)
     - at least 0.9
     - 0.936
     - 1.153
     - 0.937
     - 1.179
   * - sampler_gain, stretch
     - at least 0
     - 0.9969
     - 0.9967
     - 0.9971
     - 0.9973

At 1.32 V the stress figure is the supply itself, across devices that
hold one terminal on each rail. The boosted pairs read 1.314 V at
ff_hot_high and 1.312 V at ff_wcs, and the clock pairs 1.304 V and
1.308 V.

3.4 Held charge
~~~~~~~~~~~~~~~

The held bench samples +0.75 V and -0.75 V, sets the array to the code
nearest each, so the off switches hold the whole input across them, and
reads the drift of the top plates from the first decision to the end of
the conversion. Its row ``held_drift`` allows a quarter LSB at the top
plates, 0.36 mV. It was run on its own at the four crossings with
``signoff sim benches/crossings.toml held --corner CORNER``, outside
``make crossings``, and met the row at each, as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - ff_hot_low
     - ff_hot_high
     - ss_bcs
     - ff_wcs
   * - held_drift (mV)
     - 0.010
     - 0.021
     - 0.017
     - 0.012

Before the held bench existed, copies of the first run's sampler deck
were run by hand at ff_hot_high and at tt. They read the change of the
held top plates from 6.25 ns to 125 ns after the sampling instant, with
the array at mid code, and saw up to 0.37 mV at ff_hot_high and 0.61 mV
at tt. That sampler has since changed.

4. Misses of the first run
--------------------------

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
- the ramp, power and range benches, which are whole-converter or
  mismatch benches
- the comparator noise at -40 C at ss_bcs, since both noise rows fix 85 C
- the model, logic and flow benches, which take their corners from the
  sign-off configuration or bear no corner
