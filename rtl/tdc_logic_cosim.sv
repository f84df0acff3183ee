// -----------------------------------------------------------------------------
// tdc_logic_cosim.sv  vector pins of the logic for ngspice d_cosim
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tdc_logic_cosim (
    input  logic [0:15] controls,
    input  logic [0:31] fine,
    output logic [0:11] results
);

  // The Icarus shim of ngspice carries at most 32 bits a port and gives the
  // first node of a port to its leftmost bit. The vectors therefore ascend,
  // and the inputs are split in two: ref, pd, rst_n, c0 to c12, then f0 to f31.
  logic [12:0] c;
  logic [31:0] f;
  logic [7:0]  dout;

  for (genvar i = 0; i < 13; i++) begin : coarse_pins
    assign c[i] = controls[3 + i];
  end

  for (genvar i = 0; i < 32; i++) begin : fine_pins
    assign f[i] = fine[i];
  end

  for (genvar i = 0; i < 8; i++) begin : code_pins
    assign results[i] = dout[i];
  end

  tdc_logic core (
      .ref_clk(controls[0]),
      .pd     (controls[1]),
      .rst_n  (controls[2]),
      .c      (c),
      .f      (f),
      .dout   (dout),
      .valid  (results[8]),
      .ovr    (results[9]),
      .unr    (results[10]),
      .sleep  (results[11])
  );

endmodule
