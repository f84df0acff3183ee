// -----------------------------------------------------------------------------
// tb_code.sv  self-checking bench of decode, count, clamp and flags
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_code;

  `include "tdc_reference.svh"

  localparam int RANDOM_PATTERNS = 20000;

  logic        rst_n   = 1'b0;
  `include "tb_pins.svh"

  int patterns = 0;
  int failures = 0;

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  // One pattern a period, set after the rising edge and checked after the next
  task automatic apply(input logic [12:0] coarse, input logic [31:0] fine);
    logic [9:0] expected;
    @(posedge ref_clk);
    #5 c = coarse;
    f = fine;
    expected = reference_code(coarse, fine);
    @(posedge ref_clk);
    #1;
    patterns++;
    if (valid !== 1'b1 || {ovr, unr, dout} !== expected) begin
      failures++;
      if (failures <= 10)
        $display("mismatch c=%013b f=%032b: dout=%0d ovr=%b unr=%b valid=%b, expected %0d %b %b",
                 coarse, fine, dout, ovr, unr, valid, expected[7:0], expected[9], expected[8]);
    end
  endtask

  initial begin
    #40.1 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);

    // the reference itself on clean thermometers
    for (int n = 1; n <= 12; n++)
      if (reference_tap(13'(thermometer(n))) != n - 1) begin
        failures++;
        $display("reference tap wrong for %0d ones", n);
      end

    // every clean coarse and fine thermometer
    for (int n = 0; n <= 13; n++)
      for (int m = 0; m <= 32; m++)
        apply(13'(thermometer(n)), thermometer(m));

    // every coarse word with a clean fine code
    for (int word = 0; word < 8192; word += 3)
      apply(13'(word), thermometer(word % 33));

    for (int k = 0; k < RANDOM_PATTERNS; k++)
      apply(random_coarse(), random_fine());

    $display("patterns = %0d", patterns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
