Design failures
===============

Each entry gives the failure as it was seen, its cause and the fix. Open
failures are also rows of ``signoff/pending``.

1. Weight steps taken from a large top-plate swing
--------------------------------------------------

The first weights bench toggled every bit from one held input of +0.4 V.
The MSB came out 4 LSB heavier than the sum of the lower bits. The
switch junctions and the preamplifier gate capacitance vary with the
top-plate voltage, so a step measured far from the common mode carries
that variation. The decisions that set a code boundary are all taken with
the top plates near the common mode, where the variation acts on the
sampled input and not on the weights. The bench now samples a new input
for every bit, so that each step crosses zero from +step/2 to -step/2,
and the steps then agree with binary weights to 0.1 %.

2. First reading inside the tracking-group return
-------------------------------------------------

With the toggle 1 ns after the end of track, the reading before the
toggle caught the tracking group returning to its references, and the
LSB step read 12 % low. The toggle now comes 8 ns into the hold.

3. Gain depends on the preamplifier state at the sampling instant
-----------------------------------------------------------------

With the decide enable held high, the weights bench gave an input gain of
0.883, against 0.858 when the enable follows the converter (low in track,
high in hold). The charge under the preamplifier gates depends on whether
the tail is on. The weights bench now drives the enable as the logic does.

4. Differential measures on subcircuit nodes
--------------------------------------------

``.meas ... find v(xdut.top_p,xdut.top_n)`` stopped ngspice with "no such
vector". Differential measures on hierarchical nodes are written with
``par('v(a)-v(b)')``.

5. One time column for each vector
----------------------------------

``wrdata`` wrote a time column beside every vector of the ramp bench, so
the decoder refused the file for its column count. The ramp deck sets
``wr_singlescale``.

6. Systematic comparator offset of 0.27 mV
------------------------------------------

The three-input NAND of the SR latch loaded one StrongARM output more than
the other. A matching always-on device in the other NAND evens the loads,
and the offset fell to about 0.08 mV.

7. Preamplifier gain below 6 at ss_hot
--------------------------------------

The resistively loaded preamplifier reaches a gain of 6.2 at tt but 5.07
at ss_hot. At the 0.35 V of drain-source voltage that 1.08 V leaves, the
input pair's own output conductance limits the gain, and a sweep of sizes
and currents at ss_hot gave at most 5.7. The delay and noise rows are
still met there. A cascode on the input pair, biased from a tap of the
bias resistor, removes that limit, and the gain is now 7.3 at ss_hot. The
preamplifier's input capacitance then came out at 21 to 39 fF per top plate
when measured with the plates driven in antiphase, far above the 13 fF
first estimated, because the estimate left out the Miller part.

8. Boot capacitor bottom plate below ground
-------------------------------------------

``trk_b`` leads ``trk``, so the bottom plate of the boot capacitor floated
while the switch gate charged and reached -0.42 V at the start of track.
A local slow inverter of ``trk`` now holds the bottom plate until the
switch is off.

9. Gate to top-plate stress at switch turn-on
---------------------------------------------

The held value can lie 0.8 V from the new input, and the first cut put
1.34 V from gate to top plate at turn-on. The device that lifts the boot
capacitor onto the input was slowed, and the stress fell to 1.17 V.

10. Bootstrap stress over 1.32 V at ff_cold
-------------------------------------------

At switch-off the cascode of the gate pull-down saw 1.59 V from gate to
source for about 50 ps, because the device below it pulls its source low
while the gate is still boosted. A pair of devices now grounds the boot
capacitor's bottom plate at the start of hold, which pulls the gate down
by the input before the cascoded path takes over, and the cascode no longer
appears among the worst pairs. Two causes remain at ff_cold. The ``ctl``
node overshoots to 1.42 V at the rising edge of ``trk``, and the slow
inverter that releases the bottom plate dips to -0.09 V. ``stress_v`` is
1.42 V at ff_cold against 1.32 V. Notes 21 to 23 close it.

11. Sampler distortion read with the preamplifier enabled
---------------------------------------------------------

With the comparator as the sampler's load and its enable high in hold, the
held differential showed -52 dBc at tt. The enabled input pair takes a gate
charge that depends on the full held differential. No decision sees that
state, because the DAC has brought the top plates near the common mode
before every strobe. The sampler bench now holds the comparator off, as in
track, and reads -76 dBc at ff_cold. The part of the preamplifier's charge
that does reach the decisions is in the ramp bench.

12. Logic library build
-----------------------

vlnggen names its output after the first source that ends in ``.v``, and
it exits with status 0 when Verilator fails. The wrapper is linked in
under a ``.v`` name, and the make rule checks that the library exists.
ngspice also runs on with every logic output at 0 when it cannot open the
library, so the ramp bench fails on that message and on a missing frame.

13. No operating point with the logic bridges
---------------------------------------------

The ramp at ss_cold and the power bench at tt stopped with "Transient op
failed, timestep too small" after gmin and source stepping had failed. Both
now start from zero with ``uic``. Reset and the warm-up frame cover the
power-up, and the ramp bench ignores a track edge before the reset release.

14. Strobe kick taken for preamplifier settling
-----------------------------------------------

The first settle bench strobed the comparator after the MSB transition, and
the StrongARM's kick on the preamplifier outputs read as 8 ns of settling
at ss_hot. The clock now stays high after the launching edge, so the
preamplifier settles undisturbed, and the bench reads 3.8 ns. The sampled
input was also moved so that the residue after the transition is near
zero, where the preamplifier is linear.

15. Power bench at half the full-scale amplitude
------------------------------------------------

The power bench drove sin(0.6, ±0.2 V) on each side, which is 0.8 Vpp
differential, while its comment claimed 1.6 Vpp. The amplitude parameter
had been halved twice, once for the differential and once for each side.
The bench now gives the peak of each side (0.4 V), derives the tone from
bin 1973 of a 4096-point record at the frame rate, and prints the source's
differential swing as ``input_vpp`` (1.6 at tt). The analog power at tt
is 69.7 uW with the full swing.

16. Comparator delay read above 1 mV of overdrive
-------------------------------------------------

The comparator bench set its input 1.07 mV from the offset found by the
search, so every decision behind ``comparator_delay`` had 1.04 to 1.07 mV
of overdrive. The input now lies 0.95 mV from the offset, which leaves
room for the search residue and the kickback, and alternates in sign as
before. The bench prints the largest overdrive, which is 0.93 to 0.95 mV
over the four corners, and the row ``comparator_overdrive`` holds it to
1 mV.

17. Sampler bench operating point by transient fallback
-------------------------------------------------------

In hold the top plates and the array's bridge nodes connect only to
capacitors and off devices, so they have no DC path, and ngspice reached
an operating point only through its transient fallback. The bench now
starts from zero with ``uic``. A 100 ns hold precedes the first track,
which charges the boot capacitors and settles the rest, and the first
frame is not scored.

18. Resistor noise not shown
----------------------------

The comparator noise figure relied on the rppd loads making noise in
``.noise``, and nothing showed that they did. The noise analysis now keeps
each device's integrated noise, and the bench prints the two loads' share
as ``load_noise_mv``, which the row ``comparator_load_noise`` holds above
0.03 mV at 85 C. At tt the loads give 0.155 mV of the 0.24 mV
input-referred total, and all four resistors 41 % of the noise power.
The per-device totals of the r3_cmc model carry a trailing space in their
vector names, so the deck quotes them.

19. The main make target failed after a good conversion
-------------------------------------------------------

``make`` printed the eight codes of the ramp at tt and then stopped with
make's ``Error 1``, because ``signoff sim`` exits non-zero while any row of
the bench, here ``model_agreement``, is unmeasured. The ramp rule now
judges the run by the ramp rows themselves: it prints the codes and the
rows, fails when no ramp row was measured, and otherwise ends with
status 0.

20. Mid-scale step at the slow corners
--------------------------------------

The first cut's eight-conversion ramp erred by up to 1.26 LSB at ss_cold,
with a jump across code 512. A ramp of 64 conversions at ss_cold on the
first drawn array (``make ramp-long``) gave 0.89 LSB at worst, a step of
+0.57 LSB at code 512 and a bow of -0.18 LSB, with the rest inside the
quantisation. Sixteen conversions 0.33 LSB apart about mid-scale then
showed code 511 only 0.55 LSB wide at ss_cold and 0.69 LSB at tt.

The comparator is not the cause. Every decision of those conversions
follows the sign of the top-plate differential to within 0.1 mV, the top
plates have settled to 10 uV at the first strobe, and no decision leaves
a charge behind that the next strobe sees. The top plates themselves
move by only 0.55 LSB from code 512 to code 511, so the error is in the
array's weights. A weights-bench frame that steps the array from code 512
to 511 about zero gave the same -0.45 LSB, and the same again with the
MSB line's edge delayed 1.5 ns behind the others, so the error is static
and not the 0.4 V common-mode spike that the drivers' skew puts on the
top plates at the transition.

The weight of the bridged sections depends on Cp1 and Cp2 against the
unit, and the MIM moves with the capacitor corner while the wiring does
not. The weights bench's single MSB step, taken across 0.37 V, had hidden
this behind the voltage dependence of the top-plate load and read the
MSB boundary at +0.78 LSB. On the final tree the boundary reads -0.01 LSB
at tt, -0.20 LSB at ss_hot and ss_cold and +0.22 LSB at ff_cold, each
close to the first bridge's own error at that corner, and the long ramp's
step at code 512 is +0.17 LSB. The weights bench now prints
the boundaries at codes 512, 768 and 640 as taken in a conversion, so that
the model carries what remains.

21. Clock pins beyond the rails
-------------------------------

With the bootstrap's own pairs repaired, ``trk`` still reached 1.348 V and
-19 mV at ff_cold from the Miller coupling of the clock inverters, and
every gate on the pin saw that to its bulk. More capacitance on the pin
only scaled the overshoot down. A 40 kohm rppd between ``trk`` and
``trk_b`` and a weak sink on ``trk`` hold both pins about 20 mV inside
the rails. One current serves both phases, because it always flows from
the high pin to the low one, and it costs about 45 uW at tt.

22. Held nodes pushed past a rail by their holder's gate edge
-------------------------------------------------------------

The gate and cascode nodes went to -7 mV when their pull-down released
them, ``mid`` to +13 mV when its keeper turned off, and the boot capacitor
charged to exactly vdd read 1.3200047 V after the charge pumped in by the
edges. Resizing the holders moved these by a few mV but never removed
them. The nodes now rest on a clock pin's inside level or on an RC copy of
it, the boot capacitors charge from a supply 4 to 9 mV below vdd, and the
devices whose wells faced the opposite rail moved their wells.

23. Sampling instant moved by a late pull-down
----------------------------------------------

With the gate pull-down ending on ``trk`` alone, the sampler THD fell to
-59 dBc. For inputs below about 0.7 V only that chain turns the switch
off, so the sampling instant moved with the input. A fast pull-down to
ground, armed by an RC copy of ``trk`` for the first ns of hold, restores
-72.8 dBc at the worst of the eight corners and crossings. Released too
early, the same stack gave -54 to -62 dBc, which set its 62 kohm delay
resistor.

24. Last unit of each array row without its fringe
--------------------------------------------------

Each top-plate strip of the first drawn array stopped at the centre of its
last plate, so that unit lost the strip's fringe to its own bottom-plate
rim (0.55 fF against 0.63 fF). With bit 6 at a row end, the first bridge
boundary read -0.164 LSB. The strips now run on over the last rim, and the
boundary reads -0.023 LSB at tt.

25. Bridge link coupled to the other side
-----------------------------------------

The first link from a bridge to its section, 1 um wide in the middle of a
channel, coupled ``mid_p`` to the N side's bit-6 plate by 0.29 fF. A
0.4 um link beside the grounded ring, with the line of bit 6 nearest its
row, cut this to 0.16 fF, about 0.03 LSB.

26. Cp1 over the budget with full shields
-----------------------------------------

Shields over the whole gap, 1.9 um from both rows, raised Cp1 to 14.3 fF,
above the plan's 0.3 Cu (13.5 fF). The shields now end just past the
lines, which gives 12.6 fF. Left open, the empty middle gap coupled
``low_p`` to ``low_n`` by 0.62 fF, so it carries a narrow shield of its
own, and Cp2 is 11.9 fF.

27. MSB settling slowed by the drawn lines
------------------------------------------

On the extracted array the MSB settled in 4.65 ns at ss_cold against
3.29 ns on the schematic, and the preamplifier output in 5.56 ns against
the 4.9 ns budget. Neighbouring bottom-plate lines couple by 19 to 33 fF
over their long parallel runs, and at the MSB transition bits 9 and 8
move in opposite directions, so the bit-8 line was first pushed above
Vrefp and fell about 1 ns late. The bottom-plate drivers and their gate
buffers are now half again as wide, and the settle bench reads 3.36 ns
and 4.23 ns at ss_cold.

28. Settle bench without a hold before its track
------------------------------------------------

The settle bench tracked from time zero. The reworked bootstrap charges
its capacitors only in hold, so the switch never turned fully on, the top
plates held -51 mV instead of -431 mV at ss_bcs, and at ss_cold the
residue after the MSB transition was 74 LSB, which saturated the
preamplifier. The bench now takes its operating point in track, holds
from 4 ns to 100 ns, and then tracks as the converter does.

29. Crossings run on the array's schematic
------------------------------------------

The first crossing runs used the schematic netlists. Once the array was
drawn, its schematic carried no wiring while its bridges were sized for
the extracted Cp1 and Cp2, and the bridge rows read about 2 LSB at every
crossing. ``make crossings`` now runs the extracted array, as the sign-off
does, and reads 0.07 to 0.35 LSB.

30. Own rule script gave no figures
-----------------------------------

The first ``rules`` bench named no cell and did not read
``$SIGNOFF_NETLIST``, and signoff printed no figure for it. A command
bench must name its cell, so the script takes the netlist and compares
its MIM count and area with the GDS.

31. A gap between wide lines hidden by shielding
------------------------------------------------

KLayout's space check shields an edge pair behind a third shape by
default, which hid a gap between two wide lines in a test layout. The
wide-metal script turns shielding off. One case, a neighbour that jogs
along a wide line, is still misjudged by the script and stays in the tests
as a listed miss.

32. Preamplifier gain below 6 at ff and 85 C
--------------------------------------------

The crossings showed a preamplifier gain of 4.0 at ff, 1.08 V and 85 C,
and 5.3 to 5.8 at ff with 1.32 V. Each load carried five times the bias
current through a fifth of the bias resistor's squares, so the output
common mode sat at the bias diode's gate-source voltage, which is lowest
at ff and 85 C, where the tail node is highest. The input pair and
cascode were left with under 0.2 V between them and both went into
triode. The cascode gate now comes from a diode on the tail node, the
mirror diode sits under a copy of that diode so the mirror ratio stays
near 10 when the tail leaves saturation, and a larger bias resistor puts
the output common mode at 0.5 to 0.76 V. The gain is 6.5 to 10.1 at the
four corners and the four crossings.

33. Bridges sized for the budgeted parasitics
---------------------------------------------

When the array was first extracted, its schematic's wire loads were
removed but the bridges still carried the plan's budgeted Cp1 and Cp2.
The weights bench at tt then read -1.86 LSB at the first bridge boundary.
``cells/cdac.tcl`` now sizes each bridge from the extracted Cp1 and Cp2
and takes off the capacitance extracted across it, and the array bench
reads 0.04 LSB at tt.

34. Fast gate pull-down racing the base drop
--------------------------------------------

Once the gate pull-down was armed for the first ns of hold, it pulled
``gate`` down before ``base`` had fallen, and ``gate`` to ``mid`` reached
1.343 V at ff_cold and 1.356 V at ss_cold. Made slower, the stack let
``base`` fall ahead of ``gate``, and ``gate`` to ``base`` reached 1.323 to
1.334 V at ff_wcs. ``xmdrop`` grew from 2 um to 3 um, so that ``base``
falls first, and the armed stack was set at two 2 um devices, which act
as one 1 um device. ``mid`` is parked on ``trk`` in track, so it starts
the hold at the same level on every frame.

35. Model fed the input at the pins
-----------------------------------

The first agreement run at tt put the model 3 LSB off the transistors at
both ends of the ramp, and the model spanned 0.5 % fewer codes. The ramp
bench handed the model the differential input at the IP pins at the
falling edge of track, while the weights bench reads the input gain
against the sources behind the 100 ohm. At the sampling edge the sampler
kicks the pins by about 0.4 % of the input, so the two gains differed by
that much. A staircase input, steady through each track, gave the same
codes, which ruled out the ramp's motion. The ramp now records the
sources, and the model lands within 1 LSB at the four corners.

36. Logic clock-to-output without the clock tree
------------------------------------------------

The d_cosim model of the logic and the settle bench delayed every logic
output by 0.43 ns, the flip-flop's clock to output at slow_1p08V_125C.
The routed logic adds 0.35 ns of clock tree in front of it, 0.79 ns in
all with the 5 % derate, so every converter bench was faster than the
silicon by a third of a nanosecond in each bit cycle. Both now use
0.80 ns, read from the flow.

37. Sampler harmonics solved one order at a time
------------------------------------------------

The model's input polynomial first took each term from its own harmonic
alone. The fifth-order term also feeds the third harmonic, by 5/16 of
A^5, and at tt it cancelled most of it, so the model read h3 at
-87 dBc against -73 dBc in the sampler bench. The terms are now solved
from the fifth order down, and each harmonic of the model matches the
bench's.

38. Top bits weighted by their single steps
-------------------------------------------

At ss_cold the model's ramp histogram read a DNL of +1.8 LSB at code 512,
while the weights bench read -0.20 LSB at that boundary. The model took
bit 9's weight from its single step, which swings the top plates from
-0.37 V to +0.37 V, where their load differs from the one near zero at
which the decisions are taken. Bits 7 to 9 now take their weights from
the code-boundary steps, each the sum of the bits below plus the
one-LSB step measured about zero.

39. Model run files over the block decks' logs
----------------------------------------------

The model's budget runs named their files after the error they add, and
the runs called ``weights`` and ``comparator_noise`` wrote over the logs
of the block decks of the same name in the run folder. Nothing read
those logs afterwards in that run, but a later look at them found model
output. Model runs now write ``model_*`` files.

40. Planted faults that stopped their benches
---------------------------------------------

The first fault planted for the model drew both boot capacitors 3.5 um on
a side, about 19 fF. At tt the model read 44.7 dB SNDR, but at 1.08 V the
switches no longer tracked, the weights bench found no null and the model
bench stopped, and at tt its ramp histogram never reached code 0. signoff
counts a stopped bench as no catch, so the fault failed. It was replaced
by preamplifier loads drawn 5 um long, which the comparator noise row
catches at every corner and which brings the model to 52.7 dB at ss_hot.
In the same run the null frames' check of 8 LSB of residue stopped the
weights bench under the swapped tracking enable, which the full-scale row
had caught before. A residue of tens of LSB is now read and fitted, and
only one over 128 LSB marks the record as garbled.

41. Bandwidth capacitor below the smallest MIM
----------------------------------------------

The preamplifier's differential capacitor ``xcap_amp`` was 1 x 1 um,
under the kit's least MIM width of 1.14 um (MIM.a) and least area of
1.3 um2 (MIM.f), so it could not be drawn. It is now 1.15 x 1.15 um,
about 2.2 fF against 1.7 fF. ``signoff sim`` at ss_cold then read
0.27 mV of comparator noise at 85 C, a delay of 0.94 ns at 1 mV and a
preamplifier settling time of 4.71 ns, against 0.28 mV, 0.94 ns and
4.60 ns before.

42. Top-plate common mode moved by the plate drivers
----------------------------------------------------

At the MSB transition the top-plate common mode jumped by 182 mV at
ss_cold (``settle``, figure ``top_cm_spike_mv``). The P plates took one
inverter more from the logic than the N plates, and that skew was taken
for the cause. With both paths at two stages (a pass gate stands for the
P side's first inverter) the logic edges met within 50 ps, but the spike
grew to 202 mV. The plates themselves were the cause: the NMOS that pulls
a plate to vrefn has its source at 0.2 V and its body on vss, so it has
0.88 V of drive at 1.08 V against the PMOS's 1.0 V from vrefp, and an N
plate crossed mid-swing 0.78 ns after its gate, a P plate 0.19 ns after.
The NMOS grew from 0.45 to 0.70 um a unit, and the buffers with it.
The balance moves with the supply, because the NMOS drive follows vdd
and the PMOS drive does not, so no single ratio removes the spike at
every corner. The table gives ``signoff sim`` figures of the settle bench
before and after. The old cells ran at tt and ff_cold in a copy of the
tree, and at ss_cold with the new ``xcap_amp`` alone. ss_hot was not run
before the change.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Common-mode spike, before (mV)
     - 36
     -
     - 182
     - 96
   * - Common-mode spike, after (mV)
     - 89
     - 64
     - 99
     - 173
   * - Preamplifier settling, before (ns)
     - 3.30
     -
     - 4.71
     - 3.08
   * - Preamplifier settling, after (ns)
     - 3.50
     - 3.68
     - 2.89
     - 3.21

The ratio was set for the slow corners, where the preamplifier settling
row has the least margin.

43. Top-plate trunks over the wiring row
----------------------------------------

Both trunks were first brought to pins 8 um apart at the top centre of
the array. The array's share of the top-plate parasitic rose from 27.1
to 35.9 fF, over the 33.5 fF row, because the fringe of a TopMetal2
trunk is about 0.07 fF/um. The grounded Metal5 under the trunk is now
kept only where the trunk crosses the bottom-plate lines, which saved
0.7 fF. The horizontal run lies above the top dummy ring, over no other
net, and the pins sit over the first and last unit columns, 56 um apart.
The share is now 32.6 fF.

44. Kit fill seen as no capacitance
-----------------------------------

Magic gives shapes on the kit's fill layers no capacitance, while they
still screen the substrate, so the first filled extraction read Cp1
0.49 fF lower with the fill block and 3.1 fF lower without it. The fill
check now moves metal fill to the drawing layers, where each square is
a floating net, and counts it as grounded, which bounds the shift from
above. Without the block that reads +10.8 fF on Cp1.

45. Active and poly fill extracted as transistors
-------------------------------------------------

Moved to the drawing layers, the kit's Activ and GatPoly fill formed
1188 sg13_lv_nmos and failed the match. Magic writes no blockage for
those two layers here, so the array does not keep them out. The fill
check takes that fill out of its copy, so the fill figure leaves out
Activ and GatPoly fill, and the README says so.

46. Fill bench without the run's extraction
-------------------------------------------

signoff refused the first fill bench's figures, because the bench never
read the extracted netlist of the run. The bench now holds the filled
copy against that netlist. In the planted fault's copy of the tree the
extraction folder could not be made relative to the tree, so it is
passed as an absolute path.

47. Tracking group switched through a dead band
-----------------------------------------------

The group's transmission gate (1 um NMOS, 2 um PMOS, bulks on the rails)
nearly turned off near mid-rail at ss_cold, about 115 kohm at 0.55 V, so
the group's bottom plates lagged a fast input and the held charge carried
odd harmonics: the transistor sine at ss_cold read HD3 -61.8 dBc. No
block bench drove the group with a moving input. Each group plate is now
switched by one 1 um NMOS in the sampler, on the boosted gate and the
input, like the top-plate switch, and the sampler bench drives the group
through its own inverters and the real trk and trkg chain
(``group_ron`` gives the resistance over the input range).

48. Group plates kicked at track start
--------------------------------------

The group's inverters let go of the plates before the boosted gate turns
their switches on, and in that gap the top plates, already moving to the
new input, pulled the floating plates up to 0.3 V past it. 21 fF of MIM
on each group plate line holds the kick under the limit; the sampler
bench's THD, with the capacitors in place, is the check that they do not
slow the group too much.

49. Static current spent on the stress row
------------------------------------------

A resistor across the clock pins, a sink on ``trk`` and a drop on the
boot supply drew about 45 uW only to keep a clock edge's overshoot off
the stress row. They are gone. The row now judges the level a terminal
pair holds apart from the edges, and an edge's excursion against a kit
inverter at fan-out 4 in the same bench (architecture, section 6). The
``trk`` edge overshot 40 mV at ff_cold against 26 mV for the inverter,
because its last stage drove little: 20 fF of MIM on ``trk`` and a
long-channel second lead stage bring it under the reference.

50. Held level microvolts over 1.32 V at ff_cold
------------------------------------------------

At ff_cold the supply is 1.32 V, the limit itself, so a node that rests
on a rail reads over the limit as soon as any current pushes it past
the rail. Two such currents remain in the sampler.

- ``trk_rc``, the RC copy of ``trk`` on the xmarm gates, rests up to
  0.54 mV above the supply in track. xmarm's source floats in track and
  creeps up through xmarm for the whole phase, and its coupling drives
  a few nA into the 62 kohm. This is ``sampler_stress`` at 1.32054 V
  and the 2226 ps of ``sampler_stress_time``, the RC's tail lying above
  1.32 V through the 3 ns edge window.
- In hold the input, moving at up to 6 mV/ns, couples through the
  overlaps of the switch and the group switches into the boosted gate,
  which rests on ``trk`` through xmoff1 and xmrest, about 1 kohm. The
  gate dips about 20 uV below ground, so the cascode's gate to drain
  reads 1.32002 V (``sampler_cascode_hold``).

Three attempts at the first, all run at ff_cold: an ideal resistor and
capacitor in place of the rppd and MIM, and a CMOS delay in place of the
RC, left ``trk_rc`` 0.4 to 0.8 mV above the supply. A minimum PMOS that
parked xmarm's source on ``trk_rc`` in track held ``trk_rc`` 2 uV under
the supply and brought the held level to 1.32002 V, but the parked
source, now at the supply when ``trk_b`` rises, was kicked to 1.408 V at
hold start, 65 mV past the reference inverter's overshoot, so
``sampler_stress_edge`` failed; it was taken out again. Two attempts at the second, run
on two frames at ff_cold: a 2 um xmrest in place of 1 um took the dip
from 17.6 to 11.1 uV, and a 3.8 fF MIM from the other input onto each
boosted gate, which cancels the differential coupling, to 0.47 uV, still
below ground, at the cost of load on the boosted gate; neither went in.
Neither can reach zero: a node held on a rail through any resistance
moves past it by the coupled current times that resistance, and resting
the gate above ground would need a bias current or a rest level that
leaves the switch leaking at the lowest input. The three rows
stay open at ff_cold with these figures; at ss_cold, where the supply is
1.08 V, the held level is 1.290 V and no time is spent above 1.32 V.

51. Held top plates drifting on the held-off comparator
-------------------------------------------------------

With the group driven, the sampler bench read -68.3 dBc at tt, against
-73.3 dBc when its plates sat on the references, and the figure did not
move with the group switch's width (0.35 to 2 um), its plate capacitor
(0 to 60 fF), ideal references, the trk chain's loads or the old pin
loads, all tried at tt. At hold start the group plates jump from the
input to the references and step the held top plates. The comparator,
held off in this bench, has its input pair's sources floating, and they
follow that step slowly: at tt about 3 nA flows between the comparator's
input and the top plate 12.5 ns into hold and 1.3 nA at 50 ns, moving
the held plate by 0.2 to 0.4 mV over 100 ns, towards the common mode.
Read at 12.5 ns and 25 ns in place of 6.25 ns the THD fell to -67.6 and
-66.8 dBc, and a trkg falling about 2 ns later raised it to -72.2 dBc.
The converter enables the comparator in hold, so its input pair does
not float there. The bench keeps the comparator off and the read at
half a bit cycle, as note 11 explains, so its figure holds this drift,
and the model, which takes its polynomial from this bench, carries it
as well; the transistor sine (``make sine``) is the figure without it.

52. No operating point with the group on the boosted gates
----------------------------------------------------------

The settle and held benches took their operating point in track, which
ngspice reached only through its transient fallback. With the group
switches on the boosted gates the fallback failed too at ss_cold
("timestep too small"), and both benches gave no figure. They now start
from zero with uic, as the sampler, weights, range, ramp and power
benches do, and the hold before the measured track charges the boot
capacitors and sets every node. The settle bench at ss_cold then read
3.98 ns for the MSB and 4.27 ns for the preamplifier, against 3.71 and
4.05 ns before the group moved.

53. Third harmonic of the transistor sine at ss_cold
----------------------------------------------------

With the group on the boosted gates, ``make sine`` read HD3 -64.5 dBc at
ss_cold and -68.1 dBc at ss_hot on transistors, against -61.8 dBc at
ss_cold before, while the sampler bench reads -82.6 dBc of THD at ss_cold
and the model -73.6 dBc of HD3. The error is not the front end's held
sample. A copy of the tree with a later decide enable read -65.6 dBc, so
it is not the preamplifier's turn-on either. The cause is not located;
the settling of the preamplifier and references between decisions at
ss_cold, which the model takes as complete, is the next place to look
(doc/crossings.rst, section 6).

54. Clean-clone CI over 30 minutes
----------------------------------

With the group driven, the sampler deck took about 128 s a run against
80 s before, and it runs 37 times in CI: 24 times in its own bench and
once in each model and ramp run, for their parameters. The first clean
clone of this tree spent 1732 s on the converter's rows alone, 32.6
minutes before the array's sign-off. Also, two planted faults no longer
applied, and the group's fault stopped the weights bench's post, which
signoff does not count as a catch. The sampler deck now holds 32 frames,
the least its harmonic fit takes, the group's fault is judged by
``sampler_thd``, which it misses by 15 to 31 dB at every corner, and
``make check`` runs the two sign-offs side by side. That clean clone took
30 minutes 3 seconds; ``make check`` now also runs the tests beside the
sign-offs. With 32 frames the
sampler's THD read -69.7, -69.5, -82.5 and -72.6 dBc at tt, ss_hot,
ss_cold and ff_cold, against -68.3, -69.0, -82.6 and -72.3 dBc with 64;
the spread is the drift of note 51, which is not a harmonic of the input.

55. Ramp time-out with five sign-offs side by side
--------------------------------------------------

With the sampler, comparator and driver configurations added, ``make
check`` first started all five sign-offs and the tests side by side,
each on every core. The load stayed near 17 on 8 cores, and the ramp at
tt ran past its 15-minute time-out, so ``ramp_inl``, ``ramp_inl_tt`` and
``model_agreement`` gave no value. The converter's sign-off now takes all
but two cores, and the tests and the block sign-offs run in turn on the
other two. The next clean clone took 27 minutes 10 seconds and every
row gave its value. The time-out was left as it was.
