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
