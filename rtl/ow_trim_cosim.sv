// Trim wrapper for d_cosim
`timescale 1ns/1ps

module ow_trim_cosim (
  input  logic [2:0] din,
  output logic [6:0] dout
);

  logic [4:0] code;
  logic       trim;
  logic       done;

  ow_trim trim_logic (
    .clk   (din[0]),
    .rst_n (din[1]),
    .fire  (din[2]),
    .code  (code),
    .trim  (trim),
    .done  (done)
  );

  assign dout = {done, trim, code};

endmodule
