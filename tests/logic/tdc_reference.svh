// -----------------------------------------------------------------------------
// tdc_reference.svh  reference code and patterns for the logic benches
// -----------------------------------------------------------------------------

localparam real REF_PERIOD = 31.25;
localparam int  FINE_OFFSET = 8;

// The tree is an upper-middle binary search over taps 0 to 11
function automatic int reference_tap(input logic [12:0] c);
  int low, high, middle;
  low  = 0;
  high = 11;
  while (low < high) begin
    middle = (low + high + 1) / 2;
    if (c[middle]) low = middle;
    else           high = middle - 1;
  end
  return low;
endfunction

// {over, under, code}
function automatic logic [9:0] reference_code(input logic [12:0] c, input logic [31:0] f);
  int   raw, code;
  logic over, under;
  raw   = 16 * reference_tap(c) + $countones(f);
  under = !c[0];
  over  = c[0] && c[12];
  if (under)                  code = 0;
  else if (over)              code = 255;
  else if (raw < FINE_OFFSET) code = 0;
  else                        code = raw - FINE_OFFSET;
  return {over, under, 8'(code)};
endfunction

// Every draw goes through one seed, so each bench repeats exactly
integer seed = 20240611;

function automatic int draw(input int highest);
  return $unsigned($random(seed)) % (highest + 1);
endfunction

// thermometer of n ones from bit 0
function automatic logic [31:0] thermometer(input int n);
  return (n >= 32) ? 32'hffff_ffff : ((32'd1 << n) - 32'd1);
endfunction

// thermometers, bubbled thermometers and noise in fixed proportions
function automatic logic [12:0] random_coarse();
  int kind, ones;
  logic [12:0] c;
  kind = draw(9);
  ones = draw(13);
  c    = thermometer(ones);
  if (kind >= 6 && kind <= 8) c[draw(12)] ^= 1'b1;
  if (kind == 9)              c = $random(seed);
  return c;
endfunction

function automatic logic [31:0] random_fine();
  int kind, ones;
  logic [31:0] f;
  kind = draw(9);
  ones = draw(32);
  f    = thermometer(ones);
  if (kind >= 5 && kind <= 7) f[draw(31)] ^= 1'b1;
  if (kind == 8) begin
    f[draw(31)] ^= 1'b1;
    f[draw(31)] ^= 1'b1;
  end
  if (kind == 9) f = $random(seed);
  return f;
endfunction
