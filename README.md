# espsar

espsar is a 10-bit, 5 MS/s fully differential SAR ADC for the I/Q baseband
of a low-IF receiver, on IHP SG13G2 with sg13_lv MOS only. It runs from
1.08 to 1.32 V over -40 to 85 C. A pair of bootstrapped switches samples
the input on the top plates of a dual-split, three-section capacitor DAC
(sections of 4, 3 and 3 bits, two bridges, no termination dummy). Inverters
on the Vrefp and Vrefn rails drive the bottom plates, a resistively loaded
preamplifier and a StrongARM latch make one decision per bit clock, and a
synchronous SystemVerilog controller sequences each conversion in 16 clocks
of the 80 MHz bit clock (3 track, 10 decide, 3 reset).

```
 vinp ─[bootstrap P]─┬─ top_p ─┬─ CDAC P: 8 4 2 1 ─Cb1─ 4 2 1 ─Cb2─ 4 2 1
          ╳ dummies  │         │      bottom plates ◄─ drivers (Vrefp, Vrefn rails)
 vinn ─[bootstrap N]─┼─ top_n ─┼─ CDAC N (mirror)     ◄─ tracking group (2 Cu) ◄─ vin
                     └─ preamp ─ StrongARM ─ SR latch ─► cmp
 clk ─► clock receiver ─► SAR logic (d_cosim) ─► buffers ─► trk, strobe, dac[9:0]
                                           └─► data[9:0], valid
```

Every analog block exists as transistors, and the capacitor array is drawn,
extracted and put back into every bench of the converter. The other blocks
are simulated from their schematics. A timed real-number model takes its
parameters from block benches at each corner and gives the SNDR, and the
logic is checked around it and taken through the kit's stock OpenROAD flow.
The datasheet is `doc/datasheet.rst`. What is open is listed in
`signoff/pending`.

## 1 Results

The figures below come from one whole `.ci/run` of this tree in a clean
clone (section 8), except the power by block, from `make power-blocks`. Each names the bench that made it, and the last column
says which netlist of the capacitor array the bench ran. A bench is run
alone with `signoff sim signoff/espsar.toml BENCH --corner CORNER`.
Corners are tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V,
-40 C) and ff_cold (1.32 V, -40 C).

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Bench | Array |
|---|---|---|---|---|---|---|---|
| SNDR at 2.408 MHz, 1.6 Vpp, model (dB) | 59.85 | 59.36 | 60.11 | 60.40 | at least 56 | model | extracted |
| SFDR, model (dBc) | 71.8 | 73.3 | 76.4 | 76.0 | 72, stretch | model | extracted |
| ENOB, model (bits) | 9.65 | 9.57 | 9.69 | 9.74 | | model | extracted |
| Worst DNL and INL, model histogram (LSB) | +0.11, +0.38 | -0.26, +0.33 | -0.26, +0.54 | +0.35, +0.74 | | model | extracted |
| Missing codes, model histogram | 0 | 0 | 0 | 0 | | model | extracted |
| Model less transistors on the ramp, worst (LSB) | 0 | 1 | 1 | 1 | 1 | ramp | extracted |
| Ramp, worst endpoint-fit error (LSB) | 0.57 | 1.00 | 0.86 | 0.57 | 2 | ramp | extracted |
| Ramp, first and last code | 75, 948 | 77, 945 | 77, 946 | 71, 952 | | ramp | extracted |
| Input span (Vpp, differential) | 1.69 | 1.70 | 1.70 | 1.68 | at least 1.6 | weights | extracted |
| Input gain at the null, top plates over input | 0.867 | 0.870 | 0.869 | 0.864 | | weights | extracted |
| Bridge weight error, no mismatch (LSB) | 0.06 | 0.25 | 0.24 | 0.18 | | weights | extracted |
| Code-512 step, DNL at the MSB boundary (LSB) | +0.11 | -0.10 | -0.10 | +0.36 | | weights | extracted |
| MSB settling to 0.25 LSB from the clock edge (ns) | 2.84 | 3.82 | 3.98 | 2.42 | 5 | settle | extracted |
| Preamplifier output within 0.25 LSB (ns) | 3.66 | 4.34 | 4.27 | 3.32 | 4.9 (plan) | settle | extracted |
| Sampler THD at 2.408 MHz (dBc) | -69.7 | -69.5 | -82.5 | -72.6 | -67 (plan) | sampler | extracted |
| Bootstrap stress, held level (V) | 1.20055 | 1.29241 | 1.28991 | 1.32054 | 1.32 (plan), open at ff_cold | sampler | extracted |
| Switch gate drive at the end of track (V) | 1.04 | 0.94 | 0.94 | 1.12 | at least 0.9 (plan) | sampler | extracted |
| Held top plates, drift over a conversion (mV) | 0.017 | 0.021 | 0.018 | 0.015 | 0.36 (own) | held | extracted |
| Comparator delay at 1 mV overdrive (ns) | 0.52 | 0.96 | 0.94 | 0.31 | 3 | comparator | none |
| Largest overdrive behind that delay (mV) | 0.94 | 0.95 | 0.95 | 0.93 | 1 | comparator | none |
| Preamplifier gain | 8.2 | 6.7 | 7.7 | 10.1 | at least 6 (plan) | comparator | none |
| Comparator noise at 85 C, .noise estimate (mV rms) | 0.25 | 0.27 | 0.27 | 0.23 | 0.5 | comparator_noise | none |
| Load resistors' share of that noise (mV rms) | 0.19 | 0.27 | 0.27 | 0.14 | at least 0.03 | comparator_noise | none |
| Analog power at 5 MS/s, 1.6 Vpp input (uW) | 68.7 |  |  |  | 350 of 500 | power | extracted |
| Logic power, routed, typical library, 80 MHz (uW) | 194.0 | | | | | power | none |
| Total power at 5 MS/s (uW) | 262.7 |  |  |  | 500 | power | extracted |
| Logic: failures, unknown outputs after reset | 0, 0 | | | | 0, 0 | logic | none |
| Logic flow: setup and hold slack (ns), route violations | 0.114, 0.216, 0 | | | | at least 0, 0 | flow | none |

The model's figures come from its own block decks at each corner, on the
extracted array. The worst SNDR is 59.36 dB at ss_hot, so the stretch row
of 59 dB is met too, while the stretch SFDR of 72 dBc is missed at tt
(71.8 dBc), where the third harmonic that the model takes from the
sampler bench leads (failure note 51). The model's DNL and INL are taken
with its noise off; a perfect converter reads -0.016 LSB and at most
0.015 LSB there. The logic and flow rows bear no corner and are printed under tt.
The flow times its slow and fast libraries in one run: the setup slack is
the slow corner's and the hold slack the fast corner's.

The sampler's stress rows judge the level that two terminals of a
bootstrap device hold, outside the first 3 ns after each clock edge, and
apart from it an edge's excursion over 1.32 V against a kit inverter at
fan-out 4 in the same bench (doc/design_review.rst, after the table). At
ff_cold the supply is the limit itself, and three rows miss it by
microvolts: the held level (1.32054 V, an RC copy of `trk` pushed above
the supply), the time above 1.32 V in an edge window (2226 ps, the same
node) and the hold cascode's gate to drain (1.32002 V, the boosted gate
pushed 20 uV below ground by the moving input). They are open with three
recorded attempts each (failure note 50). No static current is spent on
any stress row.

The analog power at tt splits by block as below, from `make power-blocks`,
which runs the power bench's circuit with one supply source per block
(`benches/power_blocks.tcl` types that deck out from `benches/power.sp`
and `cells/espsar.spice`). The run of this tree read 68.7 uW in all.

| Block | Power at tt (uW) | Where it goes |
|---|---|---|
| Comparator | 46.6 | preamplifier bias while enabled, latch and SR latch |
| Buffers | 14.3 | clock receiver, track chain, strobe gate and logic buffers |
| References | 7.2 | bottom-plate charge of the array, through the drivers |
| Sampler | 0.65 | boot capacitor recharge and gate drive |
| Bottom-plate drivers, vdd | 0.003 | leakage only; they switch on the references |

The logic power, 194 uW, is over the plan's 150 uW. A run
of the flow script's power report with no input activity, outside CI,
read 143 uW, the clock pins of 27 flip-flops and the clock tree. The settle bench's operating point is still
reached through ngspice's transient fallback at one corner or more, as
signoff notes. The measured track starts after a 100 ns hold from that
point, which sets every node again (failure note 28).

The comparator noise is an estimate from `.noise` of the preamplifier with
its latch load at 85 C, because ngspice has no periodic noise analysis.
The sampler THD is read with the comparator off, as in track (failure note
11). The code-512 step is the DNL at the MSB boundary as a conversion
takes it, and the model weights bit 9 from it (failure note 38).

## 2 Mismatch

The rows below draw 20 fixed-seed mismatch samples at tt in the same run,
and the model's SNDR row draws 5, each with its block decks on the same
sample. The input range is half the full scale less the input-referred offset of
the sampler and comparator, from the range bench, which converts code 0
and code 1023 and runs the comparator bench on the same sample.

| Row | Mean | Worst | Limit | Bench |
|---|---|---|---|---|
| Bridge weight error, converter (LSB) | 0.12 | 0.41 | 1 | weights |
| Bridge weight error, array alone (LSB) | 0.13 | 0.27 | 1 | array (cdac.toml) |
| Comparator offset at the top plates (mV) | -0.09 | +11.9 | ±20 (own) | range |
| Comparator delay at 1 mV overdrive (ns) | 0.52 | 0.96 | 0.94 | 0.31 |
| Largest overdrive behind that delay (mV) | 0.94 | 0.95 | 0.95 | 0.93 |
| Preamplifier gain | 8.2 | 6.7 | 7.7 | 10.1 |
| Sampler THD at 2.408 MHz (dBc) | -69.8 | -69.4 | -67 (plan) | sampler |
| Sampler held offset (mV) | -0.010 | -0.146 | ±10 (own) | sampler |
| Input range, half full scale less offset (V) | 0.849 | 0.840 | at least 0.8 | range |
| SNDR at 2.408 MHz, model, 5 samples (dB) | 59.36 | 58.76 | at least 56 (own) | model |

The worst of each row is the sample furthest from its limit's side. The
comparator offset ranges from -6.2 to +11.9 mV over the 20 samples, and
the sampler offset from -0.10 to +0.11 mV.

## 3 Drawn capacitor array

`layout/cdac.tcl` draws the array in Magic with the kit's cap_cmim
generator. Both sides share one common-centroid array of 45 fF units. Rows
alternate between P and N, side N is side P turned by 180 degrees, and the
units of each bit are centred on the array. Both bridges sit inside the
array, a ring of grounded dummy units surrounds it, and the bottom-plate
lines run in the gaps between rows under grounded TopMetal1 shields, never
under another section's top plate. The plate sizes are read from
`cells/cdac.spice`, which is the LVS reference, and each bridge is drawn
as its formula's value less the capacitance extracted across it.

![Drawn capacitor array](doc/cdac_layout.png)

The picture is made by `make layout-picture` (KLayout). Blue is Metal4
(bottom-plate lines), green Metal5 (bottom plates), yellow MIM, red
TopMetal1 (top plates and shields) and purple TopMetal2 (top-plate trunks).

The boundary is a keep-out for the chip's metal on every layer: the
kit's metal fill is blocked inside it (NoMetFiller), 3 um past the dummy
rings and at the line and trunk ends, and the extraction that sizes the
bridges is taken with that block in place. Fill outside the boundary needs
no further distance; the `fill` bench below runs the kit's filler around
the array and reads how far Cp1 and Cp2 move. Magic writes no blockage
for the kit's Activ and GatPoly fill here, so that figure leaves them out
(failure note 45), and no active or poly fill may be placed inside the
boundary. The top-plate pins top_p and top_n are on TopMetal2 at the top
edge, 56 um apart and symmetric about the array's axis, where the
sampler and comparator are to sit. The bottom-plate lines end in Metal4
pins at the left edge (side P) and the right edge (side N), and vss is a
TopMetal1 pin.

`signoff run signoff/cdac.toml` signs the array off alone. It checks DRC
in the kit's deck and LVS, extracts the array with capacitance only, runs
the `array` bench, which drives the bottom plates through rppd source
resistors with real edges and loads the top plates with the sampler's off
switches and the preamplifier, and runs the project's own LU.b and
wide-metal spacing script (`layout/rules.py`). Its figures are below.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Bridge weight error, 20 samples at tt, mean and worst (LSB) | 0.13, 0.27 | 1 | array |
| Bridge weight error, no mismatch, tt / ss_hot / ss_cold / ff_cold (LSB) | 0.07 / 0.26 / 0.26 / 0.16 | | array |
| Cp1, each side (fF) | 13.1 | 22.3 (own) | array |
| Cp2, each side (fF) | 11.9 | 22.3 (own) | array |
| Wiring across Cb1, each side (fF) | 0.087, 0.088 | ±0.5 (own) | array |
| Wiring across Cb2, each side (fF) | 0.157, 0.158 | ±0.5 (own) | array |
| Top plate to the lower sections and low-bit lines (fF) | 0.078 | 0.1 (own) | array |
| Array's share of the top-plate parasitic, each side (fF) | 32.6, 32.5 | 33.5 (own) | array |
| Worst coupling between two bottom-plate lines (fF) | 13.8 (p8 to p7) | | array |
| Move of Cp1 or Cp2 with the kit's filler around the array (fF) | 0.000 | 0.5 | fill |
| LU.b violations, N+ areas examined | 0, 0 | 0 (own) | rules |
| Wide-metal spacing violations, gaps measured | 0, 102 | 0 (own) | rules |
| Area (um2) | 18,668 (130.0 x 143.6 um) | | lvs |

The extracted figures do not move with the corner, because the array is
extracted once. The bridge error without mismatch does, because the MIM
follows the capacitor corner while the wiring at the bridge nodes does
not. The array holds no diffusion, so the LU.b script finds nothing to
examine, and its stretch row says so. In the clean-clone CI run, DRC in
the kit's deck took 12 s, LVS 1 s and extraction 1 s, and the array's
sign-off ended with SIGNOFF PASS. The planted fault
`trunk_shield_missing.patch`, which leaves out the grounded Metal5 under
the top-plate trunks, is caught by the row of top-plate coupling to the
lower sections.

## 4 Model, logic and flow

The timed real-number model, `model/espsar_model.sv`, holds the sampler,
the array and the comparator as equations and runs them in the converter's
16-clock frame at 80 MHz. It runs in Icarus Verilog, which has real ports
and four-state values and needs no C++ build. The `model` bench runs the
weights, sampler, comparator and comparator_noise decks in its own folder
at each corner, writes the parameter file and prints which bench gave
each parameter. It then converts a coherent 4096-point record at bin 1973
(2.408 MHz) and 1.6 Vpp, splits the noise and distortion into a budget at
the input, and converts a ramp of 64 hits per code for the histogram. The
ramp bench runs the same model with its noise off on its own eight
sampled inputs, with parameters from its own block decks, and prints the
worst code difference. The equations and the source of every parameter
are in section 8 of the datasheet.

The `logic` bench runs `rtl/sar_logic.sv` in Icarus against the model's
front end and, beside it, the whole model on the same clock and input,
both noise-free, on 12,104 frames of edge and random inputs. It checks every
code against the model's noise-free decision and the frame's timing on
every clock. The reset test starts every flip-flop unknown, holds reset
with an unknown comparator input, and counts every unknown output bit on
every edge for three frames after reset.

`flow/sar_logic.tcl` runs the kit's stock OpenROAD flow on the logic
with sg13g2_stdcell at 80 MHz, with the slow and fast libraries and a 5 %
derate, and then times the routed result at both corners. The power bench
runs the same script again in its own folder and adds the logic's power
from the routed netlist at the typical library to the transistors' analog
power. The stated activity is half a toggle a cycle on the comparator
input, an upper bound, with reset static.

## 5 Crossings, the transistor sine and the long ramp

`make crossings` runs the shortest bench of each block at four corners
where the ranges cross (fast and hot at low and at high supply, and
passives against transistors). It is not part of CI. Its figures and
misses are in `doc/crossings.rst`; the run on this tree took 28 minutes
on one core and missed seven rows, none of which gates the sign-off.

`make sine` converts a coherent sine of 64 conversions near Nyquist
(2.4219 MHz, 1.6 Vpp) on transistors at each sign-off corner, with no
device noise, and the model with its noise off on the same sampled
inputs. It is not part of CI. The run on this tree took 26.5 minutes on
six cores, about 2200 to 2500 s of CPU a corner for the transistors.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| SNDR, transistors (dB) | 60.37 | 61.14 | 60.08 | 61.46 |
| SNDR, model with its noise off (dB) | 60.25 | 60.90 | 61.15 | 61.47 |
| Third harmonic, transistors (dBc) | -87.6 | -68.1 | -64.5 | -71.8 |
| Fitted sampling offset of the model (ns) | -0.10 | -0.19 | -0.19 | -0.08 |

The third harmonic misses the -70 dBc that was expected at ss_hot and
ss_cold, and the model lies 1.07 dB above the transistors at ss_cold. The
front end's held sample does not carry it (the sampler bench reads
-82.6 dBc of THD at ss_cold), and its cause is not located (failure note
53, `doc/crossings.rst` section 6).

`make ramp-long` converts a ramp of 64 inputs from -0.72 V to +0.72 V at
ss_cold, in eight slices of eight conversions, and splits the endpoint
error into a bow, a step at code 512 and the rest. Run on this tree before the preamplifier's bias change (failure note
32), it gave a worst error of 0.92 LSB, a step of +0.17 LSB at code 512,
a bow of -0.21 LSB, and a residue of 0.79 LSB, within the quantisation of
64 points. On the first drawn array the step was +0.57 LSB.

The held bench, which reads the drift of the held top plates over a
conversion, was also run by hand at the four crossings and read at most
0.021 mV, at ff_hot_high (`doc/crossings.rst`, section 3.4). The long ramp
was not run again after the model work, whose changes to the converter
are the logic's clock-to-output and the input read at the sources.

Not run yet: mismatch samples at any corner but tt, more than five
mismatch samples of the model, a noise row at -40 C (both noise rows run at 85 C, while the model bench
reads the noise at its corner's own temperature), and the ramp, power,
range and model benches at the crossings.

## 6 Ports

The IP has the ports below.

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | 1.6 Vpp differential at 0.6 V, from 100 ohm per side |
| vrefp, vrefn | input | 1.0 V and 0.2 V, decoupled by 10 pF each inside the IP |
| clk | input | 80 MHz bit clock |
| rst_n | input | reset, active low, synchronous to clk |
| data[9:0] | output | result, offset binary, 1023 at the positive end, held for one frame |
| valid | output | high for one clock in each frame, when a new code is registered on data; the first conversion after power-up is not valid, although valid is high for it, and must be discarded |
| vdd, vss | supply | 1.08 to 1.32 V, ground |

## 7 Building and testing

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim,
Verilator, Icarus Verilog, Magic with the SG13G2 kit, OpenROAD with Yosys
and the kit's stock flow scripts ($FLOW_HOME), tclsh, GNU make and Python 3
with numpy, pytest and the KLayout module (matplotlib only for the plots,
the KLayout program only for the layout picture). Only a run whose
last line is SIGNOFF PASS is signed off. Two commands do the work:

- `make` builds the netlists, the logic library and the array's GDS, and
  runs one conversion ramp at tt, which prints its codes and its rows. It
  fails only when the ramp did not convert.
- `make check` also runs the tests and `signoff run` whole on every
  configuration in signoff/, and prints each log when all have ended.
  On six cores or more the converter's sign-off runs on all but two of
  them, beside the tests and the block sign-offs in turn on the other two.

Besides the converter (`signoff/espsar.toml`) and the array
(`signoff/cdac.toml`), the sampler, the comparator and the bottom-plate
drivers each have a configuration of their own, which includes the
block's locked limits and runs one row on that block, loaded as in the
converter and with the drawn array: the front-end THD (`sampler.toml`),
the comparator delay (`comparator.toml`) and the MSB settling
(`cdac_driver.toml`). None of the three blocks is drawn yet, so signoff
holds each row to the schematic and reports it open, and the rows and
the layouts stand in `signoff/pending`.

`.ci/run` installs what is missing, prints the pending list and runs
`make check`. The tree holds one folder for each kind of source.

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit for each block, and the top level `espsar.spice` |
| layout | the array's Magic script, its picture and the own rule script |
| rtl | SAR logic, its d_cosim wrapper, the ngspice bridges, its testbench and reset test |
| model | timed real-number model and the testbench that converts a list of inputs |
| flow | the logic's flow script and constraints |
| benches | ngspice testbenches, and the crossings' corners and make rules |
| measure | measurement code run after the benches, product code with tests |
| signoff | sign-off configurations, the locked limits and the pending list |
| tests | measurement and rule tests, planted faults and test inputs |
| doc | datasheet, design review, failure notes, crossings and plots |

`cells/cdac.spice`, `cells/cdac_driver.spice`, `cells/buffers.spice` and
`benches/weights.sp` are typed out by the Tcl script of the same name beside
each, and say so. The other cells are hand-written.

## 8 Run time

The last clean-clone `.ci/run`, of commit 1e8c5e9 with an empty HOME,
took 1630 s (27 minutes 10 seconds) of wall time and 10,045 s of user CPU
on 8 cores. It ended with SIGNOFF OPEN for `signoff/espsar.toml`, open
only for the three sampler rows of failure note 50, SIGNOFF PASS for
`signoff/cdac.toml`, and SIGNOFF OPEN for the sampler, comparator and
driver configurations, each open only for its row on a block not yet
drawn. The converter's sign-off ran on six cores, its spec rows in 1503 s
and its three planted faults in 114 s. On the other two cores the tests
took 44 s, the rows of `signoff/cdac.toml` 202 s and its faults 62 s, and
the rows of the driver, comparator and sampler configurations 87, 100 and
112 s.

The figures of section 1 come from the earlier clean-clone run of commit
69e0925, which took 1789 s on 8 cores with the tests and the two
sign-offs of that tree side by side. One ramp bench run on one thread took
470 s of CPU at tt (its `cpu_s` figure), of which about 160 s is the
converter transient and the rest the block decks of the model's agreement.
The sampler deck holds 32 frames, about 64 s a run, and runs 41 times in
CI (failure note 54). `make crossings` took 28 minutes on one core and
`make sine` 26.5 minutes on six cores.

## 9 Converter waveforms at tt

The plot below is one frame of the ramp at tt from the CI run behind
section 1, made with `python3 -m measure.plot_waves` on the run folder
`build/signoff/espsar/spec/ramp/tt` from 240 ns to 460 ns. Track ends at
256.2 ns, when the decide enable rises and the top plates step by the
tracking group's return. Ten strobes follow, one in the low half of each
decide cycle, the first at 261.6 ns. The first decision clears the MSB,
and p9 and n9 cross at 268.8 ns. At every strobe the top-plate common
mode lies between 0.589 and 0.591 V, with short spikes at the
bottom-plate edges that are over before the strobe. Each decision is held
until the next strobe, and the enable falls at the edge that registers the
code. With both plate drives two stages deep (G9), the
common-mode spike of the top plates at the MSB transition is 97 mV at
ss_cold in the settle bench (`top_cm_spike_mv`), against 0.78 V before.

![One frame of the ramp at tt](doc/waves_tt.png)

## 10 References

- A 14-bit High Speed 125MS/s Low Power SAR ADC using Dual Split Capacitor
  DAC Architecture in 90nm CMOS Technology, sections III.B to III.E
  (bootstrapped switch, cross-coupled sampler, split DAC, comparator).
- Design of Successive Approximation Analog to Digital Converter with
  Modified DAC, sections II and III (bottom-plate inverters, latched
  comparator).
