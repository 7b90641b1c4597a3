// Column-0 view of the control logic for mixed-signal runs under d_cosim.

`timescale 1ns / 1ps

// d_cosim maps the first node of each bracket to the most significant bit, and the
// Icarus shim passes at most 32 bits per port, so the outputs are split over two ports.
module bridgekey_col #(
  parameter logic [15:0] COLUMNS = 16'h0001  // enabled columns; column 0 is the one simulated
) (
  input  wire [3:0]  din,    // {dn, up, rst_n, clk}
  output wire [21:0] dout,   // {key_valid, int_rst, row[19:0]}
  output wire [19:0] kout    // key bits of column 0, kout[r] for row r
);

  wire [319:0] key;
  wire [15:0]  int_rst;
  wire [19:0]  row;
  wire         key_valid;

  bridgekey_ctrl ctrl (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .col_en    (COLUMNS),
    .up        ({15'b0, din[2]}),
    .dn        ({15'b0, din[3]}),
    .row       (row),
    .int_rst   (int_rst),
    .key       (key),
    .key_valid (key_valid)
  );

  assign dout = {key_valid, int_rst[0], row};
  assign kout = key[19:0];

endmodule
