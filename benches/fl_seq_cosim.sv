// fl_seq in one vector each way

`timescale 1ns/1ps

module fl_seq_cosim (
  input  logic [14:0] in,
  output logic [16:0] out
);

  fl_seq seq (
    .clk   (in[0]),
    .pd    (in[1]),
    .db    (in[14]),
    .code  (in[9:2]),
    .wake  (in[13:10]),
    .d     (out[7:0]),
    .dn    (out[15:8]),
    .clamp (out[16])
  );

endmodule
