// fl_seq wake sequencer

`timescale 1ns/1ps

module fl_seq (
  input  logic       clk,
  input  logic       pd,
  input  logic [7:0] code,
  input  logic [3:0] wake,
  output logic [7:0] d,
  output logic [7:0] dn,
  output logic       clamp
);

  logic [1:0] sync;
  logic [3:0] count;
  logic       awake;

  // Synchronise the fall of pd
  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};

  // Load wake, then count down to zero
  // The count is loaded on every clock until the synchroniser releases,
  // so a change of wake after that point cannot restart or stretch it.
  always_ff @(posedge clk or posedge pd)
    if (pd)                 count <= 4'd0;
    else if (!sync[1])      count <= wake;
    else if (count != 4'd0) count <= count - 4'd1;

  // Release the outputs
  // Release comes wake + 1 to wake + 2 clock periods after pd falls, by the
  // phase of the fall against the clock.
  assign awake = sync[1] & (count == 4'd0);
  assign clamp = ~awake;
  assign d     = awake ? code : 8'd0;

  // Drive the complement of d
  assign dn    = ~(awake ? code : 8'd0);

endmodule
