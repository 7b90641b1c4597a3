// Column-0 view of the control logic with a second column that always runs to the timeout.

`timescale 1ns / 1ps

// Column 1 is enabled but never sees a vote, so every row lasts the full 128 periods and
// column 0 waits in reset after its own stop.
module bridgekey_col_wait (
  input  wire [3:0]  din,    // {dn, up, rst_n, clk}
  output wire [21:0] dout,   // {key_valid, int_rst, row[19:0]}
  output wire [19:0] kout    // key bits of column 0, kout[r] for row r
);

  bridgekey_col #(.COLUMNS(16'h0003)) column (.din(din), .dout(dout), .kout(kout));

endmodule
