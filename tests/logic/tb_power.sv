// -----------------------------------------------------------------------------
// tb_power.sv  power-down, reset, clock gate and wake-up sequences
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_power;

  `include "tdc_reference.svh"

  localparam int RANDOM_PERIODS = 3000;

  logic        rst_n   = 1'b1;
  `include "tb_pins.svh"
  logic        hold;

  assign hold = pd | !rst_n;

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  // The analog core is not held here, so a leak through the gate shows as a toggle
  always @(posedge ref_clk) begin
    #5 c = random_coarse();
    f = random_fine();
  end

  // ---------------------------------------------------------------------------
  // expected behaviour
  // ---------------------------------------------------------------------------
  logic       sleep_model  = 1'b1;
  logic       gate_model   = 1'b0;
  logic       started_awake = 1'b0;
  logic       valid_model  = 1'b0;
  logic [9:0] code_model   = '0;
  logic [9:0] code_captured = '0;
  realtime    sleep_since  = 0.0;

  always @(posedge hold) begin
    sleep_model   = 1'b1;
    started_awake = 1'b0;
    valid_model   = 1'b0;
    sleep_since   = $realtime;
  end

  always @(negedge ref_clk) begin
    code_captured = reference_code(c, f);
    if (!hold) sleep_model = 1'b0;
  end

  always @(posedge ref_clk) begin
    gate_model    = !sleep_model;
    valid_model   = started_awake;
    code_model    = code_captured;
    started_awake = !sleep_model;
  end

  // ---------------------------------------------------------------------------
  // checks between edges
  // ---------------------------------------------------------------------------
  int failures      = 0;
  int gate_failures = 0;
  int sleep_toggles = 0;
  int samples       = 0;

  task automatic report(input string what);
    failures++;
    if (failures <= 20)
      $display("%0.3f ns: %s (valid=%b dout=%0d ovr=%b unr=%b sleep=%b, expected valid=%b code=%0d %b %b)",
               $realtime, what, valid, dout, ovr, unr, sleep, valid_model, code_model[7:0],
               code_model[9], code_model[8]);
  endtask

  initial begin
    #0.062;
    forever begin
      if ($realtime > 1.0) begin
        samples++;
        if (sleep !== sleep_model) report("sleep");
        if (valid !== valid_model) report("valid");
        if (valid_model && {ovr, unr, dout} !== code_model) report("code");
        if (dut.gate.enable !== !sleep_model) begin
          gate_failures++;
          report("gate enable");
        end
        if (dut.gclk !== (ref_clk & gate_model)) begin
          gate_failures++;
          report("gated clock");
        end
      end
      #0.125;
    end
  end

  // no data register moves once asleep
  always @(dut.armed or dut.c_held or dut.f_held or dut.dout or dut.valid
           or dut.ovr or dut.unr)
    if (sleep_model && $realtime > sleep_since + 0.001 && $realtime > 1.0) begin
      sleep_toggles++;
      report("toggle while asleep");
    end

  // ---------------------------------------------------------------------------
  // wake-up latency
  // ---------------------------------------------------------------------------
  logic    timing_wake = 1'b0;
  realtime released    = 0.0;
  realtime wake_max    = 0.0;
  realtime wake_min    = 1.0e9;
  int      wakes       = 0;

  always @(negedge hold) released = $realtime;

  always @(posedge valid)
    if (timing_wake) begin
      wakes++;
      if ($realtime - released > wake_max) wake_max = $realtime - released;
      if ($realtime - released < wake_min) wake_min = $realtime - released;
    end

  // ---------------------------------------------------------------------------
  // sequences
  // ---------------------------------------------------------------------------
  // Every event lands 0.1 ns off the 0.125 ns grid of ref edges and samples
  task automatic after_rise(input int steps);
    @(posedge ref_clk);
    #(0.1 + 0.125 * steps);
  endtask

  task automatic after_fall(input int steps);
    @(negedge ref_clk);
    #(0.1 + 0.125 * steps);
  endtask

  initial begin
    #0.1 rst_n = 1'b0;
    after_rise(0);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    // pd and reset while ref is high, then while it is low
    for (int phase = 0; phase < 2; phase++)
      for (int steps = 0; steps < 125; steps += 20) begin
        if (phase == 0) after_rise(steps);
        else            after_fall(steps);
        pd = 1'b1;
        repeat (3) @(posedge ref_clk);
        after_rise(24);
        pd = 1'b0;
        repeat (4) @(posedge ref_clk);

        if (phase == 0) after_rise(steps);
        else            after_fall(steps);
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        after_fall(24);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
      end

    // short pulses drop the conversion in flight
    for (int steps = 0; steps < 250; steps += 16) begin
      after_rise(steps);
      pd = 1'b1;
      #2 pd = 1'b0;
      repeat (3) @(posedge ref_clk);
      after_rise(steps % 125);
      rst_n = 1'b0;
      #1 rst_n = 1'b1;
      repeat (3) @(posedge ref_clk);
    end

    // wake-up from every phase of ref, in 0.25 ns steps
    timing_wake = 1'b1;
    for (int steps = 0; steps < 250; steps += 2) begin
      after_rise(0);
      pd = 1'b1;
      repeat (2) @(posedge ref_clk);
      after_rise(steps);
      pd = 1'b0;
      repeat (4) @(posedge ref_clk);
    end
    timing_wake = 1'b0;

    // random activity
    for (int period = 0; period < RANDOM_PERIODS; period++) begin
      after_rise(draw(249));
      case (draw(7))
        0: pd = !pd;
        1: rst_n = !rst_n;
        2: begin
          pd = 1'b1;
          #(0.125 * (1 + draw(40))) pd = 1'b0;
        end
        default: ;
      endcase
    end
    pd = 1'b0;
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    $display("samples = %0d", samples);
    $display("wakes = %0d", wakes);
    $display("wake_min_ns = %0.3f", wake_min);
    $display("wake_max_ns = %0.3f", wake_max);
    $display("sleep_toggles = %0d", sleep_toggles);
    $display("gate_failures = %0d", gate_failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
