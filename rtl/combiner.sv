// -----------------------------------------------------------------------------
// combiner.sv  coarse and fine merge with clamp and range flags
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module combiner #(
    parameter int FINE_OFFSET = 8
) (
    input  logic [3:0] tap,
    input  logic [5:0] count,
    input  logic       first,
    input  logic       last,
    output logic [7:0] code,
    output logic       over,
    output logic       under
);

  logic [8:0] raw;

  assign raw   = {1'b0, tap, 4'b0000} + {3'b000, count};
  assign under = ~first;
  assign over  = first & last;

  always_comb
    if (under)                  code = 8'd0;
    else if (over)              code = 8'd255;
    else if (raw < FINE_OFFSET) code = 8'd0;
    else                        code = 8'(raw - 9'(FINE_OFFSET));

endmodule
