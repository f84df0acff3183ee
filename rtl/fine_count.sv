// -----------------------------------------------------------------------------
// fine_count.sv  population count of the fine thermometer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fine_count (
    input  logic [31:0] f,
    output logic [5:0]  count
);

  // A count rather than a transition search, so a bubble costs at most one LSB
  always_comb begin
    count = '0;
    for (int i = 0; i < 32; i++)
      count = count + 6'(f[i]);
  end

endmodule
