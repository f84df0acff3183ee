// -----------------------------------------------------------------------------
// tb_reset.sv  unknown outputs after reset and power-down
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset;

  `include "tdc_reference.svh"

  logic        rst_n   = 1'b1;
  logic        ref_run = 1'b1;
  `include "tb_pins.svh"

  logic checking = 1'b0;
  int   samples  = 0;
  int   reset_unknown = 0;
  int   reset_wrong   = 0;

  always #(REF_PERIOD / 2) if (ref_run) ref_clk = ~ref_clk;

  // new codes from the analog core each period
  always @(posedge ref_clk) begin
    #5 c = random_coarse();
    f = random_fine();
  end

  // every output known, and idle while held
  initial begin
    #0.062;
    forever begin
      if (checking) begin
        samples++;
        if ((^{dout, valid, ovr, unr, sleep}) === 1'bx) begin
          reset_unknown++;
          if (reset_unknown <= 10)
            $display("unknown output at %0.3f ns: dout=%b valid=%b ovr=%b unr=%b sleep=%b",
                     $realtime, dout, valid, ovr, unr, sleep);
        end
        if ((!rst_n || pd) && (valid !== 1'b0 || sleep !== 1'b1)) begin
          reset_wrong++;
          if (reset_wrong <= 10)
            $display("not held at %0.3f ns: valid=%b sleep=%b", $realtime, valid, sleep);
        end
      end
      #0.125;
    end
  end

  initial begin
    // reset from power-up, ref running
    #0.1 rst_n = 1'b0;
    #0.5 checking = 1'b1;
    #100 rst_n = 1'b1;
    repeat (6) @(posedge ref_clk);

    // reset while converting, ref stopped during it
    #3.1 rst_n = 1'b0;
    @(negedge ref_clk) ref_run = 1'b0;
    #200 ref_run = 1'b1;
    #40 rst_n = 1'b1;
    repeat (6) @(posedge ref_clk);

    // power-down while converting, then reset inside it
    #7.1 pd = 1'b1;
    #80 rst_n = 1'b0;
    #50 rst_n = 1'b1;
    #30 pd = 1'b0;
    repeat (6) @(posedge ref_clk);

    $display("samples = %0d", samples);
    $display("reset_wrong = %0d", reset_wrong);
    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule
