//----------------------------------------------------------------------
// espsar_model.sv  Timed real-number model of the converter
//----------------------------------------------------------------------

`timescale 1ns / 1ps

//======================================================================
// Front end: sampler, capacitor array and comparator
//======================================================================

module espsar_front (
  input  logic       trk,
  input  logic       strobe,
  input  logic [9:0] dac,
  input  real        vin,
  output logic       cmp
);

  localparam int         BITS     = 10;
  localparam logic [9:0] MID_CODE = 10'b1000000000;
  localparam real        BOLTZMANN = 1.380649e-23;

  // Parameters from the block benches, all differential
  real gain;                 // top plates over input at the null (weights)
  real offset;               // held offset at the top plates, V (weights)
  real curvature [2:3];      // static input polynomial, V^(1-k) (weights)
  real distortion [2:5];     // input polynomial at 2.408 MHz, V^(1-k) (sampler)
  real step [0:BITS-1];      // top-plate step of each bit, V (weights)
  real comparator_offset;    // V at the top plates (comparator)
  real comparator_noise;     // V rms at the top plates (comparator_noise)
  real top_cap;              // F on each top plate (weights)
  real temperature;          // C

  // Run switches
  bit  ktc_on, comparator_noise_on, ideal_steps;
  bit  sampler_distortion_on, static_transfer_on;
  int  seed;

  real held;                 // top-plate differential at the end of track
  real decision_level;       // top plates less the comparator offset, last strobe

  //--------------------------------------------------------------------
  // Parameter file
  //--------------------------------------------------------------------

  localparam int COUNT = 12 + BITS;

  function automatic string parameter_name(input int index);
    case (index)
      0: return "gain";
      1: return "offset_v";
      2: return "a2";
      3: return "a3";
      4: return "a4";
      5: return "a5";
      6: return "comparator_offset_v";
      7: return "comparator_noise_v";
      8: return "top_cap_f";
      9: return "temperature_c";
      10: return "transfer2";
      11: return "transfer3";
      default: return $sformatf("step%0d_v", index - 12);
    endcase
  endfunction

  task automatic load_parameters(input string path);
    int    file, index;
    string name;
    real   value;
    real   values [0:COUNT-1];
    bit    seen [0:COUNT-1];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "espsar_front: cannot open %s", path);
    for (index = 0; index < COUNT; index++) seen[index] = 0;
    while ($fscanf(file, "%s %f\n", name, value) == 2) begin
      for (index = 0; index < COUNT && parameter_name(index) != name; index++);
      if (index == COUNT) $fatal(1, "espsar_front: unknown parameter %s", name);
      if (seen[index]) $fatal(1, "espsar_front: %s given twice", name);
      seen[index] = 1;
      values[index] = value;
    end
    if (!$feof(file)) $fatal(1, "espsar_front: unreadable line in %s", path);
    $fclose(file);
    for (index = 0; index < COUNT; index++)
      if (!seen[index]) $fatal(1, "espsar_front: no %s in %s", parameter_name(index), path);

    gain              = values[0];
    offset            = values[1];
    for (int k = 2; k <= 5; k++) distortion[k] = values[k];
    comparator_offset = values[6];
    comparator_noise  = values[7];
    top_cap           = values[8];
    temperature       = values[9];
    curvature[2]      = values[10];
    curvature[3]      = values[11];
    for (int k = 0; k < BITS; k++) step[k] = values[12 + k];
    if (!(gain > 0.0) || !(top_cap > 0.0)) $fatal(1, "espsar_front: gain and top_cap must be positive");
  endtask

  initial begin
    string path;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "espsar_front: no +parameters=FILE");
    load_parameters(path);
    ktc_on              = !$test$plusargs("no_ktc");
    comparator_noise_on = !$test$plusargs("no_comparator_noise");
    ideal_steps         = $test$plusargs("ideal_steps");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    // The sampler's polynomial holds the whole front-end distortion at
    // 2.408 MHz, the static curvature included, so the two never add. A
    // slow input takes the static curvature from the nulls alone.
    sampler_distortion_on = !$test$plusargs("no_distortion") && !$test$plusargs("no_sampler_distortion");
    static_transfer_on    = !$test$plusargs("no_distortion") && $test$plusargs("static_transfer");
    if (sampler_distortion_on && static_transfer_on)
      $fatal(1, "espsar_front: +static_transfer needs +no_sampler_distortion");

    // Equal binary steps of the same full scale
    if (ideal_steps) begin
      real lsb;
      lsb = 0.0;
      for (int k = 0; k < BITS; k++) lsb += step[k] / (2.0 ** BITS - 1.0);
      for (int k = 0; k < BITS; k++) step[k] = lsb * 2.0 ** k;
    end
  end

  //--------------------------------------------------------------------
  // Seeded noise
  //--------------------------------------------------------------------

  // Box-Muller on the seeded $random stream
  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  //--------------------------------------------------------------------
  // Equations
  //--------------------------------------------------------------------

  function automatic real distorted(input real v);
    real out = v;
    if (static_transfer_on)
      for (int k = 2; k <= 3; k++) out += curvature[k] * v ** k;
    if (sampler_distortion_on)
      for (int k = 2; k <= 5; k++) out += distortion[k] * v ** k;
    return out;
  endfunction

  // Top plates with the array at a code: every bit set above mid code
  // pulls them down by its step
  function automatic real top_plate(input real sample, input logic [9:0] code);
    real v = sample;
    for (int k = 0; k < BITS; k++)
      v -= (real'(code[k]) - real'(MID_CODE[k])) * step[k];
    return v;
  endfunction

  // Noise-free successive approximation on a held sample
  function automatic logic [9:0] code_of(input real sample);
    logic [9:0] code = '0;
    for (int k = BITS - 1; k >= 0; k--) begin
      code[k] = 1'b1;
      if (!(top_plate(sample, code) > comparator_offset)) code[k] = 1'b0;
    end
    return code;
  endfunction

  function automatic real sample_of(input real v);
    real kt_c = 2.0 * BOLTZMANN * (temperature + 273.15) / top_cap;
    return gain * distorted(v) + offset + (ktc_on ? $sqrt(kt_c) * gaussian() : 0.0);
  endfunction

  always @(negedge trk) held = sample_of(vin);

  always @(posedge strobe) begin
    decision_level = top_plate(held, dac) - comparator_offset
                   + (comparator_noise_on ? comparator_noise * gaussian() : 0.0);
    cmp <= decision_level > 0.0;
  end

endmodule

//======================================================================
// Converter: frame timing around the front end
//======================================================================

module espsar_model (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vin,
  output logic [9:0] data,
  output logic       valid
);

  // A frame of 16 clocks: track in 0 to 2, bits 9 to 0 in 3 to 12,
  // code out at the start of 13, reset in 13 to 15
  localparam int FRAME      = 16;
  localparam int FIRST_BIT  = 3;
  localparam int LAST_BIT   = 12;

  int         cycle;
  logic       trk, dec, cmp;
  logic [9:0] dac;
  logic       strobe;

  // Decisions are taken half a clock after each DAC move
  assign strobe = dec & ~clk;

  espsar_front front (.trk(trk), .strobe(strobe), .dac(dac), .vin(vin), .cmp(cmp));

  // The bit under trial takes the decision, and the next bit is set
  int         next;
  logic [9:0] code;

  always_comb begin
    next = (cycle + 1) % FRAME;
    code = dac;
    if (cycle >= FIRST_BIT && cycle <= LAST_BIT) begin
      code[LAST_BIT - cycle] = cmp;
      if (cycle < LAST_BIT) code[LAST_BIT - cycle - 1] = 1'b1;
    end
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      cycle <= 0;
      trk   <= 1'b1;
      dec   <= 1'b0;
      dac   <= 10'b1000000000;
      data  <= '0;
      valid <= 1'b0;
    end else begin
      cycle <= next;
      trk   <= next < FIRST_BIT;
      dec   <= next >= FIRST_BIT && next <= LAST_BIT;
      dac   <= (cycle == LAST_BIT || next < FIRST_BIT) ? 10'b1000000000 : code;
      valid <= cycle == LAST_BIT;
      if (cycle == LAST_BIT) data <= code;
    end
  end

endmodule
