`timescale 1ns / 1ps

module oramp_speed_tb;

  localparam real PERIOD = 50.0;
  localparam int  MISMATCHES_SHOWN = 10;

  // states of the reference model
  localparam int LOW       = 0;
  localparam int RELEASE   = 1;
  localparam int PIN_FAST  = 2;
  localparam int PIN_SLOW  = 3;
  localparam int AUTO_FAST = 4;
  localparam int AUTO_SLOW = 5;
  localparam int STATES    = 6;

  logic clk = 1'b0;
  logic en, slow, auto_mode, fire;
  logic allow, mode;

  oramp_speed dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // thresholds, read from the design
  int window_length, slow_max_firings, fast_run;

  // reference model
  int state;
  int released_falls;
  int model_phase;
  bit model_allow, model_mode;
  bit model_fired, model_raw_fire;
  logic [1:0] slow_seen, auto_seen;
  int window_cycles, window_firings, window_blocked;
  int streak;

  // coverage
  int transitions [STATES][STATES];
  int window_decisions [];
  int blocked_threshold_windows;
  int broken_runs;

  task automatic model_reset();
    if (state != LOW) transitions[state][LOW]++;
    state          = LOW;
    released_falls = 0;
    model_phase    = 0;
    model_allow    = 1'b0;
    model_mode     = 1'b1;
    model_fired    = 1'b0;
    model_raw_fire = 1'b0;
    window_cycles  = 0;
    window_firings = 0;
    window_blocked = 0;
    streak         = 0;
  endtask

  task automatic model_update();
    int next_state;

    model_phase = (model_phase + 1) % 8;

    if (!auto_seen[1]) begin
      next_state     = slow_seen[1] ? PIN_SLOW : PIN_FAST;
      window_cycles  = 0;
      window_firings = 0;
      window_blocked = 0;
      streak         = 0;
    end else if (state != AUTO_SLOW) begin
      next_state = AUTO_FAST;
      window_cycles++;
      if (model_fired) window_firings++;
      else if (model_raw_fire) window_blocked++;

      if (window_cycles == window_length) begin
        window_decisions[window_firings]++;
        if (window_firings == slow_max_firings && window_blocked > 0) blocked_threshold_windows++;
        if (window_firings <= slow_max_firings) next_state = AUTO_SLOW;
        window_cycles  = 0;
        window_firings = 0;
        window_blocked = 0;
      end
    end else begin
      next_state = AUTO_SLOW;

      // only allowed slots move the streak
      if (model_allow) begin
        if (model_fired) begin
          streak++;
        end else begin
          if (streak == fast_run - 1) broken_runs++;
          streak = 0;
        end
      end

      if (streak == fast_run) begin
        next_state = AUTO_FAST;
        streak     = 0;
      end
    end

    model_mode  = next_state == PIN_FAST || next_state == AUTO_FAST;
    model_allow = model_mode || model_phase == 0;
    transitions[state][next_state]++;
    state = next_state;
  endtask

  always @(negedge en) model_reset();

  always @(posedge en) begin
    transitions[state][RELEASE]++;
    state = RELEASE;
  end

  always @(posedge clk) begin
    if (en === 1'b1) begin
      model_raw_fire = fire;
      model_fired    = fire && model_allow;
    end
  end

  // the pins act two falls after they are first sampled, whatever EN does
  always @(negedge clk) begin
    if (en === 1'b1) begin
      if (released_falls < 2) released_falls++;
      else model_update();
    end
    slow_seen = {slow_seen[0], slow};
    auto_seen = {auto_seen[0], auto_mode};
  end

  // comparison, 5 ns after every clock edge
  // the kit's cell models give each flop a unit delay of 1 ns, so a compare at 1 ns would race
  // the routed netlist's outputs
  int mismatches, checks;
  bit checking;

  always @(clk) begin
    #5;
    if (checking) begin
      checks++;
      if (allow !== model_allow || mode !== model_mode) begin
        mismatches++;
        if (mismatches <= MISMATCHES_SHOWN)
          $display("mismatch at %0.1f ns: allow %b mode %b, model allow %b mode %b",
                   $realtime, allow, mode, model_allow, model_mode);
      end
    end
  end

  // stimulus
  int seed = 1;

  function automatic bit chance(input int numerator, input int denominator);
    return $unsigned($random(seed)) % denominator < numerator;
  endfunction

  function automatic int pick(input int count);
    return $unsigned($random(seed)) % count;
  endfunction

  // window plan, SLOW_MAX_FIRINGS - 1 to + 2 allowed firings
  bit window_plan [];
  int run_left;
  bit run_gap;

  task automatic plan_window(input bit first_blocked);
    int first, firings, slot, swap;

    for (int i = 0; i < window_length; i++) window_plan[i] = 1'b0;
    first   = first_blocked ? 1 : 0;
    firings = slow_max_firings - 1 + pick(4);
    for (int i = first; i < first + firings; i++) window_plan[i] = 1'b1;

    for (int i = window_length - 1; i > first; i--) begin
      slot = first + pick(i - first + 1);
      swap = window_plan[i];
      window_plan[i] = window_plan[slot];
      window_plan[slot] = swap;
    end

    // a window that opens in a blocked cycle (after reset, or AUTO raised in slow) mostly gets a
    // firing there, because only FIRE AND ALLOW may count
    if (first_blocked) window_plan[0] = chance(3, 4);
  endtask

  // runs in allowed slots, each ended by an empty slot unless it is long enough to go fast
  function automatic bit next_slot_firing();
    if (run_left == 0 && !run_gap) begin
      run_left = pick(fast_run + 3);
      if (run_left > fast_run) run_left = run_left - 2;
      run_gap = run_left < fast_run;
    end
    if (run_left > 0) begin
      run_left--;
      return 1'b1;
    end
    run_gap = 1'b0;
    return 1'b0;
  endfunction

  // one cycle, from a quarter period after a clock fall; pins move at either quarter point
  task automatic run_cycle(input int slow_rate, input int auto_rate, input int drop_rate,
                           input int density, input bit planned);
    bit slow_next, auto_next, en_early, en_late, late;
    bit updates, window_cycle, slot_cycle, fire_next;

    slow_next = slow_rate > 0 && chance(slow_rate, 1000) ? !slow : slow;
    auto_next = auto_rate > 0 && chance(auto_rate, 1000) ? !auto_mode : auto_mode;

    // enable: drops are more frequent during release so that every state sees them
    en_early = en;
    en_late  = en;
    if (en && drop_rate > 0 && chance(state == RELEASE ? 100 : drop_rate, 1000)) begin
      if (chance(1, 2)) begin
        en_early = 1'b0;
        en_late  = chance(1, 3);
      end else begin
        en_late = 1'b0;
      end
    end else if (!en && chance(1, 2)) begin
      en_early = chance(1, 2);
      en_late  = 1'b1;
    end

    // what the fall that ends this cycle will do
    updates      = en && en_early && en_late && released_falls == 2;
    window_cycle = updates && auto_next && state != AUTO_SLOW;
    slot_cycle   = updates && auto_next && state == AUTO_SLOW && model_allow;

    if (window_cycle && window_cycles == 0) plan_window(!model_allow);

    if (planned && window_cycle) fire_next = window_plan[window_cycles];
    else if (planned && slot_cycle) fire_next = next_slot_firing();
    else if (planned && state == AUTO_SLOW) fire_next = chance(1, 2);
    else fire_next = chance(density, 64);

    late = chance(1, 2);
    fire = fire_next;
    en   = en_early;
    if (!late) begin
      slow      = slow_next;
      auto_mode = auto_next;
    end
    #(PERIOD / 2);

    en = en_late;
    if (late) begin
      slow      = slow_next;
      auto_mode = auto_next;
    end
    #(PERIOD / 2);
  endtask

  // report
  int failures;

  task automatic tally(input string name, input int count);
    $display("  %-34s %0d", name, count);
    if (count == 0) failures++;
  endtask

  initial begin
`ifdef WINDOW_CYCLES
    // a gate-level netlist keeps no parameters, so its run gives the RTL's thresholds as defines
    window_length    = `WINDOW_CYCLES;
    slow_max_firings = `SLOW_MAX_FIRINGS;
    fast_run         = `FAST_RUN;
`else
    window_length    = dut.WINDOW_CYCLES;
    slow_max_firings = dut.SLOW_MAX_FIRINGS;
    fast_run         = dut.FAST_RUN;
`endif
    window_plan      = new[window_length];
    window_decisions = new[window_length + 1];

    en        = 1'b0;
    slow      = 1'b0;
    auto_mode = 1'b0;
    fire      = 1'b0;
    model_reset();
    state = LOW;

    // two falls with EN low settle the design before the comparison starts
    #(2 * PERIOD + PERIOD / 4);
    checking = 1'b1;
    en = 1'b1;
    #(PERIOD);

    // pin mode
    repeat (3000) run_cycle(50, 0, 0, 32, 1'b0);

    // automatic mode held on, thresholds approached from both sides
    auto_mode = 1'b1;
    repeat (30000) run_cycle(20, 0, 0, 8, 1'b1);

    // automatic mode switched on and off in both speeds
    repeat (30000) run_cycle(20, 10, 0, 8, 1'b1);

    // enable dropped in every state
    repeat (30000) run_cycle(20, 5, 8, 8, 1'b1);

    // free densities, no plan
    for (int block = 0; block < 200; block++) begin
      int density;
      density = pick(17);
      repeat (64) run_cycle(20, 5, 4, density, 1'b0);
    end

    checking = 1'b0;

    $display("compared %0d edges, %0d mismatches", checks, mismatches);
    failures = mismatches;
    $display("mode changes:");
    tally("automatic, fast to slow", transitions[AUTO_FAST][AUTO_SLOW]);
    tally("automatic, slow to fast", transitions[AUTO_SLOW][AUTO_FAST]);
    tally("pin, fast to slow", transitions[PIN_FAST][PIN_SLOW]);
    tally("pin, slow to fast", transitions[PIN_SLOW][PIN_FAST]);
    tally("AUTO on in fast", transitions[PIN_FAST][AUTO_FAST]);
    tally("AUTO on in slow", transitions[PIN_SLOW][AUTO_FAST]);
    tally("AUTO off, fast to pin fast", transitions[AUTO_FAST][PIN_FAST]);
    tally("AUTO off, fast to pin slow", transitions[AUTO_FAST][PIN_SLOW]);
    tally("AUTO off, slow to pin fast", transitions[AUTO_SLOW][PIN_FAST]);
    tally("AUTO off, slow to pin slow", transitions[AUTO_SLOW][PIN_SLOW]);
    tally("EN low in pin fast", transitions[PIN_FAST][LOW]);
    tally("EN low in pin slow", transitions[PIN_SLOW][LOW]);
    tally("EN low in automatic fast", transitions[AUTO_FAST][LOW]);
    tally("EN low in automatic slow", transitions[AUTO_SLOW][LOW]);
    tally("EN low during release", transitions[RELEASE][LOW]);
    tally("release to pin fast", transitions[RELEASE][PIN_FAST]);
    tally("release to pin slow", transitions[RELEASE][PIN_SLOW]);
    tally("release to automatic", transitions[RELEASE][AUTO_FAST]);

    $display("thresholds:");
    for (int firings = slow_max_firings - 1; firings <= slow_max_firings + 2; firings++)
      tally($sformatf("window of %0d firings", firings), window_decisions[firings]);
    tally($sformatf("window of %0d and a blocked firing", slow_max_firings), blocked_threshold_windows);
    tally($sformatf("run of %0d, then an empty slot", fast_run - 1), broken_runs);
    tally($sformatf("run of %0d", fast_run), transitions[AUTO_SLOW][AUTO_FAST]);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
