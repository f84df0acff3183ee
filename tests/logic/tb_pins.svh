// -----------------------------------------------------------------------------
// tb_pins.svh  logic under test and its pins
// -----------------------------------------------------------------------------

  logic        ref_clk = 1'b0;
  logic        pd      = 1'b0;
  logic [12:0] c       = '0;
  logic [31:0] f       = '0;
  logic [7:0]  dout;
  logic        valid;
  logic        ovr;
  logic        unr;
  logic        sleep;

  tdc_logic dut (.*);
