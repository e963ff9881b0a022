// fl_seq reset test

`timescale 1ns/1ps

module fl_seq_reset_tb;

  localparam int SCENARIOS = 5;
  localparam real PERIOD   = 100.0;

  // Inputs of one sequencer for each scenario
  logic [SCENARIOS-1:0] clk;
  logic [SCENARIOS-1:0] pd;
  logic [SCENARIOS-1:0] db;
  logic [7:0]           code [SCENARIOS];
  logic [3:0]           wake [SCENARIOS];
  wire  [7:0]           d    [SCENARIOS];
  wire  [7:0]           dn   [SCENARIOS];
  wire  [SCENARIOS-1:0] clamp;

  for (genvar s = 0; s < SCENARIOS; s++) begin : scenario
    fl_seq dut (
      .clk   (clk[s]),
      .pd    (pd[s]),
      .db    (db[s]),
      .code  (code[s]),
      .wake  (wake[s]),
      .d     (d[s]),
      .dn    (dn[s]),
      .clamp (clamp[s])
    );
  end

  function automatic string describe(input int s);
    case (s)
      0:       return "pd from x, clk, db, code and wake x";
      1:       return "pd from 0, clk, db, code and wake z";
      2:       return "pd from x, clk between x and 1, db, code and wake x";
      3:       return "pd from x, clk running, db, code and wake x, then a wake-up in dB decoding";
      default: return "pd from 0, clk running, db, code and wake arbitrary, pd raised during the count";
    endcase
  endfunction

  // Start with every input unknown
  // pd is then driven to 1 as an event at 10 ns. A level held from time zero
  // gives the registers' sensitivity lists no edge, which no gate-level reset
  // needs, so the test starts from the first assertion.
  initial begin
    for (int s = 0; s < SCENARIOS; s++) begin
      clk[s]  = 1'bx;
      pd[s]   = 1'bx;
      db[s]   = 1'bx;
      code[s] = 8'bx;
      wake[s] = 4'bx;
    end
    clk[1]  = 1'bz;
    db[1]   = 1'bz;
    code[1] = 8'bz;
    wake[1] = 4'bz;
    pd[1]   = 1'b0;
    pd[4]   = 1'b0;
    db[4]   = 1'b1;
    code[4] = 8'h96;
    wake[4] = 4'd7;
    #10;
    pd = '1;
  end

  // Toggle clk between x and 1 in scenario 2
  always #(PERIOD / 2) clk[2] = (clk[2] === 1'b1) ? 1'bx : 1'b1;

  // Run the clock of scenarios 3 and 4
  initial begin
    #(PERIOD / 2);
    forever begin
      clk[3] = 1'b1;
      clk[4] = 1'b1;
      #(PERIOD / 2);
      clk[3] = 1'b0;
      clk[4] = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Wake scenario 3 once its inputs are known
  initial begin
    #1000;
    db[3]   = 1'b1;
    code[3] = 8'h5a;
    wake[3] = 4'd3;
    #201;
    pd[3] = 1'b0;
    #1000;
    code[3] = 8'ha5;
    #500;
    pd[3] = 1'b1;
  end

  // Wake scenario 4 and raise pd during the count
  initial begin
    #1201;
    pd[4] = 1'b0;
    #420;
    pd[4] = 1'b1;
    #30;
    pd[4] = 1'b0;
    #1500;
    pd[4] = 1'b1;
  end

  // Mark every output bit found unknown after pd rose
  // Each bit is compared with 0 and 1, because $isunknown of a bit selected by
  // variable indices from an array of nets reads 1 in Icarus whatever its value.
  logic [16:0] unknown [SCENARIOS];
  initial begin
    logic [16:0] outputs;
    for (int s = 0; s < SCENARIOS; s++) unknown[s] = '0;
    #10.5;
    repeat (4000) begin
      for (int s = 0; s < SCENARIOS; s++) begin
        outputs = {clamp[s], dn[s], d[s]};
        for (int b = 0; b < 17; b++)
          if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) unknown[s][b] = 1'b1;
      end
      #1;
    end
  end

  // Report each scenario and the count
  initial begin
    int total;
    #4020;
    total = 0;
    for (int s = 0; s < SCENARIOS; s++) begin
      if (unknown[s] == '0)
        $display("scenario %0d: %s: ok", s, describe(s));
      else
        $display("scenario %0d: %s: unknown outputs %b (clamp, dn[7:0], d[7:0])", s, describe(s), unknown[s]);
      total += $countones(unknown[s]);
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
