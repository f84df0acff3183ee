// -----------------------------------------------------------------------------
// tdc_logic.sv  capture, decode and output of the converter
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tdc_logic (
    input  logic        ref_clk,
    input  logic        pd,
    input  logic        rst_n,
    input  logic [12:0] c,
    input  logic [31:0] f,
    output logic [7:0]  dout,
    output logic        valid,
    output logic        ovr,
    output logic        unr,
    output logic        sleep
);

  logic        gclk;
  logic        armed;
  logic [12:0] c_held;
  logic [31:0] f_held;
  logic [3:0]  tap;
  logic [5:0]  count;
  logic [7:0]  code;
  logic        code_ovr;
  logic        code_unr;

  // power-down and clock gate
  pd_sync sync (
      .ref_clk(ref_clk),
      .pd     (pd),
      .rst_n  (rst_n),
      .sleep  (sleep)
  );

  clock_gate gate (
      .clk   (ref_clk),
      .enable(~sleep),
      .gclk  (gclk)
  );

  // A rising edge let through the gate starts a conversion that sleep has not
  // touched, and its code is the one output on the next rising edge.
  always_ff @(posedge gclk or posedge sleep)
    if (sleep) armed <= 1'b0;
    else       armed <= 1'b1;

  // capture on the falling edge
  always_ff @(negedge gclk or posedge sleep)
    if (sleep) begin
      c_held   <= '0;
      f_held   <= '0;
    end else begin
      c_held   <= c;
      f_held   <= f;
    end

  // decode
  coarse_decode coarse (
      .c  (c_held),
      .tap(tap)
  );

  fine_count fine (
      .f    (f_held),
      .count(count)
  );

  combiner merge (
      .tap  (tap),
      .count(count),
      .first(c_held[0]),
      .last (c_held[12]),
      .code (code),
      .over (code_ovr),
      .under(code_unr)
  );

  // output on the next rising edge
  always_ff @(posedge gclk or posedge sleep)
    if (sleep) begin
      dout  <= '0;
      ovr   <= 1'b0;
      unr   <= 1'b0;
      valid <= 1'b0;
    end else begin
      dout  <= code;
      ovr   <= code_ovr;
      unr   <= code_unr;
      valid <= armed;
    end

endmodule
