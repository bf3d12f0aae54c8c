espsar comparator noise bench
*----------------------------------------------------------------------
* comparator_noise.sp  Preamp input-referred noise from .noise
*----------------------------------------------------------------------

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this figure is an estimate from a small-signal .noise
* of the preamp in decide cycles, with the StrongARM held in reset.

*--- Supply and controls ----------------------------------------------

vsupply  vdd      0        {vdd}
ven      en       0        {vdd}
vstrobe  strobe   0        0

*--- Top plates -------------------------------------------------------

* Plain sources hold the top plates, so the sampled kT/C of the array,
* which the budget counts apart, stays out of this figure.
vin      top_p    0        dc 0.6 ac 1
vref     top_n    0        dc 0.6

*--- Device under test ------------------------------------------------

xdut     top_p top_n en strobe cmp cmp_b vdd 0 comparator
cload_p  cmp      0        4f
cload_n  cmp_b    0        4f

* en high leaves the SR latch without a clear, so its state is set here.
.nodeset v(cmp)=0 v(cmp_b)={vdd}

*--- Resistor noise check ---------------------------------------------

* A load-sized rppd and a plain resistor, each behind a noiseless
* capacitor, must give the same noise per ohm.
vprobe   probe    0        dc 0 ac 1
cpoly    probe    poly     1p
xrpoly   poly     0        0        rppd     w=0.5u  l=40u  b=0
cplain   probe    plain    1p
rplain   plain    0        20k

*--- Measurement ------------------------------------------------------

.control
let f_check  = 100e3
let f_cin    = 10e6

* Results are declared in the constant plot, which every analysis sees.
let s_poly   = 0
let r_poly   = 0
let s_plain  = 0
let r_plain  = 0
let gain_dc  = 0
let rppd_noise_ratio = 0
let rppd_kohm = 0
let tau_ac_ns = 0
let noise_mv = 0
let load_p   = 0
let load_n   = 0
let bias_a   = 0
let bias_b   = 0
let load_noise_mv  = 0
let bias_noise_mv  = 0
let resistor_share = 0
let cin_ff   = 0

* rppd against a plain resistor
noise v(poly) vprobe lin 1 $&f_check $&f_check
let s_poly  = onoise_spectrum^2
let r_poly  = (onoise_spectrum/inoise_spectrum)/(2*pi*f_check*1e-12)
noise v(plain) vprobe lin 1 $&f_check $&f_check
let s_plain = onoise_spectrum^2
let r_plain = (onoise_spectrum/inoise_spectrum)/(2*pi*f_check*1e-12)
let rppd_noise_ratio = (s_poly/r_poly)/(s_plain/r_plain)
let rppd_kohm = r_poly/1e3

* Preamp gain and bandwidth
ac dec 20 1k 100g
let h = mag(v(xdut.amp_p) - v(xdut.amp_n))
let gain_dc  = h[0]
let h_corner = h[0]/sqrt(2)
meas ac f_corner when h=$&h_corner fall=1
let tau_ac_ns = 1e9/(2*pi*f_corner)

* Preamp noise
* The output noise is integrated from one FFT bin of the 4096-point
* record to far above the preamp pole, and referred to the input by the
* low-frequency gain.
noise v(xdut.amp_p, xdut.amp_n) vin dec 20 1k 100g 1000
let noise_mv = 1e3*onoise_total/gain_dc

* Resistor share
* The summary count makes ngspice keep each device's integrated noise.
* The r3_cmc totals carry a trailing space in their names, hence the
* quotes. A silent resistor model reads zero here.
let load_p = "onoise_total_n.xdut.xload_p.nr1 "
let load_n = "onoise_total_n.xdut.xload_n.nr1 "
let bias_a = "onoise_total_n.xdut.xrbias_a.nr1 "
let bias_b = "onoise_total_n.xdut.xrbias_b.nr1 "
let load_noise_mv  = 1e3*sqrt(load_p^2 + load_n^2)/gain_dc
let bias_noise_mv  = 1e3*sqrt(bias_a^2 + bias_b^2)/gain_dc
let resistor_share = (load_p^2 + load_n^2 + bias_a^2 + bias_b^2)/onoise_total^2

* Input capacitance
* The top plates are driven in antiphase, as the DAC moves them, so the
* figure for top_p holds the Miller part of the input pair's gate load.
alter vin acmag=0.5
alter vref acmag=0.5
alter vref acphase=180
ac lin 1 $&f_cin $&f_cin
let cin_ff = 1e15*abs(imag(i(vin)))/(2*pi*f_cin)/0.5

print rppd_noise_ratio rppd_kohm noise_mv load_noise_mv bias_noise_mv resistor_share gain_dc tau_ac_ns cin_ff
.endc

.end
