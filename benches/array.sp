espsar array bench
*----------------------------------------------------------------------
* array.sp  Bit steps of the capacitor array alone
*----------------------------------------------------------------------
* measure/array_bench.py fills in the $ names and runs this deck.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/sampler.spice
.include $ROOT/cells/comparator.spice
.options $OPTIONS

*--- Parameters ---------------------------------------------------------

.param vcm   = 0.6
.param high  = 1.0          ; Vrefp
.param low   = 0.2          ; Vrefn
.param edge  = 50p
.param first = $FIRST       ; the toggle
.param bit   = 9            ; the bit that toggles, set for each run
.param below = 0            ; bits under this start toggled in a boundary run
.param bias  = 0            ; differential top-plate start, set for each run

*--- Supply and held input -----------------------------------------------

vdd    vdd   0 {vdd}
vinp   inp_s 0 {vcm}
vinn   inn_s 0 {vcm}
rinp   inp_s vinp 100
rinn   inn_s vinn 100

*--- Top-plate load as in a decide cycle ------------------------------------

* The sampler is held open and the preamplifier is on, with its latch
* in reset.
vtrk   trk    0 0
vtrkb  trk_b  0 {vdd}
ven    en     0 {vdd}
vstb   strobe 0 0
xsampler vinp vinn top_p top_n p9g p6 n9g n6 trk trk_b vdd 0 sampler
xpreamp  top_p top_n en strobe cmp cmp_b vdd 0 comparator

*--- Bottom-plate drivers ------------------------------------------------------

* Each line is fed from its reference level through 300 ohm of rppd.
* The converter's drivers scale with the units of their line instead, and
* the steps are read 10 ns after the edge, when either has settled.
$DRIVERS

*--- Array ---------------------------------------------------------------------

xdut top_p top_n p9 p9g p8 p7 p6 p5 p4 p3 p2 p1 p0
+    n9 n9g n8 n7 n6 n5 n4 n3 n2 n1 n0 0 cdac

*--- One run a bit ----------------------------------------------------------------

* Each bit starts half its step above zero and ends half below, since
* the decisions that set a code boundary are taken there. A step from
* zero would pick up the voltage dependence of the preamplifier input.
* The two boundary runs flip the bit above a bridge against all bits
* below it, as the code steps from 63 to 64 or from 7 to 8.
.ic v(top_p)={vcm+bias/2} v(top_n)={vcm-bias/2}
.tran 10p $STOP

.control
$RUNS
.endc

.end
