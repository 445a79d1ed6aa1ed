`timescale 1ns / 1ps

module oramp_speed #(
  parameter int WINDOW_CYCLES    = 64,
  parameter int SLOW_MAX_FIRINGS = 4,
  parameter int FAST_RUN         = 3
) (
  input  logic clk,
  input  logic en,
  input  logic slow,
  input  logic auto_mode,
  input  logic fire,
  output logic allow,
  output logic mode
);

  localparam int WINDOW_BITS = $clog2(WINDOW_CYCLES);
  localparam int FIRING_BITS = $clog2(SLOW_MAX_FIRINGS + 2);
  localparam int RUN_BITS    = $clog2(FAST_RUN + 1);

  // reset release
  logic [1:0] sync;
  logic       run;

  always_ff @(negedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  end

  assign run = sync[1];

  // pin synchronisers
  // slow and auto_mode come from logic on another clock, so each passes two flops before it is used
  logic [1:0] slow_sync, auto_sync;
  logic       slow_pin, auto_pin;

  always_ff @(negedge clk) begin
    slow_sync <= {slow_sync[0], slow};
    auto_sync <= {auto_sync[0], auto_mode};
  end

  assign slow_pin = slow_sync[1];
  assign auto_pin = auto_sync[1];

  // firing sample
  // the clock generator latches FIRE AND ALLOW at the same rising edge, so this is the pump's own decision
  logic fired;

  always_ff @(posedge clk or negedge run) begin
    if (!run) fired <= 1'b0;
    else      fired <= fire && allow;
  end

  // automatic mode state
  logic [2:0]             phase, phase_next;
  logic [WINDOW_BITS-1:0] window, window_next;
  logic [FIRING_BITS-1:0] firings, firings_next, firings_counted;
  logic [RUN_BITS-1:0]    streak, streak_next;
  logic                   auto_fast, auto_fast_next;
  logic                   mode_next, allow_next;

  always_comb begin
    phase_next      = phase + 3'd1;
    window_next     = '0;
    firings_next    = '0;
    streak_next     = '0;
    auto_fast_next  = 1'b1;
    firings_counted = firings;

    if (fired && firings <= FIRING_BITS'(SLOW_MAX_FIRINGS))
      firings_counted = firings + 1'b1;

    if (auto_pin && auto_fast) begin
      // fast: count firings over a window, then go slow if there were few
      if (window == WINDOW_BITS'(WINDOW_CYCLES - 1)) begin
        auto_fast_next = firings_counted > FIRING_BITS'(SLOW_MAX_FIRINGS);
      end else begin
        window_next    = window + 1'b1;
        firings_next   = firings_counted;
      end
    end else if (auto_pin) begin
      // slow: a run of firings in allowed slots goes back to fast
      auto_fast_next = 1'b0;
      streak_next    = streak;
      if (allow && fired) begin
        if (streak == RUN_BITS'(FAST_RUN - 1)) auto_fast_next = 1'b1;
        else                                   streak_next    = streak + 1'b1;
      end else if (allow) begin
        streak_next = '0;
      end
      if (auto_fast_next) streak_next = '0;
    end

    mode_next  = auto_pin ? auto_fast_next : !slow_pin;
    allow_next = mode_next || phase_next == 3'd0;
  end

  // outputs change on the falling edge, while the clock generator's gating latch is transparent
  always_ff @(negedge clk or negedge run) begin
    if (!run) begin
      phase     <= '0;
      window    <= '0;
      firings   <= '0;
      streak    <= '0;
      auto_fast <= 1'b1;
      mode      <= 1'b1;
      allow     <= 1'b0;
    end else begin
      phase     <= phase_next;
      window    <= window_next;
      firings   <= firings_next;
      streak    <= streak_next;
      auto_fast <= auto_fast_next;
      mode      <= mode_next;
      allow     <= allow_next;
    end
  end

endmodule
