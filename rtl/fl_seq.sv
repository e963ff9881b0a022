// fl_seq wake sequencer

`timescale 1ns/1ps

module fl_seq (
  input  logic       clk,
  input  logic       pd,
  input  logic       db,
  input  logic [7:0] code,
  input  logic [3:0] wake,
  output logic [7:0] d,
  output logic [7:0] dn,
  output logic       clamp
);

  logic [1:0]  sync;
  logic [3:0]  count;
  logic [3:0]  count_next;
  logic        release_next;
  logic        awake;
  logic [5:0]  step;
  logic [2:0]  segment;
  logic [3:0]  position;
  logic [10:0] mantissa;
  logic [8:0]  rounded;
  logic [7:0]  decoded;
  logic [7:0]  level;

  // Keep the flop names that the routed timing looks up
  (* keep *) logic [7:0] held;
  (* keep *) logic [7:0] held_n;

  // Synchronise the fall of pd
  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};

  // Load wake, then count down to zero
  // The count is loaded on every clock until the synchroniser releases,
  // so a change of wake after that point cannot restart or stretch it.
  always_comb
    if (!sync[1])           count_next = wake;
    else if (count != 4'd0) count_next = count - 4'd1;
    else                    count_next = 4'd0;

  always_ff @(posedge clk or posedge pd)
    if (pd) count <= 4'd0;
    else    count <= count_next;

  // Split the attenuation step into segment and position
  assign step     = code[5:0];
  assign segment  = 3'(step / 6'd12);
  assign position = 4'(step % 6'd12);

  // Look up 256 x 2^(-m/12) with two fraction bits
  // Entries rounded to whole codes would round twice and give 86, 61 and 9
  // at k = 19, 25 and 59, where the formula gives 85, 60 and 8.
  always_comb
    case (position)
      4'd0:    mantissa = 11'd1024;
      4'd1:    mantissa = 11'd967;
      4'd2:    mantissa = 11'd912;
      4'd3:    mantissa = 11'd861;
      4'd4:    mantissa = 11'd813;
      4'd5:    mantissa = 11'd767;
      4'd6:    mantissa = 11'd724;
      4'd7:    mantissa = 11'd683;
      4'd8:    mantissa = 11'd645;
      4'd9:    mantissa = 11'd609;
      4'd10:   mantissa = 11'd575;
      4'd11:   mantissa = 11'd542;
      default: mantissa = 'x;
    endcase

  // Shift the entry right by the segment, rounding half up
  assign rounded  = 9'((mantissa + (11'd2 << segment)) >> (segment + 3'd2));

  // Hold k = 0 at full scale
  assign decoded  = rounded[8] ? 8'd255 : rounded[7:0];

  // Pick the decoding
  assign level    = db ? decoded : code;

  // Release the outputs
  // Release comes wake + 1 to wake + 2 clock periods after pd falls, by the
  // phase of the fall against the clock.
  assign release_next = sync[0] & (count_next == 4'd0);

  always_ff @(posedge clk or posedge pd)
    if (pd) awake <= 1'b0;
    else    awake <= release_next;

  assign clamp = ~awake;

  // Load d and its complement into flops of their own
  // code and db are taken at each rising edge of clk, so a code change
  // reaches d one clock edge later.
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      held   <= 8'd0;
      held_n <= 8'd0;
    end else begin
      held   <= release_next ? level : 8'd0;
      held_n <= ~(release_next ? level : 8'd0);
    end

  // Gate the flops onto d and dn
  // Every clocked edge of d and dn, release included, leaves a flop of the
  // same clock and passes one two-input gate of two stages, so the two arrive
  // together. Gates from code would give dn one inversion more than d. The
  // second synchroniser stage holds d low and dn high from pd until the flops
  // have loaded, so their reset values never reach the outputs.
  assign d  = held & {8{sync[1]}};
  assign dn = held_n | {8{~sync[1]}};

endmodule
