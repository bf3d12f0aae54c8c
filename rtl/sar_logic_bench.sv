//----------------------------------------------------------------------
// sar_logic_bench.sv  SAR logic checked against the real-number model
//----------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_logic_bench;

  localparam real        PERIOD       = 12.5;
  localparam int         FRAME        = 16;
  localparam int         FIRST_BIT    = 3;
  localparam int         LAST_BIT     = 12;
  localparam int         VALID_CYCLE  = 13;
  localparam logic [9:0] MID_CODE     = 10'b1000000000;
  localparam int         RESET_CLOCKS = 3;
  localparam int         SHOWN        = 10;     // failure lines printed
  localparam real        MARGIN       = 0.1;    // LSB either side of a transition
  localparam real        SPAN         = 1.2;    // random span over the full scale

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  real        vin   = 0.0;
  logic       trk, dec, cmp, strobe, valid;
  logic [9:0] dac, data;
  logic [9:0] model_data;
  logic       model_valid;

  // The converter gates the strobe the same way
  assign strobe = dec & ~clk;

  sar_logic dut (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .trk   (trk),
    .dec   (dec),
    .dac   (dac),
    .data  (data),
    .valid (valid)
  );

  espsar_front front (.trk(trk), .strobe(strobe), .dac(dac), .vin(vin), .cmp(cmp));

  espsar_model reference (.clk(clk), .rst_n(rst_n), .vin(vin), .data(model_data), .valid(model_valid));

  always #(PERIOD / 2) clk = ~clk;

  //--------------------------------------------------------------------
  // Failure count
  //--------------------------------------------------------------------

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("failure: %s", message);
  endtask

  //--------------------------------------------------------------------
  // Inputs
  //--------------------------------------------------------------------

  real inputs [$];
  int  edge_frames;
  int  random_frames;
  int  seed = 7;
  real lsb;                  // mean step at the top plates, V

  // Top-plate level at which the decision on a trial code flips
  function automatic real threshold(input logic [9:0] code);
    return front.comparator_offset - front.top_plate(0.0, code);
  endfunction

  // Input that holds a top-plate level, valid with distortion off
  function automatic real input_at(input real level);
    return (level - front.offset) / front.gain;
  endfunction

  function automatic real uniform();
    return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endfunction

  task automatic add_transition(input int code);
    inputs.push_back(input_at(threshold(code) - MARGIN * lsb));
    inputs.push_back(input_at(threshold(code) + MARGIN * lsb));
  endtask

  task automatic make_inputs();
    real bottom, top, middle, width;
    lsb = 0.0;
    for (int k = 0; k < 10; k++) lsb += front.step[k] / 1023.0;

    // Full-scale ends, just inside and outside them, and zero
    bottom = threshold(10'd1) - lsb;
    top    = threshold(10'd1023) + lsb;
    inputs.push_back(input_at(bottom));
    inputs.push_back(input_at(bottom - MARGIN * lsb));
    inputs.push_back(input_at(bottom - 4.0 * lsb));
    inputs.push_back(input_at(top));
    inputs.push_back(input_at(top + MARGIN * lsb));
    inputs.push_back(input_at(top + 4.0 * lsb));
    inputs.push_back(0.0);

    // Every code transition, bridge boundaries included
    for (int code = 1; code < 1024; code++) add_transition(code);
    edge_frames = inputs.size();

    // Seeded random inputs over and beyond the full scale
    middle = (input_at(bottom) + input_at(top)) / 2.0;
    width  = SPAN * (input_at(top) - input_at(bottom));
    for (int index = 0; index < random_frames; index++)
      inputs.push_back(middle + width * (uniform() - 0.5));
  endtask

  //--------------------------------------------------------------------
  // Frame counter of the bench
  //--------------------------------------------------------------------

  // Cycle 0 is the clock after a reset edge, as in the model
  int cycle       = 0;
  int frame       = 0;
  bit resetting   = 1'b0;
  bit started     = 1'b0;
  int frames      = 0;       // frames whose code was checked
  int next_input  = 0;
  int frame_input = -1;      // input sampled in this frame

  always @(posedge clk) begin
    started   <= 1'b1;
    resetting <= !rst_n;
    cycle     <= !rst_n ? 0 : (cycle + 1) % FRAME;
    if (rst_n && cycle == FRAME - 1) frame <= frame + 1;
  end

  // The next input is applied 1 ns after the sample is taken
  always @(posedge clk) begin
    if (rst_n && cycle == FIRST_BIT - 1) begin
      frame_input = next_input;
      #1;
      next_input++;
      if (next_input < inputs.size()) vin = inputs[next_input];
    end
  end

  //--------------------------------------------------------------------
  // Strobes
  //--------------------------------------------------------------------

  int strobes = 0;

  always @(posedge strobe) strobes++;

  //--------------------------------------------------------------------
  // Checks, 1 ns after each falling edge
  //--------------------------------------------------------------------

  logic [9:0] last_dac;
  logic [9:0] last_data;
  logic       decision;

  function automatic string where();
    if (resetting) return $sformatf("frame %0d cycle %0d (reset)", frame, cycle);
    return $sformatf("frame %0d cycle %0d", frame, cycle);
  endfunction

  task automatic check_cycle();
    bit         decide;
    int         bit_index;
    logic [9:0] expected_dac;
    logic [9:0] expected_code;

    decide = !resetting && cycle >= FIRST_BIT && cycle <= LAST_BIT;

    // Frame timing
    if (trk !== (cycle < FIRST_BIT) || dec !== decide || valid !== (!resetting && cycle == VALID_CYCLE))
      fail($sformatf("%s: trk %b dec %b valid %b, expected %b %b %b", where(), trk, dec, valid,
                     cycle < FIRST_BIT, decide, !resetting && cycle == VALID_CYCLE));
    if (strobes != (decide ? 1 : 0))
      fail($sformatf("%s: %0d strobes, expected %0d", where(), strobes, decide ? 1 : 0));
    strobes = 0;

    // Trial codes: mid code outside the decisions, then one new bit a cycle
    if (decide) begin
      bit_index = LAST_BIT - cycle;
      expected_dac = MID_CODE;
      if (cycle > FIRST_BIT) begin
        expected_dac = last_dac;
        expected_dac[bit_index + 1] = decision;
        expected_dac[bit_index] = 1'b1;
      end
    end else
      expected_dac = MID_CODE;
    if (dac !== expected_dac)
      fail($sformatf("%s: dac %b, expected %b", where(), dac, expected_dac));
    last_dac = dac;
    decision = cmp;

    // Codes against the model's own decision on the held sample
    if (!resetting && cycle == VALID_CYCLE) begin
      expected_code = front.code_of(front.held);
      if (data !== expected_code)
        fail($sformatf("%s: code %0d, the model decides %0d on %.6f V held from input %0d (%.6f V)",
                       where(), data, expected_code, front.held, frame_input, inputs[frame_input]));
    end else if (resetting && data !== 10'd0)
      fail($sformatf("%s: data %0d, expected 0", where(), data));
    else if (!resetting && data !== last_data)
      fail($sformatf("%s: data moved from %0d to %0d between valid pulses", where(), last_data, data));
    last_data = data;

    // Cycle for cycle against the model
    if (data !== model_data || valid !== model_valid)
      fail($sformatf("%s: data %0d valid %b, the model gives %0d %b", where(), data, valid, model_data, model_valid));
    if (trk !== reference.trk || dec !== reference.dec || dac !== reference.dac)
      fail($sformatf("%s: trk %b dec %b dac %b, the model gives %b %b %b", where(), trk, dec, dac,
                     reference.trk, reference.dec, reference.dac));
  endtask

  always @(negedge clk) begin
    #1;
    if (started) begin
      check_cycle();
      if (!resetting && cycle == VALID_CYCLE) begin
        frames++;
        if (frame_input == inputs.size() - 1) finish();
      end
    end
  end

  //--------------------------------------------------------------------
  // Run
  //--------------------------------------------------------------------

  task automatic finish();
    $display("edge_frames = %0d", edge_frames);
    $display("random_frames = %0d", random_frames);
    $display("frames = %0d", frames);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    if (!$value$plusargs("random=%d", random_frames)) random_frames = 4000;

    // The front reads its parameters at time zero
    #1;
    make_inputs();
    vin = inputs[0];

    repeat (RESET_CLOCKS) @(posedge clk);
    rst_n <= 1'b1;

    // A second reset, in the middle of the decisions of the first random frame
    wait (frame_input == edge_frames);
    while (cycle != 7) @(posedge clk);
    rst_n <= 1'b0;
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
  end

  // Stops a run whose frames never complete
  initial begin
    #2;
    #((inputs.size() + 4) * FRAME * PERIOD);
    fail($sformatf("the run stopped after %0d frames of %0d inputs", frames, inputs.size()));
    finish();
  end

endmodule
