Design review
=============

The plan was reviewed before any circuit existed, by working concrete
cases through it. Each finding below was shown with its failing case,
the plan was fixed, and the fix is held by the bench or run named in the
last column. Figures are from the clean-clone ``signoff run`` of this tree
unless the table says otherwise. R1 to R8 were first closed on the
schematic, and the figures quoted for them now come from the extracted
array. The status column says what the latest run showed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - About 70 fF of top-plate parasitic attenuates every DAC step but
       not the sampled input, so the range fell to 1.40 Vpp and a
       ±90 % ramp clipped to codes 0 and 1023.
     - serious
     - 45 fF unit, top-plate parasitic held near 1 Cu, and a 2 Cu
       tracking group whose bottom plates follow the input in track.
     - ``weights`` at every corner, row ``full_scale`` (at least
       1.6 Vpp): 1.69 to 1.71 Vpp over the corners. ``ramp`` at tt:
       codes 78 to 944 for -90 % to +90 %, unclipped.
   * - R2
     - The model's gain taken from a weights bench without the sampler,
       tracking group and preamplifier misses the transistor LSB by 2 to
       6 %, which is 13 to 48 LSB at 400 codes from mid scale.
     - serious
     - The weights bench runs the whole array with the held sampler,
       the drivers, the tracking group and the comparator, and drives
       the decide enable as the logic does.
     - ``weights`` at every corner. In ``signoff sim`` runs of the first
       cut at tt, the enable timing alone moved the input gain from
       0.883 to 0.858 (failure note 3), so the
       bench follows the converter's timing. The gain is now read at the
       null, and ``model_agreement`` holds the model within 1 LSB of the
       transistors at every corner (M1).
   * - R3
     - Sampler distortion, comparator offset and comparator noise had
       no bench at the model's corners, and a triode preamplifier tail
       at ss_cold was never seen.
     - serious
     - ``sampler`` gives gain, offset and THD at 2.408 MHz, and
       ``comparator`` gives offset, gain and tail current, at every
       corner. ``comparator_noise`` runs at 85 C at every corner.
     - ``sampler``, ``comparator`` and ``comparator_noise`` at tt,
       ss_hot, ss_cold and ff_cold. The preamplifier gain, 5.07 at ss_hot
       in the first cut's ``signoff sim`` run, is 6.7 there with a
       cascoded input pair biased from its tail (failure notes 7 and 32).
   * - R4
     - Clearing the MSB and setting bit 8 moves about 240 fC between the
       references. With 4 pF of decoupling and a 250 ohm source the
       5 ns settling row is missed.
     - moderate
     - Every bench feeds each reference through 25 ohm and 1 nH, and
       the IP holds 10 pF on each.
     - ``settle`` prints the reference error at the strobe, at every
       corner: under 0.001 mV.
   * - R5
     - The bit-cycle budget left out the preamplifier's settling and
       the slow-corner clock-to-output of the logic.
     - moderate
     - DAC, references and preamplifier budgeted together at 3.6 ns.
       The d_cosim outputs carry 0.80 ns, the routed logic's clock pin
       to dac at slow_1p08V_125C with the 5 % derate (M3).
     - ``settle`` row ``preamp_settle`` (clock edge to the preamplifier
       output within 0.25 LSB, at most 4.9 ns) at every corner: 4.60 ns
       at worst, at ss_cold, with the drawn array's wider drivers
       (failure note 27).
   * - R6
     - With 30 fF units the mismatch share did not close (0.46 mV
       against 0.35 mV).
     - moderate
     - 45 fF units, Cp1 known to 3 fF after extraction.
     - ``weights`` with 20 fixed-seed mismatch samples at tt, row
       ``bridge_weight_error``: worst 0.25 LSB of the 1 LSB limit on
       the extracted array. ``model`` with 5 samples at tt, row
       ``sndr_mismatch``: worst 59.16 dB of the 56 dB limit.
   * - R7
     - Nine converter transients and faults that rerun the ramp at
       every corner do not fit 30 minutes of CI.
     - moderate
     - One ramp transient per corner, power at tt only, faults aimed at
       short benches.
     - The clean-clone CI run of commit 3b4f2a8 took 1426 s on 8 cores:
       spec benches 1191 s, planted faults 115 s. One ramp bench run,
       which now also runs the model's block decks, took 390 s of CPU at
       ss_cold, the longest. The first run with the model took 2238 s,
       until the weights deck was halved and the model's fault was aimed
       at the noise bench.
   * - R8
     - With the P bottom plates following the code, a positive input
       converged to code 0.
     - minor
     - The P side follows the complement of the code.
     - ``ramp`` refuses a falling code against a rising input, and
       prints the first and last codes (78 and 944 at tt).
   * - R9
     - Capacitance across a bridge adds to it. With Cb1 at 1.173 Cu,
       1 fF from ``top_p`` to the second section's node raises every
       lower weight by 1.7 %, about 1 LSB at each 64-code boundary, and
       a resizing rule that counts it in Cp1 enlarges Cb1 when it
       should shrink it. 1 fF from a low bit's line to ``top_p`` adds
       about 1.4 LSB.
     - serious
     - The drawn bridge is the formula's value less the extracted
       capacitance across it, and that capacitance is kept out of Cp1
       and Cp2. The array routes the bridge nodes beside grounded
       shields, so the top plates see little of the section nodes and
       low-bit lines.
     - ``array`` bench of ``signoff/cdac.toml`` on the extracted array:
       across Cb1 0.076 fF and across Cb2 0.148 fF (rows within
       ±0.5 fF), coupling from each top plate to the lower sections
       0.058 fF (at most 0.1 fF), and ``bridge_weight_error`` over
       20 samples at tt, mean 0.079 and worst 0.167 LSB. The fault
       ``trunk_shield_missing`` raises that coupling to 0.148 fF and is
       caught by ``top_to_lower_p``.

Review of the first cut
-----------------------

The first cut was read as netlists, benches and waveforms, with the
figures of one whole clean-clone run at the four corners. Each finding
below was repaired, and the repair has the run named in the last column.
The failure notes give the cause and fix of each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by, and status
   * - F1
     - Bootstrap stress 1.42 V at ff_cold, over the 1.32 V that any two
       terminals of a device may see.
     - serious
     - The clock pins rest inside the rails through a resistor between
       them, the held nodes rest on a pin's inside level or an RC copy of
       it, and the boot capacitors charge from a supply a few mV below
       vdd (failure notes 10 and 21 to 23).
     - ``sampler`` row ``sampler_stress`` at every corner, and the
       sampler line of ``make crossings``. 1.12 to 1.32 V over the four corners, where
       the 1.32 V at ff_cold is the supply itself across devices that hold
       it, and 1.08 to 1.32 V at the crossings. THD -73.2 dBc at worst at
       the corners and -72.7 dBc at the crossings, and drive at least
       0.96 V and 0.94 V. The row leaves out the boosted gate node to
       ground (2.18 V at ff_cold). The plan excepts it as the switch's
       gate to bulk, but it is also the gate to bulk of xmin and xmfollow
       and the drain to bulk of xmoff1. That is open in
       ``signoff/pending`` as ``stress_exceptions``.
   * - F2
     - The ramp's endpoint error at ss_cold peaked mid-range, 0.63 to
       1.26 LSB across code 512 in eight conversions.
     - serious
     - Traced to the MSB boundary of the array (failure note 20), not
       to the comparator or to settling. The boundary moves with the MIM
       corner against wiring that does not, by about 0.2 LSB either way.
       No circuit change removes that spread, so it is carried as a
       figure of the weights bench for the model.
     - ``make ramp-long`` (64 conversions at ss_cold) and the
       ``weights`` figure ``code512_error_lsb`` at every corner, held by
       the stretch row ``code512_step``. The long ramp gave a +0.17 LSB step at code 512
       and 0.92 LSB worst, against +0.57 LSB on the first drawn array. In
       CI, ``code512_error_lsb`` reads -0.01, -0.20, -0.20 and +0.22 LSB
       at tt, ss_hot, ss_cold and ff_cold, and the ramp's worst error is
       0.68 to 0.93 LSB.
   * - F3
     - The power bench drove 0.8 Vpp while it claimed 1.6 Vpp.
     - moderate
     - 0.4 V peak on each side, and the tone derived from bin 1973 of
       4096 at 5 MS/s in every bench that uses it.
     - ``power`` prints ``input_vpp``, 1.6 at tt. Analog power 114 uW at tt, met.
   * - F4
     - The comparator delay was read at 1.04 to 1.07 mV, above the
       specified 1 mV.
     - moderate
     - 0.95 mV from the offset, alternating in sign.
     - ``comparator`` row ``comparator_overdrive`` (at most 1 mV) at
       every corner, and ``comparator_overdrive_mismatch`` over 20
       samples. 0.93 to 0.95 mV at the corners and at most
       0.945 mV over the samples, met.
   * - F5
     - The sampler bench's operating point came only from ngspice's
       transient fallback.
     - moderate
     - The run starts from zero with ``uic`` and a 100 ns hold, and the
       deck says why.
     - ``sampler`` at every corner, with no fallback in its log.
   * - F6
     - Nothing showed that the rppd loads make noise in ``.noise``.
     - moderate
     - ``comparator_noise`` prints the loads' own input-referred noise.
     - Row ``comparator_load_noise`` (at least 0.03 mV) at every corner.
       0.14 to 0.27 mV, met.
   * - F7
     - ``make`` printed the codes and then failed with make's
       ``Error 1``, because ``signoff sim`` exits non-zero on an
       unmeasured row.
     - moderate
     - The ramp rule judges the run by the ramp rows and prints every
       row, open ones included.
     - ``make`` in the clean clone of the CI run printed the eight codes
       and the ramp rows, ``model_agreement`` among them as not
       measured, and ended with status 0.

Review of the model, logic and flow
-----------------------------------

The model, its parameter benches, the logic bench and the flow were read
against the transistor runs at the four corners. Each finding below was
repaired, and the failure notes give the cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by, and status
   * - M1
     - The model missed the transistors by 3 LSB at both ends of the
       ramp at tt. It was given the input at the pins, which the sampler
       kicks by 0.4 % at the sampling edge, against a gain read at the
       sources.
     - serious
     - The ramp records the sources (failure note 35).
     - ``ramp`` row ``model_agreement`` at every corner: 1, 0, 1 and 0 LSB at tt, ss_hot, ss_cold and ff_cold, met.
   * - M2
     - At ss_cold the model's histogram read +1.8 LSB of DNL at code 512,
       where the weights bench read -0.20 LSB. Bit 9's single step swings
       the top plates to 0.37 V, where their load differs.
     - serious
     - Bits 7 to 9 are weighted from their code boundaries, read one LSB
       about zero (failure note 38).
     - ``model`` figure ``dnl_worst_lsb`` at every corner, +0.20, -0.23, -0.25 and +0.43 LSB, with its noise on.
   * - M3
     - The logic's clock-to-output in every converter bench left out the
       routed clock tree, 0.35 ns at the slow corner.
     - moderate
     - 0.80 ns from the flow (failure note 36).
     - ``settle`` row ``preamp_settle`` at every corner: 4.60 ns at worst, at ss_cold, of 4.9 ns. The flow bench's setup slack of 0.114 ns at slow holds the 0.9 ns output budget.
   * - M4
     - The model's third harmonic read 14 dB under the sampler's, because
       the fifth-order term was taken alone.
     - moderate
     - The terms are solved from the top order down (failure note 37).
     - ``tests/test_model.py`` recovers four known terms with both
       signs, and the fifth order's share of the third harmonic.
   * - M5
     - A planted fault that stops a bench is no catch. The boot
       capacitor fault stopped the model bench at three corners.
     - moderate
     - Preamplifier loads drawn short, caught by the noise bench, which
       also takes the model to 52.7 dB at ss_hot (failure note 40).
     - ``faults`` in the CI run: the three faults of ``signoff/espsar.toml`` caught.

Review of the built converter
-----------------------------

The built converter was read from three sides (circuits and benches, the
model and measurement code, the drawn array with its rule script), and a
whole-converter sine on transistors was held against the model with its
noise off. Each finding below but G13 was repaired, and the failure
notes give the cause and fix. The stress rows changed their definition
with G2, and the paragraph after the table gives the new one and its
reason.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by, and status
   * - G1
     - At ss_cold the transistor sine read HD3 -61.8 dBc against
       -71.9 dBc in the model. The tracking group's transmission gate
       nearly turns off at mid-rail at ss 1.08 V -40 C, and no block
       bench drove the group with a moving input.
     - serious
     - Each group plate is switched by one 1 um NMOS in the sampler, on the
       boosted gate and the input, so it has no dead band and opens with
       the top plates; the group's inverters are off while the gate is up
       (failure notes 47 and 48). The sampler bench drives the group
       through its own inverters and the real trk and trkg chain.
     - ``group_ron`` (by hand, ``benches/frontend.toml``): 1.22 to
       1.99 kohm at ss_cold and 0.68 to 0.88 kohm at ff_cold over 0.2 to
       1.0 V. ``sampler`` row ``sampler_thd`` at every corner (-69.7,
       -69.5, -82.5 and -72.6 dBc in the clean-clone CI run) and
       ``sampler_thd_mismatch`` at tt only, 20 samples (-69.4 dBc at
       worst), not at the other corners, for CI time; ``sampler_group_overlap``
       0 ps at every corner. ``make sine`` at every corner (datasheet,
       section 4.5): third harmonic on transistors -87.6, -68.1,
       -64.5 and -71.8 dBc at tt, ss_hot, ss_cold and ff_cold, so -70 dBc
       is missed at ss_hot and ss_cold (failure note 53).
   * - G2
     - About 45 uW of static current (a resistor across the clock pins,
       a sink on ``trk`` and a drop on the boot supply) was spent only to
       keep a clock overshoot off the stress row.
     - serious
     - The three loads are gone. The stress rows judge the level a
       terminal pair holds apart from the edges, and an edge's excursion
       and its time above 1.32 V against a kit sg13g2 inverter at
       fan-out 4 in the same bench (paragraph below; failure note 49).
     - ``sampler`` rows ``sampler_stress``, ``sampler_stress_edge``,
       ``sampler_stress_time``, ``sampler_boosted_channel``,
       ``sampler_cascode_track`` and ``sampler_cascode_hold`` at every
       corner; three stay open at ff_cold (failure note 50).
       ``analog_power`` at tt: 68.7 uW; ``make power-blocks`` splits
       it by block (README section 1).
   * - G3
     - The kit's filler would add about 5 fF to Cp1 and Cp2, +0.54 LSB at
       the first boundary.
     - serious
     - The kit's metal fill blockage is drawn over the whole boundary,
       3 um past the rings, and the bridges are sized from the extraction
       with it in place (failure notes 44 and 46).
     - ``signoff/cdac.toml`` bench ``fill``, row ``fill_shift``
       (at most 0.5 fF): in the clean-clone CI run the kit's filler put
       3128 metal fill shapes around the array and Cp1 and Cp2 moved by
       0.000 fF, the top-plate wiring by 0.096 fF.
   * - G4
     - The array had no pins or boundary, and its top plates left on
       opposite sides 95 um apart.
     - serious
     - Line pins on Metal4 at the left (P) and right (N) edges, top-plate
       pins on TopMetal2 at the top edge, 56 um apart and symmetric about
       the array's axis with equal trunks, vss on TopMetal1, and a
       boundary of 130.0 x 143.6 um (failure note 43).
     - ``signoff/cdac.toml`` DRC and LVS passed in the clean-clone
       CI run; area 18,668 um2 (130.0 x 143.6 um). README section 3 gives
       the keep-out and the pins.
   * - G5
     - The model's DNL and INL at 64 hits a code were its own counting
       noise. A perfect converter read about 0.19 and 0.15 LSB.
     - serious
     - The histogram is taken with the noise off and the static transfer,
       and a perfect converter's figure (ideal steps, no distortion) is
       printed beside it.
     - ``model`` at every corner in the clean-clone CI run, noise off:
       DNL +0.11, -0.26, -0.26 and +0.35 LSB and INL +0.38, +0.33, +0.54
       and +0.74 LSB at tt, ss_hot, ss_cold and ff_cold, beside -0.016
       LSB and at most 0.015 LSB for the perfect converter.
   * - G6
     - Four mutants of the noise and parameter code (kT/C in Celsius, the
       LSB doubled, the null-fit terms subtracted, the single steps
       halved) passed every test.
     - serious
     - Known-answer tests for kT/C at two temperatures, the block
       parameters and weight figures on canned logs, the LSB, the
       distortion and a swapped bit sign. Six planted test bugs in
       ``tests/mutants`` are each caught by ``tests/test_mutants.py``.
     - ``tests/test_model.py`` and ``tests/test_mutants.py`` in the
       clean-clone CI run: 296 passed and one expected failure, with each
       of the six mutants caught.
   * - G7
     - The sampler's harmonics were counted on top of the static
       curvature of the weights bench, which already holds the static
       part, and applied to the ramp, whose input moves slowly.
     - moderate
     - The sine takes the sampler's polynomial alone, referred to the held
       fundamental, and the budget's distortion share comes from it. The
       ramp agreement and the histogram take the static curvature alone.
     - ``model`` row ``sndr`` at every corner (59.36 dB at worst, at
       ss_hot) and ``model_agreement`` on the ramp (0 LSB at tt) in the
       clean-clone CI run; ``tests/test_model.py``.
   * - G8
     - ``xcap_amp`` was 1 x 1 um, under the kit's least MIM width and
       area, so it could not be drawn.
     - moderate
     - 1.15 x 1.15 um, the least MIM the rules allow (failure note 41).
     - ``comparator``, ``comparator_noise`` and ``settle`` at every
       corner in the clean-clone CI run, all met (comparator delay 0.52 ns at tt, noise at most 0.27 mV).
   * - G9
     - The P drive took two inverters from the logic and the N drive
       one, and a large step put a common-mode spike of 0.18 V on the
       top plates at ss_cold.
     - moderate
     - Both paths take two stages (a pass gate on the N side). The
       spike's main cause was the plate NMOS, whose source sits at vrefn,
       so it grew from 0.45 to two thirds of the PMOS width (failure
       note 42).
     - ``settle`` at ss_cold (``signoff sim``, this tree): common-mode
       spike 97 mV, MSB skew between the P and N plates -271 ps, MSB
       settling 3.98 ns of 5 and preamplifier settling 4.27 ns of 4.9.
   * - G10
     - Bottom-plate lines coupled by up to 33 fF at 0.24 um space.
     - moderate
     - Lines spread to 0.92 um, which brings the worst pair to 13.8 fF,
       and the drivers gave back a third of their width.
     - ``array`` bench in the clean-clone CI run: worst line pair
       13.81 fF (p8 to p7). ``settle`` row ``msb_settle`` at ss_cold after
       the give-back: 3.98 ns of 5.
   * - G11
     - The own rule script examined nothing on the array, and mutants of
       its layer numbers and run lengths passed its tests.
     - moderate
     - Layers are read from the kit's layer table at run time, gaps and
       wide shapes are printed per rule, and known-answer cases cover
       each rule and layer, PWell:block, DigiSub and a wide line inside a
       subcell.
     - ``rules`` bench in the clean-clone CI run: 102 gaps beside 77
       wide shapes measured, none under the wide-line space; the array
       holds no N+ area, so LU.b examined none (a stretch row says so).
       ``tests/test_rules.py`` holds the known-answer cases and the
       mutants of a layer number and a run length.
   * - G12
     - One cut at each bridge link, top-plate row joint and unit.
     - moderate
     - Two cuts at every joint: 116 Via4 at 58 taps, 24 Via3 at 12 trunk
       joints, 48 TopVia1 at the bridge links, spare slots and ring, and
       8 TopVia2 at the 4 row exits.
     - ``signoff/cdac.toml`` LVS and DRC passed in the clean-clone CI
       run with the double cuts in place.
   * - G13
     - The first conversion after power-up is wrong while valid is high
       for it; no document said so.
     - moderate
     - Documented only: the pin tables and timing section say to discard
       it.
     - No run; the converter benches discard a warm-up frame.

The stress rows after G2
~~~~~~~~~~~~~~~~~~~~~~~~

Until G2, ``sampler_stress`` took the largest voltage across any two
terminals of a bootstrap device at any instant, edges included. Every
node that a CMOS stage drives from rail to rail overshoots its rail at
an edge by the stage's own Miller coupling, 26 mV for a kit inverter at
fan-out 4 at ff_cold, so at 1.32 V the row could only be met by holding
the clock pins inside the rails with static current, which G2 found to
cost about 45 uW. The plan's section 6 now judges two things apart, and
the sampler bench prints both at every corner and sample:

- the level a terminal pair holds, outside the first 3 ns after each
  track clock edge, at most 1.32 V (``sampler_stress``);
- an edge's excursion above 1.32 V, no larger than the overshoot of a
  kit sg13g2 inverter at fan-out 4 on the same clock in the same bench
  (``sampler_stress_edge``, the excursion less the reference's), and no
  longer than 100 ps in any edge window (``sampler_stress_time``).

The limit itself is not eased: a held level over 1.32 V fails as before,
and an edge may exceed it only by what a kit inverter without static
current exceeds it by. No static current is spent on any of these rows.

The pending item ``stress_exceptions`` is gone. It stood because the
boosted gate node to ground, 2.18 V at ff_cold, was left out of
``sampler_stress`` for the switch, xmin, xmfollow and xmoff1, while the
plan excepted only the switch. The plan's section 6 now names every such
device and what its oxide sees, and the bench prints them as rows of
their own: ``sampler_boosted_channel``, the gate to channel (gate less
the lower of source and drain) of the switch, the group switches, xmin
and xmfollow, and ``sampler_cascode_track`` and ``sampler_cascode_hold``,
the gate to drain of xmoff1 in each phase, with its source parked on
``trk`` in track (``cascode_source_track_v``). Each is at most 1.32 V at
every corner except ``sampler_cascode_hold`` at ff_cold, 1.32002 V,
which stays open with three recorded attempts (failure note 50). The
gate to bulk and drain to bulk of these devices, which the plan excepts,
are printed as ``gate_bulk_v`` and judged by no row.
