`timescale 1ns / 1ps

module oramp_speed_reset_tb;

  localparam real PERIOD = 50.0;
  localparam int  TRIALS = 500;
  localparam int  UNKNOWNS_SHOWN = 10;

  logic clk = 1'b0;
  logic en, slow, auto_mode, fire;
  logic allow, mode;

  oramp_speed dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // outputs 5 ns after every clock edge and every EN change
  // in the kit's cell models EN reaches the outputs through two flops of 1 ns each
  int unknowns, samples;
  bit watching;

  // Icarus 13 gives $isunknown({allow, mode}) = 1 for 0 and 1, so each bit is compared alone
  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  always @(clk or en) begin
    #5;
    if (watching) begin
      samples++;
      if (!known(allow) || !known(mode)) begin
        unknowns++;
        if (unknowns <= UNKNOWNS_SHOWN)
          $display("unknown at %0.1f ns: en %b allow %b mode %b", $realtime, en, allow, mode);
      end
    end
  end

  // stimulus, moved at the quarter points between clock edges
  int seed = 2;

  function automatic bit chance(input int numerator, input int denominator);
    return $unsigned($random(seed)) % denominator < numerator;
  endfunction

  function automatic int pick(input int count);
    return $unsigned($random(seed)) % count;
  endfunction

  task automatic half_cycle(input int density);
    fire = chance(density, 64);
    if (chance(1, 20)) slow = !slow;
    if (chance(1, 100)) auto_mode = !auto_mode;
    #(PERIOD / 2);
  endtask

  initial begin
    int density;

    // power-up: every flop unknown until EN is driven low
    #(PERIOD / 4);
    en        = 1'b0;
    slow      = 1'b0;
    auto_mode = 1'b0;
    fire      = 1'b0;
    watching  = 1'b1;

    repeat (TRIALS) begin
      density = pick(17);
      repeat (1 + pick(8)) half_cycle(density);

      en = 1'b1;
      repeat (pick(800)) half_cycle(density);
      en = 1'b0;
    end

    repeat (8) half_cycle(0);
    watching = 1'b0;

    $display("sampled %0d times from the first EN low", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
