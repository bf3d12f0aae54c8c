espsar
======

10-bit, 5 MS/s fully differential SAR ADC on IHP SG13G2

1. Description
--------------

espsar converts a 1.6 Vpp differential input at a 0.6 V common mode into
a 10-bit offset-binary code at 5 MS/s, for the I/Q baseband of a low-IF
receiver. It uses sg13_lv MOS only and runs from one supply of 1.08 to
1.32 V over -40 to 85 C.

A pair of bootstrapped switches with cross-coupled dummies samples the
input on the top plates of a dual-split, three-section capacitor DAC of
4, 3 and 3 bits with two bridges and no termination dummy. A tracking
group of two units follows the input during track, so the top-plate
parasitic does not shrink the range. Inverters on the Vrefp and Vrefn
rails drive the bottom plates. A resistively loaded preamplifier and a
StrongARM latch take one decision in each bit clock, and synchronous
logic in SystemVerilog sequences a conversion in 16 clocks of the
80 MHz bit clock. The capacitor array is drawn common-centroid in Magic
and every converter bench simulates its extracted netlist.

.. code-block:: text

    vinp ─[bootstrap P]─┬─ top_p ─┬─ CDAC P: 8 4 2 1 ─Cb1─ 4 2 1 ─Cb2─ 4 2 1
             ╳ dummies  │         │      bottom plates ◄─ drivers (Vrefp, Vrefn rails)
    vinn ─[bootstrap N]─┼─ top_n ─┼─ CDAC N (mirror)     ◄─ tracking group (2 Cu) ◄─ vin
                        └─ preamp ─ StrongARM ─ SR latch ─► cmp
    clk ─► clock receiver ─► SAR logic ─► buffers ─► trk, strobe, dac[9:0]
                                     └─► data[9:0], valid

2. Key figures
--------------

The table below gives the main figures at the worst of the four sign-off
corners, with the source of each. Section 4 gives every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 28

   * - Figure
     - Value
     - Source
     - Condition
   * - Resolution
     - 10 bits
     - 
     - offset binary
   * - Conversion rate
     - 5 MS/s
     - 
     - 80 MHz bit clock, 16 clocks a conversion
   * - SNDR
     - 59.36 dB
     - model
     - 2.408 MHz, 1.6 Vpp, ss_hot, the worst corner
   * - ENOB
     - 9.57 bits
     - model
     - as SNDR
   * - SFDR
     - 71.8 dBc
     - model
     - 2.408 MHz, 1.6 Vpp, tt, the worst corner
   * - Ramp error from the endpoint fit
     - 0.71 LSB
     - extracted
     - eight conversions over ±90 %, ss_cold
   * - DNL, INL
     - 0.35 LSB, 0.74 LSB
     - model
     - ramp histogram with the noise off, ff_cold
   * - Missing codes
     - none
     - model
     - ramp histogram, every corner
   * - Input range
     - 1.69 Vpp
     - extracted
     - differential, ff_cold
   * - Total power
     - 263 uW
     - extracted and routed
     - tt, 5 MS/s, 1.6 Vpp sine
   * - Supply
     - 1.08 to 1.32 V
     - 
     - -40 to 85 C
   * - Array area
     - 18,668 um2
     - layout
     - 130.0 x 143.6 um, both sides, pins and boundary

3. Pins
-------

The IP has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - input
     - 1.6 Vpp differential at 0.6 V common mode, from 100 ohm per side
   * - vrefp, vrefn
     - input
     - 1.0 V and 0.2 V references, decoupled by 10 pF each inside the IP
   * - clk
     - input
     - 80 MHz bit clock
   * - rst_n
     - input
     - reset, active low, synchronous to clk
   * - data[9:0]
     - output
     - code, offset binary, 1023 at the positive end, held for one frame
   * - valid
     - output
     - high for one clock in each frame, when a new code is registered
       on data; the first conversion after power-up is not valid,
       although valid is high for it, and must be discarded
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, ground

4. Electrical characteristics
-----------------------------

The corners are tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold
(1.08 V, -40 C) and ff_cold (1.32 V, -40 C), with resistors, capacitors
and bipolars at wcs on ss and bcs on ff. The input is 1.6 Vpp at
2.408 MHz (bin 1973 of 4096 at 5 MS/s) unless a row says otherwise.
The source column says whether a figure comes from the transistors with
the extracted array (extracted), from a block's schematic alone
(schematic), or from the real-number model with its parameters from
block benches at the same corner (model). Every figure below is from the
clean-clone CI run of section 9.

4.1 Converter
~~~~~~~~~~~~~

Which run gave what: the key figures, the model's dynamic and
histogram rows below, the power, the sampler rows of section 4.2 and the
layout come from the clean-clone CI run of commit 69e0925 (the sampler's
stress and aperture rows from ``signoff sim`` of the same tree), and
section 4.5 from ``make sine`` on commit 98b3814. The other rows of 4.1
and 4.2, and sections 4.3 and 4.4, are still those of the earlier CI run
of commit 3b4f2a8 and were not refreshed in this revision; README
section 1 gives every row of the latest run.

The dynamic and static figures of the converter at each corner are as
follows.

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 9 11 13

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
     - Source
   * - SNDR (dB)
     - 59.85
     - 59.36
     - 60.11
     - 60.40
     - at least 56
     - model
   * - SNR (dB)
     - 60.18
     - 59.56
     - 60.23
     - 60.53
     - 
     - model
   * - THD (dBc)
     - -71.2
     - -72.8
     - -75.6
     - -75.5
     - 
     - model
   * - SFDR (dBc)
     - 71.8
     - 73.3
     - 76.4
     - 76.0
     - 72, stretch
     - model
   * - ENOB (bits)
     - 9.65
     - 9.57
     - 9.69
     - 9.74
     - 
     - model
   * - Third harmonic (dBc)
     - -71.8
     - -73.3
     - -76.4
     - -76.0
     - 
     - model
   * - Second harmonic (dBc)
     - -106.7
     - -110.1
     - -94.3
     - -93.6
     - 
     - model
   * - Worst DNL (LSB)
     - +0.11
     - -0.26
     - -0.26
     - +0.35
     - 
     - model
   * - Worst INL (LSB)
     - +0.38
     - +0.33
     - +0.54
     - +0.74
     - 
     - model
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
     - 
     - model
   * - Ramp, worst error from the endpoint fit (LSB)
     - 0.43
     - 0.00
     - 0.71
     - 0.57
     - 2
     - extracted
   * - Ramp, first and last code at ±0.72 V
     - 78, 945
     - 81, 942
     - 80, 942
     - 75, 948
     - 
     - extracted
   * - Model less transistors on the ramp, worst (LSB)
     - 1
     - 0
     - 1
     - 0
     - 1
     - model and extracted
   * - Input range (Vpp)
     - 1.704
     - 1.714
     - 1.713
     - 1.692
     - at least 1.6
     - extracted
   * - Input gain, top plates over input
     - 0.866
     - 0.869
     - 0.868
     - 0.862
     - 
     - extracted
   * - DNL at code 512 (LSB)
     - -0.01
     - -0.20
     - -0.20
     - +0.22
     - ±1
     - extracted
   * - Bridge weight error, worst boundary (LSB)
     - 0.04
     - 0.20
     - 0.19
     - 0.22
     - 1
     - extracted
   * - Analog power (uW)
     - 68.7
     - 
     - 
     - 
     - 350
     - extracted
   * - Logic power (uW)
     - 194.0
     - 
     - 
     - 
     - 
     - routed
   * - Total power (uW)
     - 262.7
     - 
     - 
     - 
     - 500
     - extracted and routed

The ramp converts eight inputs from -0.72 V to +0.72 V, read at the
sources behind the 100 ohm, and fits a line through the first and last
code. At ss_hot its eight codes fall 123 apart exactly, so the fit error
is 0.002 LSB there. The model's DNL and INL come from a ramp histogram of
64 hits a code over 103 % of the range, with its noise on. INL is the
running sum of DNL less the line through its end codes. The analog power
is the supply and reference power of the transistors over four frames at
tt with a 1.6 Vpp sine at 2.408 MHz. The logic power is the routed
netlist's power report at typ_1p20V_25C and 80 MHz, with half a toggle a
cycle on the comparator input, an upper bound, and reset static.

4.2 Blocks
~~~~~~~~~~

The block figures below are those the model takes, and the rows that
hold each block.

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 9 11 13

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
     - Source
   * - Comparator delay at 1 mV overdrive (ns)
     - 0.52
     - 0.96
     - 0.94
     - 0.31
     - 3
     - schematic
   * - Largest overdrive behind that delay (mV)
     - 0.94
     - 0.95
     - 0.95
     - 0.93
     - 1
     - schematic
   * - Comparator noise at 85 C, .noise estimate (mV rms)
     - 0.26
     - 0.28
     - 0.28
     - 0.24
     - 0.5
     - schematic
   * - Comparator offset at the top plates (mV)
     - 0.10
     - 0.09
     - 0.10
     - 0.13
     - 
     - schematic
   * - Preamplifier gain
     - 8.2
     - 6.7
     - 7.7
     - 10.1
     - at least 6
     - schematic
   * - MSB transition within 0.25 LSB (ns)
     - 2.82
     - 3.69
     - 3.73
     - 2.38
     - 5
     - extracted
   * - Preamplifier output within 0.25 LSB (ns)
     - 3.30
     - 4.32
     - 4.60
     - 3.08
     - 4.9
     - extracted
   * - Sampler THD at 2.408 MHz (dBc)
     - -69.7
     - -69.5
     - -82.5
     - -72.6
     - -67
     - extracted
   * - Sampler gate drive at the end of track (V)
     - 1.04
     - 0.94
     - 0.94
     - 1.12
     - at least 0.9
     - extracted
   * - Bootstrap stress, held level (V)
     - 1.201
     - 1.292
     - 1.290
     - 1.32054
     - 1.32, open at ff_cold
     - extracted
   * - Edge excursion less a kit inverter at fan-out 4 (V)
     - -0.071
     - -0.066
     - -0.078
     - -0.002
     - 0
     - extracted
   * - Time above 1.32 V in an edge window (ps)
     - 0
     - 0
     - 0
     - 2226
     - 100, open at ff_cold
     - extracted
   * - Gate to channel of the boosted devices (V)
     - 1.192
     - 1.069
     - 1.068
     - 1.298
     - 1.32
     - extracted
   * - Cascode gate to drain, track and hold (V)
     - 0.836, 1.200
     - 0.860, 1.080
     - 0.860, 1.080
     - 0.805, 1.32002
     - 1.32, open at ff_cold
     - extracted
   * - Sampler aperture delay from trk at mid-rail (ns)
     - -0.337
     - -0.537
     - -0.521
     - -0.233
     - 
     - extracted
   * - Top-plate capacitance, each side (fF)
     - 785
     - 853
     - 854
     - 717
     - 
     - extracted

The settling times count from the clock edge, with the logic's 0.80 ns
clock-to-output. The sampler's THD is read on 32 held samples with the
tracking group driven through its own inverters and the real trk and
trkg chain. The bootstrap stress is the highest level that two terminals
of a bootstrap device hold outside the first 3 ns after each clock edge;
an edge may exceed 1.32 V only by what a kit inverter at fan-out 4
exceeds it by in the same bench, for at most 100 ps. The boosted gate
reaches 2.16 V at ff_cold, over the grounded bulk of the switch, the
group switches, xmin, xmfollow and xmoff1; what their oxides see is
given by the gate-to-channel and cascode rows below, each at most
1.32 V. At ff_cold, where the supply is 1.32 V, the held level
(1.32054 V), its time above 1.32 V in an edge window (2226 ps) and the
cascode's gate to drain in hold (1.32002 V) miss their rows by
microvolts and stand open with three recorded attempts (failure note 50).

The tracking group's switch, one 1 um NMOS on the boosted gate, has
1.22 to 1.99 kohm at ss_cold and 0.68 to 0.88 kohm at ff_cold over an
input of 0.2 to 1.0 V (``group_ron`` in ``benches/frontend.toml``, run
by hand on this tree); the first cut's transmission gate had about
115 kohm at 0.55 V at ss_cold.

The comparator noise is an estimate from ngspice's ``.noise`` analysis
of the preamplifier with its latch load. ngspice has no periodic noise
analysis and its devices are silent in a transient, so the figure is not
a measurement of the clocked comparator.

4.3 Mismatch
~~~~~~~~~~~~

Twenty fixed-seed mismatch samples are drawn at tt for the rows below,
and five for the model's SNDR, whose block decks all run on the same
sample. Each sample draws the kit's MOS, resistor and MIM mismatch.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Figure
     - Mean
     - Worst
     - Limit
     - Source
   * - Bridge weight error (LSB)
     - 0.10
     - 0.25
     - 1
     - extracted
   * - DNL at code 512 (LSB)
     - -0.07
     - +0.78
     - 
     - extracted
   * - Input range less offsets, half of it (V)
     - 0.849
     - 0.840
     - at least 0.8
     - extracted
   * - Comparator offset at the top plates (mV)
     - -0.09
     - +11.9
     - ±20
     - schematic
   * - Comparator delay at 1 mV overdrive (ns)
     - 0.55
     - 0.77
     - 3
     - schematic
   * - Preamplifier gain
     - 8.08
     - 6.77
     - at least 6
     - schematic
   * - Sampler THD at 2.408 MHz (dBc)
     - -73.3
     - -72.7
     - -67
     - extracted
   * - Sampler held offset (mV)
     - +0.015
     - +0.114
     - ±10
     - extracted
   * - SNDR at 2.408 MHz, five samples (dB)
     - 59.52
     - 59.16
     - at least 56
     - model

The worst is the sample furthest toward its limit. The DNL at code 512
spans -0.63 to +0.78 LSB over the samples, and the SNDR from 59.16 to
59.68 dB.

4.4 Noise and distortion budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model splits its noise and distortion into the parts below, each as
rms at the input. Quantisation, kT/C, comparator noise and weights are
each the rise of the model's noise over a quantiser with ideal steps
when that error alone is added. A part below what two quantised records
resolve would print negative, which none did in this run. Distortion is
the rms of the harmonics
that the sampler's and the static input polynomials put on the tone.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Part, mV rms at the input
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Quantisation
     - 0.479
     - 0.484
     - 0.481
     - 0.479
   * - kT/C
     - 0.111
     - 0.116
     - 0.097
     - 0.109
   * - Comparator noise
     - 0.271
     - 0.324
     - 0.241
     - 0.213
   * - Bridge weights
     - 0.048
     - 0.067
     - 0.084
     - 0.104
   * - Distortion
     - 0.111
     - 0.052
     - 0.198
     - 0.284
   * - Root sum of squares
     - 0.574
     - 0.600
     - 0.587
     - 0.615
   * - Whole record
     - 0.569
     - 0.609
     - 0.588
     - 0.603

The comparator noise is the largest part after quantisation at every
corner but ff_cold, where the third harmonic of the input transfer leads.
At ss_cold and ff_cold the model's noise parameter is read at -40 C.

4.5 Transistor sine
~~~~~~~~~~~~~~~~~~~

``make sine`` converts 64 samples of a coherent sine, tone 31 of 64
(2.4219 MHz), at 1.6 Vpp on transistors at each corner: the converter as
signed off, with the extracted array and no device noise, each slice of
eight conversions after its own warm-up frame. The model then converts
the same sampled inputs with its noise off. The run of commit 98b3814
took 26.5 minutes on six cores; ``doc/crossings.rst``, section 6, gives
every harmonic and the code differences.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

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
   * - SNDR, model with its noise off (dB)
     - 60.25
     - 60.90
     - 61.15
     - 61.47
   * - Third harmonic, transistors (dBc)
     - -87.6
     - -68.1
     - -64.5
     - -71.8
   * - Third harmonic, model (dBc)
     - -66.1
     - -71.2
     - -73.6
     - -73.0
   * - Fifth harmonic, transistors (dBc)
     - -71.9
     - -71.6
     - -72.6
     - -69.0
   * - Fitted sampling offset of the model (ns)
     - -0.10
     - -0.19
     - -0.19
     - -0.08
   * - Model less transistors after the fit, worst and rms (LSB)
     - 1, 0.55
     - 1, 0.43
     - 1, 0.45
     - 1, 0.43
   * - CPU of the transistor slices (s)
     - 2480
     - 2224
     - 2232
     - 2189

With 64 points each harmonic's bin also holds about -77 dBc of
quantisation noise on average, so levels near that are the floor. The
third harmonic misses -70 dBc at ss_hot and ss_cold, and the model's SNDR
lies 1.07 dB above the transistors' at ss_cold; the cause of that third
harmonic is not located (failure note 53). The first cut read -61.8 dBc
of third harmonic at ss_cold.

5. Timing
---------

A conversion takes one frame of 16 clocks at 80 MHz. The cycles are as
follows.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cycle
     - Action
   * - 0 to 2
     - Track. The bottom plates sit at mid code and the tracking group
       follows the input.
   * - 3 to 12
     - Bits 9 to 0. Track ends at the rising edge of cycle 3, which is
       the sampling instant. In each cycle the strobe rises at the
       falling clock edge and the decision is taken at the next rising
       edge.
   * - 13
     - The code is registered at the rising edge and valid is high for
       this clock.
   * - 13 to 15
     - The bottom plates return to mid code and the boot capacitors
       recharge.

The first conversion after power-up is not valid, although valid is
high for it, and must be discarded.

Each bit cycle has 6.25 ns from the clock edge to the strobe. At ss_cold
the array's MSB transition settles to 0.25 LSB in 3.73 ns and the
preamplifier output in 4.60 ns, both from the clock edge and with the
logic's clock-to-output of 0.80 ns. The comparator then resolves 1 mV in
0.94 ns. The routed logic meets 80 MHz with 0.114 ns of setup slack at
slow_1p08V_125C and 0.216 ns of hold slack at fast_1p32V_m40C, with a
5 % derate, and its outputs trk, dec and dac leave within 0.9 ns of the
clock edge. The logic has 162 cells in 2,680 um2, on a core of
5,806 um2, with no detailed-route violation. The slack is read on the flow's
own extraction with the kit's nominal rules, its capacitance scaled by
1.12 at the slow corner and 0.88 at the fast one, an estimate of the
kit's wire corners rather than their own rule files.

6. Typical curves
-----------------

The curves below come from the run folders of the CI run of section 9,
drawn by ``python3 -m measure.plot_datasheet build/signoff/espsar doc``.
The spectrum and the histogram are the model's at the corner of lowest
SNDR.

.. image:: spectrum.png
   :alt: Model spectrum at the worst corner

.. image:: linearity.png
   :alt: DNL and INL against code from the model

The eight ramp conversions of the transistors and of the model with its
noise off are shown side by side at each corner, with their difference.

.. image:: ramp_model.png
   :alt: Ramp codes of the transistors and the model

7. Layout
---------

Only the capacitor array is drawn, by ``layout/cdac.tcl`` with the kit's
cap_cmim generator. Both sides share one common-centroid array of 45 fF
units with P and N rows interleaved, a ring of grounded dummy units and
shielded bottom-plate lines. It measures 130.0 x 143.6 um inside its
boundary, which keeps the chip's metal fill out (README, section 3). In
the clean-clone CI run it had no error in the kit's DRC deck, matched its
schematic in LVS, and read Cp1 13.1 fF and Cp2 11.9 fF each side after
extraction; the kit's filler around it moved them by 0.000 fF.

.. image:: cdac_layout.png
   :alt: Drawn capacitor array

8. Model
--------

The model, ``model/espsar_model.sv``, is real-number SystemVerilog in two
modules. ``espsar_front`` holds the sampler, the array and the comparator
as equations, and ``espsar_model`` runs them in the frame of section 5:
track in cycles 0 to 2, one decision in each of cycles 3 to 12 at the
strobe, and the code registered at the start of cycle 13, as the logic
does. At the falling edge of track the front holds

.. code-block:: text

   held = gain * (v + t2 v^2 + t3 v^3 + a2 v^2 + a3 v^3 + a4 v^4 + a5 v^5) + offset + n_ktc

and at each rising edge of the strobe it decides

.. code-block:: text

   cmp = held - sum over bits k of (d_k - m_k) * step_k - v_os + n_cmp > 0

where d is the code on the array, m is mid code, n_ktc has the rms
sqrt(2 k T / C_top) and n_cmp the comparator's input-referred noise. Both
noises come from a seeded generator (Box-Muller on ``$random``) and are
switched off by ``+no_ktc`` and ``+no_comparator_noise``. The model runs in
Icarus Verilog, which has real ports and four-state values and needs no
C++ build. The logic's reset test runs in Icarus too.

Each parameter comes from a block deck run in the model bench's own
folder at the model's corner, as the table below shows. The bench prints
the source of each parameter with its value.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Parameter
     - Bench
     - How it is read
   * - gain, offset, t2, t3
     - weights
     - Six null frames from -0.7 to +0.7 V. The array is set to the code
       nearest the input and the residue is read near zero, so the held
       sample is the residue plus the code's share. A cubic fit gives
       the four terms.
   * - step_0 to step_6
     - weights
     - Each bit set from mid code with the top plates at half its step,
       so the step crosses zero.
   * - step_7 to step_9
     - weights
     - The code boundaries 640, 768 and 512, stepped one LSB about zero.
       Each step is the sum of the bits below plus that LSB step.
   * - C_top
     - weights
     - 10 fC put on each held top plate by a probe current.
   * - a2 to a5
     - sampler
     - Harmonic fit of the held samples of a 1.6 Vpp tone at 2.408 MHz,
       solved from the fifth order down, each with the sign of its part
       in phase with the fundamental.
   * - v_os
     - comparator
     - Offset search at the top plates.
   * - n_cmp
     - comparator_noise
     - ``.noise`` of the preamplifier with its latch load at the model's
       own temperature. The locked noise row is read at 85 C.

The model carries no settling error, reference droop or kickback. The
settle bench holds the MSB transition within 0.25 LSB before the strobe.
The sampler's polynomial is memoryless and fitted at 2.408 MHz, and the
ramp applies it unchanged. The switch's static nonlinearity is part of
both the sampler's terms and the null fit, so it is counted twice.

9. Test conditions
------------------

The benches drive the IP as a board would. Each input comes from an ideal
source behind 100 ohm. Each reference is an ideal source behind 25 ohm and
1 nH. The clock comes from 50 ohm with 0.2 ns edges. The supply is ideal.
The converter benches run the logic in ngspice through d_cosim with
Verilator, and delay every logic output by 0.80 ns, the routed logic's
clock pin to dac at slow_1p08V_125C with the 5 % derate. ngspice 45 runs
every deck on one thread with reltol=1e-4 and Gear integration. The
capacitor array is extracted by Magic with capacitance only and is
simulated in every bench of the converter. The other blocks are
simulated from their schematics, with estimated wire loads.

Every figure of this datasheet comes from one clean-clone CI run of
commit 3b4f2a8 (``.ci/run``, which builds everything and runs ``signoff
run`` on ``signoff/espsar.toml`` and ``signoff/cdac.toml``). It took
1426 s on 8 cores and ended with SIGNOFF PASS for both configurations.
The curves of section 6 were drawn from that run's folders.
