// Flat-port wrapper of sar for d_cosim

// The port list that vlnggen builds for d_cosim follows no declared order,
// so every signal travels in one vector each way. The d_cosim instance lists
// the bits from the most significant down:
//
//   in  [2:0]  cmp rst_n clk
//   out [7:0]  done swap pat sel code[3] code[2] code[1] code[0]

module sar_cosim (
  input  logic [2:0] in,
  output logic [7:0] out
);

  sar core (
    .clk   (in[0]),
    .rst_n (in[1]),
    .cmp   (in[2]),
    .code  (out[3:0]),
    .sel   (out[4]),
    .pat   (out[5]),
    .swap  (out[6]),
    .done  (out[7])
  );

endmodule
