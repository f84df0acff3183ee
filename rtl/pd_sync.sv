// -----------------------------------------------------------------------------
// pd_sync.sv  power-down synchroniser on the falling edge of ref
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pd_sync (
    input  logic ref_clk,
    input  logic pd,
    input  logic rst_n,
    output logic sleep
);

  logic hold;

  assign hold = pd | ~rst_n;

  // Set at once by pd or reset, released by the next falling edge of ref
  // after both are gone, so the first awake rising edge is a whole half period away.
  always_ff @(negedge ref_clk or posedge hold)
    if (hold) sleep <= 1'b1;
    else      sleep <= 1'b0;

endmodule
