//----------------------------------------------------------------------
// model_bench.sv  Converts a list of inputs with the model
//----------------------------------------------------------------------

`timescale 1ns / 1ps

module model_bench;

  localparam real PERIOD = 12.5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        vin = 0.0;
  logic [9:0] data;
  logic       valid;

  real inputs [$];
  int  converted = 0;
  int  next_input = 0;
  int  out;

  espsar_model dut (.clk(clk), .rst_n(rst_n), .vin(vin), .data(data), .valid(valid));

  always #(PERIOD / 2) clk = ~clk;

  //--------------------------------------------------------------------
  // Inputs, one differential value a frame
  //--------------------------------------------------------------------

  initial begin
    string path;
    int    file;
    real   value;
    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "model_bench: no +inputs=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_bench: cannot open %s", path);
    while ($fscanf(file, "%f\n", value) == 1) inputs.push_back(value);
    if (!$feof(file)) $fatal(1, "model_bench: unreadable line in %s", path);
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "model_bench: %s holds no input", path);

    if (!$value$plusargs("codes=%s", path)) $fatal(1, "model_bench: no +codes=FILE");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "model_bench: cannot write %s", path);

    vin = inputs[0];
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
  end

  // The next input is applied just after each sample is taken
  always @(negedge dut.trk) begin
    #1;
    next_input++;
    if (next_input < inputs.size()) vin = inputs[next_input];
  end

  //--------------------------------------------------------------------
  // Codes
  //--------------------------------------------------------------------

  always @(negedge clk) begin
    if (rst_n && valid) begin
      if ($isunknown(data)) $fatal(1, "model_bench: unknown code at %t", $realtime);
      $fdisplay(out, "%0d", data);
      converted++;
      if (converted == inputs.size()) begin
        $fclose(out);
        $display("frames = %0d", converted);
        $finish;
      end
    end
  end

endmodule
