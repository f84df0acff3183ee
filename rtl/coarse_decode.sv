// -----------------------------------------------------------------------------
// coarse_decode.sv  tree decode of the coarse thermometer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module coarse_decode (
    input  logic [12:0] c,
    output logic [3:0]  tap
);

  // Same bits in the same order as the analog tree mux, so that a bubble
  // steers both to the same tap.
  assign tap = c[6] ? (c[9] ? (c[10] ? (c[11] ? 4'd11 : 4'd10) : 4'd9)
                            : (c[7]  ? (c[8]  ? 4'd8  : 4'd7)  : 4'd6))
                   : (c[3] ? (c[4]  ? (c[5]  ? 4'd5  : 4'd4)  : 4'd3)
                            : (c[1]  ? (c[2]  ? 4'd2  : 4'd1)  : 4'd0));

endmodule
