// fl_seq self-checking testbench

`timescale 1ns/1ps

module fl_seq_tb;

  localparam real PERIOD = 100.0;
  localparam real VCM    = 0.35;
  localparam real VIN    = 0.15;

  logic       clk      = 1'b0;
  logic       clock_on = 1'b1;
  logic       pd;
  logic       db       = 1'b0;
  logic [7:0] code     = 8'd0;
  logic [3:0] wake     = 4'd0;
  wire  [7:0] d;
  wire  [7:0] dn;
  wire        clamp;

  fl_seq dut (
    .clk   (clk),
    .pd    (pd),
    .db    (db),
    .code  (code),
    .wake  (wake),
    .d     (d),
    .dn    (dn),
    .clamp (clamp)
  );

  // Run the 10 MHz clock, rising at 50 ns plus whole periods
  // Stopping the clock keeps its phase, so edges stay on that grid.
  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
  end

  // Model the analog side
  // The clamp holds VOUT at VCM, otherwise the inverting ladder gives
  // VOUT = VCM - (VIN - VCM) x d / 256.
  real vout;
  always @* vout = (clamp === 1'b1) ? VCM : VCM - (VIN - VCM) * d / 256.0;

  // Reference: rising edges since pd last fell
  integer edges = 0;
  always @(posedge clk or posedge pd)
    if (pd)              edges <= 0;
    else if (edges < 99) edges <= edges + 1;

  // Reference: code taken at the last rising edge
  logic [7:0] loaded = 8'd0;
  always @(posedge clk) loaded <= code;

  function automatic logic ref_awake();
    return (pd === 1'b0) && (edges >= wake + 2);
  endfunction

  // Reference: round(256 x 2^(-k/12)) with k from code[5:0], held at 255
  function automatic logic [7:0] ref_decoded(input logic [7:0] value);
    real exact;
    exact = $floor(256.0 * $pow(2.0, -$itor(value[5:0]) / 12.0) + 0.5);
    if (exact > 255.0) return 8'd255;
    return 8'($rtoi(exact));
  endfunction

  function automatic logic [7:0] ref_level(input logic [7:0] value);
    return (db === 1'b1) ? ref_decoded(value) : value;
  endfunction

  function automatic real ref_vout(input logic [7:0] value);
    return VCM - (VIN - VCM) * ref_level(value) / 256.0;
  endfunction

  // Keep the mismatch counts
  integer failures      = 0;
  integer case_failures = 0;
  integer case_number   = 0;
  integer reported      = 0;

  task automatic mismatch(input string what);
    failures      = failures + 1;
    case_failures = case_failures + 1;
    if (reported < 20) begin
      $display("  mismatch at %0.2f ns: %s", $realtime, what);
      reported = reported + 1;
    end
  endtask

  // Compare the outputs with the reference every nanosecond
  // Samples fall half a nanosecond off the grid on which stimulus and clock
  // edges are placed, so they never race an edge.
  initial begin
    #10.5;
    forever begin
      if (dn !== ~d) mismatch($sformatf("dn %h is not the complement of d %h", dn, d));
      if (ref_awake()) begin
        if (clamp !== 1'b0) mismatch($sformatf("clamp %b while awake", clamp));
        if (d !== ref_level(loaded))
          mismatch($sformatf("d %h while awake with code %h loaded, db %b", d, loaded, db));
      end else begin
        if (clamp !== 1'b1) mismatch($sformatf("clamp %b before release", clamp));
        if (d !== 8'd0)     mismatch($sformatf("d %h before release", d));
        if (vout != VCM)    mismatch($sformatf("vout %0.4f V before release", vout));
      end
      #1;
    end
  end

  // Record each release while pd is low
  real    release_time  = -1.0;
  integer release_count = 0;
  always @(negedge clamp)
    if (pd === 1'b0) begin
      if (release_count == 0) release_time = $realtime;
      release_count = release_count + 1;
    end

  // Time of the first rising edge after t
  function automatic real next_edge(input real t);
    return PERIOD / 2 + PERIOD * $ceil((t - PERIOD / 2) / PERIOD + 1.0e-9);
  endfunction

  task automatic start_case();
    case_number   = case_number + 1;
    case_failures = 0;
  endtask

  task automatic end_case(input string name);
    if (case_failures == 0)
      $display("case %0d: %s: ok", case_number, name);
    else
      $display("case %0d: %s: %0d mismatches", case_number, name, case_failures);
  endtask

  // Lower pd just after or just before a rising edge
  task automatic fall_near_edge(input bit ahead, output real fall_time);
    @(posedge clk);
    if (ahead) #(PERIOD - 1.0);
    else        #1.0;
    release_time  = -1.0;
    release_count = 0;
    pd            = 1'b0;
    fall_time     = $realtime;
  endtask

  // Check the release against the last fall of pd
  task automatic check_release(input integer w, input real fall_time, input logic [7:0] value);
    real periods;
    real expected;
    if (release_count != 1) begin
      mismatch($sformatf("%0d releases after pd fell", release_count));
      return;
    end
    periods  = (release_time - fall_time) / PERIOD;
    expected = next_edge(fall_time) + (w + 1) * PERIOD;
    if (periods < w + 1 || periods > w + 2)
      mismatch($sformatf("release %0.3f periods after pd fell, outside %0d to %0d", periods, w + 1, w + 2));
    if (release_time < expected - 0.001 || release_time > expected + 0.001)
      mismatch($sformatf("release at %0.3f ns, expected at the edge at %0.3f ns", release_time, expected));
    #0.1;
    if (clamp !== 1'b0 || d !== ref_level(value))
      mismatch($sformatf("outputs clamp %b, d %h just after release", clamp, d));
    if (vout < ref_vout(value) - 1.0e-9 || vout > ref_vout(value) + 1.0e-9)
      mismatch($sformatf("vout %0.6f V at release, expected %0.6f V", vout, ref_vout(value)));
  endtask

  // Change code with the clock stopped, load it on the next edge, then raise pd between edges
  task automatic check_awake(input logic [7:0] value);
    @(negedge clk);
    clock_on = 1'b0;
    #20;
    code = ~value;
    #0.1;
    if (d !== ref_level(value) || clamp !== 1'b0)
      mismatch($sformatf("d %h, clamp %b after a code change with the clock stopped", d, clamp));
    #(PERIOD - 0.1);
    clock_on = 1'b1;
    @(posedge clk);
    #0.1;
    if (d !== ref_level(~value) || dn !== ~ref_level(~value) || clamp !== 1'b0)
      mismatch($sformatf("d %h, dn %h, clamp %b after the edge that loads a code change", d, dn, clamp));
    if (vout < ref_vout(~value) - 1.0e-9 || vout > ref_vout(~value) + 1.0e-9)
      mismatch($sformatf("vout %0.6f V after a code change, expected %0.6f V", vout, ref_vout(~value)));
    #(PERIOD * 0.6);
    pd = 1'b1;
    #0.1;
    if (clamp !== 1'b1 || d !== 8'd0 || vout != VCM)
      mismatch($sformatf("clamp %b, d %h, vout %0.4f V just after pd rose", clamp, d, vout));
  endtask

  // Wake once, with code toggled through power-down and the count
  task automatic wake_case(input integer w, input bit ahead, input logic [7:0] value);
    real fall_time;
    start_case();
    pd   = 1'b1;
    wake = w[3:0];
    code = ~value;
    #(PERIOD * 2.2);
    code = value;
    fall_near_edge(ahead, fall_time);
    #(PERIOD * (w + 1) - 2.0);
    code = ~value;
    #1.0;
    code = value;
    #(next_edge(fall_time) + (w + 1) * PERIOD + 5.0 - $realtime);
    check_release(w, fall_time, value);
    check_awake(value);
    #(PERIOD * 2.5);
    end_case($sformatf("wake %0d, pd falls 1 ns %0s an edge, db %b, code %h", w, ahead ? "before" : "after", db, value));
  endtask

  // Raise pd during the count, after some edges, for some time
  task automatic restart_case(input integer w, input integer after_edges, input real width, input logic [7:0] value);
    real fall_time;
    start_case();
    pd   = 1'b1;
    wake = w[3:0];
    code = value;
    #(PERIOD * 2.2);
    fall_near_edge(1'b0, fall_time);
    repeat (after_edges) @(posedge clk);
    #20;
    pd = 1'b1;
    #(width);
    pd = 1'b0;
    fall_time     = $realtime;
    release_count = 0;
    release_time  = -1.0;
    #(next_edge(fall_time) + (w + 1) * PERIOD + 5.0 - $realtime);
    check_release(w, fall_time, value);
    check_awake(value);
    #(PERIOD * 2.5);
    end_case($sformatf("wake %0d, pd raised for %0.0f ns after edge %0d of the count, db %b", w, width, after_edges, db));
  endtask

  // Step code through all 256 values once awake, one value a clock period
  // With db = 1 this covers every k from 0 to 63 with code[7:6] at 0, 1, 2 and 3.
  task automatic sweep_case(input logic decoding);
    real        fall_time;
    logic [7:0] expected;
    string      decoded;
    start_case();
    pd   = 1'b1;
    wake = 4'd3;
    code = 8'd0;
    #(PERIOD * 1.2);
    db = decoding;
    #(PERIOD);
    fall_near_edge(1'b0, fall_time);
    #(next_edge(fall_time) + 4 * PERIOD + 5.0 - $realtime);
    check_release(3, fall_time, 8'd0);
    decoded = "";
    for (int value = 0; value < 256; value++) begin
      @(negedge clk);
      code = 8'(value);
      @(posedge clk);
      #0.1;
      expected = decoding ? ref_decoded(code) : code;
      if (d !== expected || dn !== ~expected || clamp !== 1'b0)
        mismatch($sformatf("d %h, dn %h, clamp %b at code %h, expected d %h", d, dn, clamp, code, expected));
      if (vout < ref_vout(code) - 1.0e-9 || vout > ref_vout(code) + 1.0e-9)
        mismatch($sformatf("vout %0.6f V at code %h, expected %0.6f V", vout, code, ref_vout(code)));
      if (value < 64) decoded = {decoded, $sformatf(" %0d", d)};
    end
    if (decoding) $display("d for k = 0 to 63:%s", decoded);
    pd = 1'b1;
    #(PERIOD * 2.5);
    db = 1'b0;
    end_case($sformatf("db %b, every code from 0 to 255 once awake", decoding));
  endtask

  // Stop a run that hangs
  initial begin
    #1_000_000;
    $display("time-out");
    $display("failures = 999");
    $finish;
  end

  // Pick the wake count of each case
  function automatic integer wake_of(input integer index);
    case (index)
      0: return 0;
      1: return 1;
      2: return 2;
      3: return 3;
      4: return 5;
      5: return 8;
      6: return 13;
      7: return 14;
      default: return 15;
    endcase
  endfunction

  // Reset, then run the cases
  initial begin
    #1;
    pd = 1'b1;
    #(PERIOD * 3);
    for (int index = 0; index < 9; index++) begin
      wake_case(wake_of(index), 1'b0, 8'hff - 8'(index));
      wake_case(wake_of(index), 1'b1, 8'h01 << (index % 8));
    end
    restart_case(0, 1, 30.0, 8'h80);
    restart_case(3, 1, 30.0, 8'hff);
    restart_case(3, 3, 30.0, 8'ha5);
    restart_case(3, 4, 150.0, 8'h5a);
    restart_case(15, 8, 30.0, 8'hc3);
    restart_case(15, 16, 30.0, 8'h3c);
    restart_case(15, 16, 250.0, 8'h7e);
    sweep_case(1'b0);
    sweep_case(1'b1);

    // Wake in dB decoding
    // pd is high between cases, so db changes only in power-down.
    db = 1'b1;
    wake_case(3, 1'b0, 8'h13);
    wake_case(3, 1'b1, 8'h59);
    wake_case(15, 1'b0, 8'hbb);
    wake_case(15, 1'b1, 8'hc0);
    restart_case(3, 3, 30.0, 8'h7f);
    db = 1'b0;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
