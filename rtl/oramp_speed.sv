`timescale 1ns / 1ps

module oramp_speed (
  input  logic clk,
  input  logic en,
  input  logic slow,
  input  logic auto_mode,
  output logic allow,
  output logic mode
);

  // state moves on the falling edge so that allow settles while the
  // clock generator's gating latch is transparent (clk low)
  logic [1:0] sync;
  logic       run;
  logic [2:0] count;

  always_ff @(negedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  end

  assign run = sync[1];

  always_ff @(negedge clk or negedge run) begin
    if (!run) count <= 3'd0;
    else      count <= count + 3'd1;
  end

  // pin mode only; auto_mode is read by the automatic controller, which is not built yet
  always_comb begin
    mode  = !slow;
    allow = run && (!slow || count == 3'd0);
  end

endmodule
