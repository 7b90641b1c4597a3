// Reset testbench of the control logic that counts unknown output bits from the first reset on.

`timescale 1ns / 1ps

module bridgekey_reset_tb;

  localparam int  COLS   = 16;
  localparam real PERIOD = 50.0;

  logic         clk = 1'b0;
  logic         clk_run = 1'b0;
  logic         rst_n;            // unknown until the first assertion
  logic [15:0]  col_en = 16'h7fff;
  logic [15:0]  up;
  logic [15:0]  dn;
  wire  [19:0]  row;
  wire  [15:0]  int_rst;
  wire  [319:0] key;
  wire          key_valid;

  bridgekey_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .col_en    (col_en),
    .up        (up),
    .dn        (dn),
    .row       (row),
    .int_rst   (int_rst),
    .key       (key),
    .key_valid (key_valid)
  );

  // clock stops low, as lclk does with EN low
  always #(PERIOD / 2) clk = clk_run ? ~clk : 1'b0;

  int  passed = 0;
  int  failed = 0;
  int  unknowns = 0;
  int  samples = 0;
  bit  armed = 1'b0;

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic int unknown_bits();
    logic [356:0] outputs;
    int count;
    outputs = {row, int_rst, key, key_valid};
    count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i]))
        count++;
    return count;
  endfunction

  // UNKNOWN MONITOR
  // Sampled 1 ns after both clock edges and every 10 ns while the clock is stopped.
  task automatic sample_outputs();
    int count;
    count = unknown_bits();
    samples++;
    if (count != 0 && unknowns < 10)
      $display("  at %0t: %0d unknown output bits", $time, count);
    unknowns += count;
  endtask

  always @(clk) if (armed) begin
    #1;
    sample_outputs();
  end

  always #10 if (armed && !clk_run) sample_outputs();

  // COMPARATOR MODEL
  // Decisions are unknown while a loop is in reset, and known once it converts.
  // Columns 3, 7 and 11 never decide, so their conversions run to the timeout.
  always @(negedge clk or posedge rst_n)
    for (int c = 0; c < COLS; c++)
      if (int_rst[c] !== 1'b0) begin
        up[c] = 1'bx;
        dn[c] = 1'bx;
      end else begin
        up[c] = (c % 4 != 3) && (c % 2 == 0);
        dn[c] = (c % 4 != 3) && (c % 2 == 1);
      end

  initial begin
    up = 'x;
    dn = 'x;

    // first assertion with the clock stopped
    #5 rst_n = 1'b0;
    armed = 1'b1;
    #1;
    check(unknown_bits() == 0, "outputs unknown after the first reset without a clock");
    check(row === '0 && int_rst === '1 && key === '0 && key_valid === 1'b0,
          "outputs not cleared by the first reset");

    // clock starts, release between edges, run to a valid key
    #100 clk_run = 1'b1;
    repeat (5) @(posedge clk);
    #13 rst_n = 1'b1;
    wait (key_valid === 1'b1);
    repeat (10) @(posedge clk);
    check(key_valid === 1'b1, "key_valid not held");

    // assertion with the clock running, in the middle of a conversion
    rst_n = 1'b0;
    #1;
    check(row === '0 && int_rst === '1 && key === '0 && key_valid === 1'b0,
          "outputs not cleared with the clock running");
    repeat (3) @(posedge clk);
    #13 rst_n = 1'b1;
    wait (row[3] === 1'b1 && int_rst[0] === 1'b0);
    repeat (20) @(posedge clk);
    #9 rst_n = 1'b0;
    #1;
    check(row === '0 && int_rst === '1 && key === '0 && key_valid === 1'b0,
          "outputs not cleared during a conversion");

    // power-down order: clock stops, then reset, then a long hold
    #30 clk_run = 1'b0;
    #500;
    check(row === '0 && int_rst === '1 && key === '0 && key_valid === 1'b0,
          "outputs moved while held in reset");

    // wake again with unknown comparator outputs, release before the first edge
    #7 rst_n = 1'b1;
    #40 clk_run = 1'b1;
    wait (key_valid === 1'b1);
    repeat (10) @(posedge clk);

    check(unknowns == 0, $sformatf("%0d unknown output bits in %0d samples", unknowns, samples));
    $display("%0d samples of %0d output bits after the first reset", samples, $bits({row, int_rst, key, key_valid}));
    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
