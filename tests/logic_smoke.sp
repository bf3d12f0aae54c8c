SAR logic smoke test through d_cosim
*----------------------------------------------------------------------
* logic_smoke.sp  Frame and code check of sar_logic
*----------------------------------------------------------------------

*----------------------------------------------------------------------
* Parameters
*----------------------------------------------------------------------

.param vdd    = 1.08
.param period = 12.5n
.param tclk   = 0.2n
.param tcmp   = 0.1n

* Falling clock edge inside cycle c of frame n, with the first rising
* edge after reset at 2.5 periods
.func tfall(n, c) {(2 + 16*n + c)*period}

.csparam vdd    = {vdd}
.csparam period = {period}

.include ../rtl/sar_logic.spice

*----------------------------------------------------------------------
* Sources
*----------------------------------------------------------------------

* Rising edges cross half the supply at (k + 0.5) periods.
vclk  clk   0 pulse(0 {vdd} {period/2 - tclk/2} {tclk} {tclk} {period/2 - tclk} {period})

* Two rising edges in reset, released at 2 periods
vrst  rst_n 0 pwl(0 0 {2*period} 0 {2*period + tclk} {vdd})

* Codes 715 (1011001011) in frame 0 and 308 (0100110100) in frame 1.
* cmp moves at falling edges, and toggles in track and reset cycles as
* well, where the logic must ignore it.
vcmp  cmp   0 pwl(0 0
+ {tfall(0,0)}  0      {tfall(0,0)+tcmp}  {vdd}
+ {tfall(0,4)}  {vdd}  {tfall(0,4)+tcmp}  0
+ {tfall(0,5)}  0      {tfall(0,5)+tcmp}  {vdd}
+ {tfall(0,7)}  {vdd}  {tfall(0,7)+tcmp}  0
+ {tfall(0,9)}  0      {tfall(0,9)+tcmp}  {vdd}
+ {tfall(0,10)} {vdd}  {tfall(0,10)+tcmp} 0
+ {tfall(0,11)} 0      {tfall(0,11)+tcmp} {vdd}
+ {tfall(0,13)} {vdd}  {tfall(0,13)+tcmp} 0
+ {tfall(0,14)} 0      {tfall(0,14)+tcmp} {vdd}
+ {tfall(0,15)} {vdd}  {tfall(0,15)+tcmp} 0
+ {tfall(1,0)}  0      {tfall(1,0)+tcmp}  {vdd}
+ {tfall(1,1)}  {vdd}  {tfall(1,1)+tcmp}  0
+ {tfall(1,2)}  0      {tfall(1,2)+tcmp}  {vdd}
+ {tfall(1,3)}  {vdd}  {tfall(1,3)+tcmp}  0
+ {tfall(1,4)}  0      {tfall(1,4)+tcmp}  {vdd}
+ {tfall(1,5)}  {vdd}  {tfall(1,5)+tcmp}  0
+ {tfall(1,7)}  0      {tfall(1,7)+tcmp}  {vdd}
+ {tfall(1,9)}  {vdd}  {tfall(1,9)+tcmp}  0
+ {tfall(1,10)} 0      {tfall(1,10)+tcmp} {vdd}
+ {tfall(1,11)} {vdd}  {tfall(1,11)+tcmp} 0
+ {tfall(1,13)} 0      {tfall(1,13)+tcmp} {vdd}
+ {tfall(1,14)} {vdd}  {tfall(1,14)+tcmp} 0
+ {tfall(1,15)} 0      {tfall(1,15)+tcmp} {vdd}
+ {tfall(2,0)}  {vdd}  {tfall(2,0)+tcmp}  0)

*----------------------------------------------------------------------
* Device under test
*----------------------------------------------------------------------

xlogic clk rst_n cmp trk dec dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2
+ dac1 dac0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid sar_logic

*----------------------------------------------------------------------
* Control
*----------------------------------------------------------------------

.control
set num_threads=1
save clk rst_n cmp trk dec dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1
+ dac0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
tran 10p 440n 0 10p

let errors = 0
let half   = vdd/2
let low    = 0.1*vdd
let high   = 0.9*vdd

* Output timing and level
meas tran tclk_q trig v(clk) val=$&half rise=5 targ v(trk) val=$&half fall=1
meas tran trise  trig v(dac8) val=$&low rise=1 targ v(dac8) val=$&high rise=1
meas tran vhigh  find v(trk) at=20n
if tclk_q lt 0.80n or tclk_q gt 0.87n
  echo "error: clock to output $&tclk_q s"
  let errors = errors + 1
end
if abs(vhigh - vdd) gt 1m
  echo "error: high level $&vhigh V"
  let errors = errors + 1
end
if trise lt 40p or trise gt 60p
  echo "error: 10-90 % rise time $&trise s"
  let errors = errors + 1
end
echo "tclk_q = $&tclk_q"
echo "trise = $&trise"
echo "vhigh = $&vhigh"

* Output codes and unknown levels
let dac_code  = (v(dac9) gt vdd/2)*512 + (v(dac8) gt vdd/2)*256
+ + (v(dac7) gt vdd/2)*128 + (v(dac6) gt vdd/2)*64 + (v(dac5) gt vdd/2)*32
+ + (v(dac4) gt vdd/2)*16 + (v(dac3) gt vdd/2)*8 + (v(dac2) gt vdd/2)*4
+ + (v(dac1) gt vdd/2)*2 + (v(dac0) gt vdd/2)
let data_code = (v(data9) gt vdd/2)*512 + (v(data8) gt vdd/2)*256
+ + (v(data7) gt vdd/2)*128 + (v(data6) gt vdd/2)*64 + (v(data5) gt vdd/2)*32
+ + (v(data4) gt vdd/2)*16 + (v(data3) gt vdd/2)*8 + (v(data2) gt vdd/2)*4
+ + (v(data1) gt vdd/2)*2 + (v(data0) gt vdd/2)
let trk_bit   = v(trk) gt vdd/2
let dec_bit   = v(dec) gt vdd/2
let valid_bit = v(valid) gt vdd/2
let off_rail  = (abs(v(trk) - vdd/2) lt 0.4*vdd) + (abs(v(dec) - vdd/2) lt 0.4*vdd)
+ + (abs(v(valid) - vdd/2) lt 0.4*vdd)
+ + (abs(v(dac9) - vdd/2) lt 0.4*vdd) + (abs(v(dac8) - vdd/2) lt 0.4*vdd)
+ + (abs(v(dac7) - vdd/2) lt 0.4*vdd) + (abs(v(dac6) - vdd/2) lt 0.4*vdd)
+ + (abs(v(dac5) - vdd/2) lt 0.4*vdd) + (abs(v(dac4) - vdd/2) lt 0.4*vdd)
+ + (abs(v(dac3) - vdd/2) lt 0.4*vdd) + (abs(v(dac2) - vdd/2) lt 0.4*vdd)
+ + (abs(v(dac1) - vdd/2) lt 0.4*vdd) + (abs(v(dac0) - vdd/2) lt 0.4*vdd)
+ + (abs(v(data9) - vdd/2) lt 0.4*vdd) + (abs(v(data8) - vdd/2) lt 0.4*vdd)
+ + (abs(v(data7) - vdd/2) lt 0.4*vdd) + (abs(v(data6) - vdd/2) lt 0.4*vdd)
+ + (abs(v(data5) - vdd/2) lt 0.4*vdd) + (abs(v(data4) - vdd/2) lt 0.4*vdd)
+ + (abs(v(data3) - vdd/2) lt 0.4*vdd) + (abs(v(data2) - vdd/2) lt 0.4*vdd)
+ + (abs(v(data1) - vdd/2) lt 0.4*vdd) + (abs(v(data0) - vdd/2) lt 0.4*vdd)
* linearize makes a new plot, so the error count moves through a variable.
set timing_errors = $&errors
linearize dac_code data_code trk_bit dec_bit valid_bit off_rail
let errors = $timing_errors

* Reset state, one period after the first rising edge
let index = 1.0*period/10p
let reset_ok = trk_bit[index] eq 1 and dec_bit[index] eq 0
+ and dac_code[index] eq 512 and data_code[index] eq 0
+ and valid_bit[index] eq 0 and off_rail[index] eq 0
if not reset_ok
  echo "error: reset state"
  let errors = errors + 1
end

* Frame table, sampled 1 ns before the falling edge of each cycle
echo "frame cycle trk dec  dac data valid"
compose codes values 715 308
let expect_data = 0
let frame = 0
while frame < 3
  let cycle = 0
  while cycle < 16
    if frame eq 2 and cycle gt 1
      break
    end
    let index = floor(((2 + 16*frame + cycle)*period - 1n)/10p + 0.5)
    let code = 0
    if frame lt 2
      let code = codes[frame]
    end
    let expect_trk   = cycle le 2
    let expect_dec   = cycle ge 3 and cycle le 12
    let expect_valid = cycle eq 13
    let expect_dac   = 512
    if expect_dec
      let weight     = 2^(12 - cycle)
      let expect_dac = floor(code/(2*weight))*2*weight + weight
    end
    if cycle eq 13
      let expect_data = code
    end
    let got_trk   = floor(trk_bit[index] + 0.5)
    let got_dec   = floor(dec_bit[index] + 0.5)
    let got_dac   = floor(dac_code[index] + 0.5)
    let got_data  = floor(data_code[index] + 0.5)
    let got_valid = floor(valid_bit[index] + 0.5)
    let got_rail  = floor(off_rail[index] + 0.5)
    if got_trk ne expect_trk or got_dec ne expect_dec or got_valid ne expect_valid
+ or got_dac ne expect_dac or got_data ne expect_data or got_rail ne 0
      let errors = errors + 1
      echo "$&frame $&cycle $&got_trk $&got_dec $&got_dac $&got_data $&got_valid  error: expected $&expect_trk $&expect_dec $&expect_dac $&expect_data $&expect_valid, $&got_rail off rail"
    else
      echo "$&frame $&cycle $&got_trk $&got_dec $&got_dac $&got_data $&got_valid"
    end
    let cycle = cycle + 1
  end
  let frame = frame + 1
end

echo "errors = $&errors"
if errors eq 0
  echo "logic_smoke PASS"
  quit 0
else
  echo "logic_smoke FAIL"
  quit 1
end
.endc

.end
