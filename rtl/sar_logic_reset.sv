//----------------------------------------------------------------------
// sar_logic_reset.sv  Unknown outputs of the SAR logic after reset
//----------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_logic_reset;

  localparam real PERIOD       = 12.5;
  localparam int  FRAME        = 16;
  localparam int  RESET_CLOCKS = 4;
  localparam int  FRAMES       = 3;      // checked after reset
  localparam int  SHOWN        = 10;     // unknown lines printed

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp   = 1'bx;
  logic       trk, dec, valid;
  logic [9:0] dac, data;
  logic       strobe;

  int seed = 11;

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

  always #(PERIOD / 2) clk = ~clk;

  //--------------------------------------------------------------------
  // Comparator
  //--------------------------------------------------------------------

  // The bench drives cmp itself rather than through espsar_front, so no
  // parameter file is needed and cmp can be made harsher than any
  // comparator. It takes a seeded random bit at each strobe and is
  // unknown again 1 ns after the next rising edge, so the logic sees a
  // known cmp only where it may use one.
  assign strobe = dec & ~clk;

  always @(posedge strobe) cmp = $random(seed);

  always @(posedge clk) begin
    #1;
    cmp = 1'bx;
  end

  //--------------------------------------------------------------------
  // Output check, 1 ns after every clock edge
  //--------------------------------------------------------------------

  // With a synchronous reset the outputs must be known from the first
  // rising edge that sees rst_n low, so the count starts at that edge.
  int unknown_outputs = 0;
  int unknown_edges   = 0;
  int edges           = 0;
  bit counting        = 1'b0;

  task automatic check_outputs();
    logic [22:0] outputs;
    int          unknown;
    outputs = {trk, dec, dac, data, valid};
    unknown = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if ($isunknown(outputs[index])) unknown++;
    if (unknown > 0 && ++unknown_edges <= SHOWN)
      $display("unknown: %0d bits at %.2f ns, trk %b dec %b dac %b data %b valid %b",
               unknown, $realtime, trk, dec, dac, data, valid);
    unknown_outputs += unknown;
    edges++;
  endtask

  always @(posedge clk or negedge clk) begin
    #1;
    if (counting) check_outputs();
  end

  //--------------------------------------------------------------------
  // Run
  //--------------------------------------------------------------------

  initial begin
    // Every flop starts unknown, or the test proves nothing
    #1;
    if ({trk, dec, dac, data, valid} !== 23'bx)
      $fatal(1, "sar_logic_reset: outputs are known before the first clock edge");

    @(posedge clk);
    counting = 1'b1;
    repeat (RESET_CLOCKS - 1) @(posedge clk);
    rst_n <= 1'b1;

    repeat (FRAMES * FRAME) @(posedge clk);
    #2;
    $display("edges = %0d", edges);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
