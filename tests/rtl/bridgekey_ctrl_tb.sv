// Self-checking testbench of the control logic around behavioural models of the column loops.

`timescale 1ns / 1ps

module bridgekey_ctrl_tb;

  localparam int  COLS   = 16;
  localparam int  ROWS   = 20;
  localparam int  NMAX   = 128;
  localparam int  WAKE   = 32;
  localparam int  T      = 6;
  localparam int  S      = 4;
  localparam real PERIOD = 50.0;

  // LOOP CONSTANTS
  localparam real B1 = 0.1;      // x1 step of one full DAC pulse
  localparam real A2 = 0.5;
  localparam real VQ = 0.025;
  localparam real UFS_MV = 4.0;  // full-scale bridge voltage

  localparam int MODE_LOOP    = 0;
  localparam int MODE_PATTERN = 1;
  localparam int BOTH         = 2;  // up and dn high together

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic [15:0]  col_en = '1;
  logic [15:0]  up = '0;
  logic [15:0]  dn = '0;
  wire  [19:0]  row;
  wire  [15:0]  int_rst;
  wire  [319:0] key;
  wire          key_valid;

  bridgekey_ctrl #(.T(T), .S(S), .NMAX(NMAX), .WAKE(WAKE)) dut (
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

  always #(PERIOD / 2) clk = ~clk;

  // STIMULUS SETTINGS
  int  mode    = MODE_LOOP;
  bit  stale   = 1'b0;   // comparators hold up while their loop is in reset
  bit  garbage = 1'b0;   // disabled columns see random decisions
  real u_cell [COLS][ROWS];

  // RESULTS
  int passed = 0;
  int failed = 0;
  int violations;
  int edge_count;
  int expected_row;
  int row_on_edge;
  int row_off_edge;
  int valid_edge;
  int n_count [COLS];
  int cycles  [COLS][ROWS];
  bit released [COLS];
  logic [19:0] row_prev;
  logic [15:0] int_rst_prev;
  logic        key_valid_prev;
  realtime     release_time;
  realtime     valid_time;

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic violation(input string what);
    violations++;
    if (violations <= 10)
      $display("  at %0t edge %0d: %s", $time, edge_count, what);
  endtask

  // REFERENCE DECISION
  // The same loop run in isolation, with the stop rules written out once more.
  task automatic reference(input real u, output bit decision, output int periods);
    real x1, x2, y;
    int  v, v_prev, c1, c2, run, last;
    x1 = 0.0; x2 = 0.0; v_prev = 0; c1 = 0; c2 = 0; run = 0; last = 0;
    for (int n = 1; n <= NMAX; n++) begin
      x1 = x1 + B1 * (u - v_prev);
      y  = x2 + x1;
      v  = (y > VQ) ? 1 : ((y < -VQ) ? -1 : 0);
      x2 = x2 + A2 * x1;
      c1 = c1 + v;
      c2 = c2 + c1;
      run  = (v != 0 && v == last) ? run + 1 : ((v != 0) ? 1 : 0);
      last = v;
      if (c2 > T || c2 < -T) begin
        decision = c2 > 0;
        periods  = n;
        return;
      end
      if (run >= S) begin
        decision = v > 0;
        periods  = n;
        return;
      end
      v_prev = v;
    end
    decision = (c2 > 0) || (c2 == 0 && c1 > 0);
    periods  = NMAX;
  endtask

  // DECISION PATTERNS
  function automatic int pattern_v(input int index, input int n);
    case (index)
      0:  return (n == 1) ? -1 : ((n == 2 || n == NMAX) ? 1 : 0);   // timeout, c2 = 0, c1 = +1
      1:  return (n == 1) ? 1 : ((n == 2 || n == NMAX) ? -1 : 0);   // timeout, c2 = 0, c1 = -1
      2:  return 0;                                                 // timeout, all zero
      3:  return (n == 1) ? 1 : ((n == 2) ? -1 : 0);                // timeout, c2 = +1
      4:  return (n == 1) ? -1 : ((n == 2) ? 1 : 0);                // timeout, c2 = -1
      5:  return (n == 1) ? -1 : 1;                                 // run of four ups
      6:  return (n == 1) ? 1 : -1;                                 // run of four downs
      7:  return BOTH;                                              // both high counts as zero
      8:  return 1;                                                 // bound and run together
      9:  return (n % 2) ? 1 : 0;                                   // bound, no run
      10: return (n == 1) ? -1 : ((n == 5) ? BOTH : 1);             // run broken by both high
      default: return 0;
    endcase
  endfunction

  function automatic bit pattern_decision(input int index);
    case (index)
      0, 3, 5, 8, 9, 10: return 1'b1;
      default:           return 1'b0;
    endcase
  endfunction

  function automatic int pattern_periods(input int index);
    case (index)
      5, 6, 9: return 5;
      8:       return 4;
      10:      return 6;
      default: return NMAX;
    endcase
  endfunction

  function automatic int active_row();
    for (int r = 0; r < ROWS; r++)
      if (row[r])
        return r;
    return expected_row < ROWS ? expected_row : ROWS - 1;
  endfunction

  // COLUMN MODELS
  // Each loop is updated at the falling clock edge, where the comparators decide,
  // so the logic samples the decision of period n at the n-th rising edge after release.
  real x1 [COLS];
  real x2 [COLS];
  int  v_prev [COLS];
  int  sample [COLS];

  always @(negedge clk) begin
    int  r, v;
    real y;
    r = active_row();
    for (int c = 0; c < COLS; c++) begin
      if (int_rst[c] !== 1'b0) begin
        x1[c] = 0.0;
        x2[c] = 0.0;
        v_prev[c] = 0;
        sample[c] = 0;
        v = stale ? 1 : 0;
      end else begin
        sample[c]++;
        if (mode == MODE_PATTERN)
          v = pattern_v(r % 11, sample[c]);
        else begin
          x1[c] = x1[c] + B1 * (u_cell[c][r] - v_prev[c]);
          y = x2[c] + x1[c];
          v = (y > VQ) ? 1 : ((y < -VQ) ? -1 : 0);
          x2[c] = x2[c] + A2 * x1[c];
          v_prev[c] = v;
        end
      end
      if (garbage && !col_en[c])
        {up[c], dn[c]} = 2'($urandom);
      else begin
        up[c] = (v == 1 || v == BOTH);
        dn[c] = (v == -1 || v == BOTH);
      end
    end
  end

  // SEQUENCE MONITOR
  task automatic monitor_edge();
    edge_count++;

    for (int c = 0; c < COLS; c++) begin
      if (int_rst_prev[c] && !int_rst[c]) begin
        n_count[c] = 0;
        released[c] = 1'b1;
        if (edge_count - row_on_edge != 2)
          violation($sformatf("column %0d released %0d periods after its row rose", c,
                              edge_count - row_on_edge));
        if (expected_row == 0 && edge_count != WAKE)
          violation($sformatf("first release at edge %0d", edge_count));
      end else if (!int_rst_prev[c]) begin
        n_count[c]++;
        if (int_rst[c] && expected_row < ROWS)
          cycles[c][expected_row] = n_count[c];
      end
      if (!int_rst[c] && row !== ROWS'(1) << expected_row)
        violation($sformatf("column %0d converts while row is %h", c, row));
      if (!col_en[c] && !int_rst[c])
        violation($sformatf("disabled column %0d left reset", c));
    end

    if (!$onehot0(row))
      violation($sformatf("row select %h is not one-hot", row));
    if (row != 0 && row_prev != 0 && row != row_prev)
      violation("row changed without a break");
    if (row != 0 && row_prev == 0) begin
      row_on_edge = edge_count;
      if (row !== ROWS'(1) << expected_row)
        violation($sformatf("row %h selected, row %0d expected", row, expected_row));
      if (expected_row == 0 && edge_count != WAKE - 2)
        violation($sformatf("row 0 selected at edge %0d", edge_count));
      if (expected_row > 0 && edge_count - row_off_edge != 1)
        violation($sformatf("rows off for %0d periods", edge_count - row_off_edge));
    end
    if (row == 0 && row_prev != 0) begin
      row_off_edge = edge_count;
      expected_row++;
    end

    if (key_valid && !key_valid_prev) begin
      valid_edge = edge_count;
      valid_time = $realtime - 1.0;
      if (row != 0 || int_rst != '1)
        violation("key_valid with a row selected or a loop running");
      if (expected_row != ROWS)
        violation($sformatf("key_valid after %0d rows", expected_row));
      if (edge_count - row_off_edge != 1)
        violation($sformatf("key_valid %0d periods after the last row", edge_count - row_off_edge));
    end
    if (!key_valid && key_valid_prev)
      violation("key_valid fell while rst_n is high");

    row_prev = row;
    int_rst_prev = int_rst;
    key_valid_prev = key_valid;
  endtask

  // Outputs are read 1 ns after each rising edge, unless rst_n fell in between.
  always @(posedge clk) if (rst_n) begin
    #1;
    if (rst_n)
      monitor_edge();
  end

  // RUN ONE KEY
  task automatic arm_monitor();
    violations = 0;
    edge_count = 0;
    expected_row = 0;
    row_on_edge = 0;
    row_off_edge = 0;
    valid_edge = 0;
    row_prev = '0;
    int_rst_prev = '1;
    key_valid_prev = 1'b0;
    for (int c = 0; c < COLS; c++) begin
      released[c] = 1'b0;
      for (int r = 0; r < ROWS; r++)
        cycles[c][r] = -1;
    end
  endtask

  task automatic rebuild(input logic [15:0] enable);
    rst_n = 1'b0;
    col_en = enable;
    repeat (3) @(posedge clk);
    arm_monitor();
    #13;                             // release away from the clock edge
    rst_n = 1'b1;
    release_time = $realtime;
    while (!key_valid && edge_count < 3000)
      @(posedge clk);
    repeat (4) @(posedge clk);
  endtask

  // CHECK ONE KEY
  task automatic check_key(input string name, input bit windows);
    bit expected;
    int periods, bits_ok, cycles_ok;
    int half_min, half_max, two_min, two_max;
    real u;
    bits_ok = 0;
    cycles_ok = 0;
    half_min = NMAX + 1;
    half_max = 0;
    two_min = NMAX + 1;
    two_max = 0;

    check(key_valid === 1'b1, $sformatf("%s: key_valid never rose", name));
    check(violations == 0, $sformatf("%s: %0d sequence violations", name, violations));

    for (int c = 0; c < COLS; c++) begin
      if (!col_en[c]) begin
        check(key[ROWS*c +: ROWS] === '0, $sformatf("%s: disabled column %0d reads %h", name, c,
                                                     key[ROWS*c +: ROWS]));
        check(!released[c], $sformatf("%s: disabled column %0d was released", name, c));
        continue;
      end
      for (int r = 0; r < ROWS; r++) begin
        if (mode == MODE_PATTERN) begin
          expected = pattern_decision(r % 11);
          periods  = pattern_periods(r % 11);
        end else begin
          u = u_cell[c][r];
          reference(u, expected, periods);
          if (u != 0.0)
            check(expected == (u > 0.0), $sformatf("%s: reference gives the wrong sign at u = %0.3f", name, u));
          if (u == 0.125 || u == -0.125) begin
            half_min = (cycles[c][r] < half_min) ? cycles[c][r] : half_min;
            half_max = (cycles[c][r] > half_max) ? cycles[c][r] : half_max;
          end
          if (u == 0.5 || u == -0.5) begin
            two_min = (cycles[c][r] < two_min) ? cycles[c][r] : two_min;
            two_max = (cycles[c][r] > two_max) ? cycles[c][r] : two_max;
          end
        end
        if (key[ROWS*c + r] === expected)
          bits_ok++;
        check(key[ROWS*c + r] === expected, $sformatf("%s: column %0d row %0d bit %b, expected %b",
                                                      name, c, r, key[ROWS*c + r], expected));
        if (cycles[c][r] == periods)
          cycles_ok++;
        check(cycles[c][r] == periods, $sformatf("%s: column %0d row %0d decided after %0d periods, expected %0d",
                                                 name, c, r, cycles[c][r], periods));
      end
    end

    $display("%s: %0d bits and %0d decision times as expected over %0d columns", name, bits_ok,
             cycles_ok, $countones(col_en));
    if (windows) begin
      $display("%s: 0.5 mV cells decide in %0d to %0d periods, 2 mV cells in %0d to %0d", name,
               half_min, half_max, two_min, two_max);
      check(half_min >= 9 && half_max <= 10, $sformatf("%s: 0.5 mV cells outside 9 to 10 periods", name));
      check(two_min >= 4 && two_max <= 5, $sformatf("%s: 2 mV cells outside 4 to 5 periods", name));
    end
  endtask

  // ASYNCHRONOUS RESET CHECK
  task automatic check_cleared(input string name);
    #1;
    check(row === '0, $sformatf("%s: row %h with rst_n low", name, row));
    check(int_rst === '1, $sformatf("%s: int_rst %h with rst_n low", name, int_rst));
    check(key === '0, $sformatf("%s: key not cleared", name));
    check(key_valid === 1'b0, $sformatf("%s: key_valid high with rst_n low", name));
  endtask

  // CELL SETS
  real cell_values [10] = '{0.125, -0.125, 0.5, -0.5, 0.85, 0.95, 1.05, -0.85, -0.95, -1.05};

  task automatic fill_cells(input int column_step, input int row_step, input int offset);
    for (int c = 0; c < COLS; c++)
      for (int r = 0; r < ROWS; r++)
        u_cell[c][r] = cell_values[(column_step * c + row_step * r + offset) % 10];
  endtask

  task automatic fill_zero();
    for (int c = 0; c < COLS; c++)
      for (int r = 0; r < ROWS; r++)
        u_cell[c][r] = 0.0;
  endtask

  // TESTS
  initial begin
    real rebuild_us;
    logic [319:0] key_held;

    $display("cells in units of full scale (%0.1f mV): 0.125 is 0.5 mV, 0.5 is 2 mV", UFS_MV);

    // longest rebuild, every conversion times out
    mode = MODE_LOOP;
    fill_zero();
    rebuild(16'hffff);
    check_key("timeouts", 1'b0);
    rebuild_us = (valid_time - release_time) / 1000.0;
    $display("timeouts: key_valid at edge %0d, %0.2f us after rst_n rose", valid_edge, rebuild_us);
    check(valid_edge == WAKE + ROWS * NMAX + (ROWS - 1) * 3 + 1,
          $sformatf("timeouts: key_valid at edge %0d", valid_edge));
    check(rebuild_us <= 150.0, "timeouts: rebuild longer than 150 us");
    key_held = key;
    repeat (200) @(posedge clk);
    check(key_valid === 1'b1 && key === key_held, "timeouts: key or key_valid changed while held");

    #7 rst_n = 1'b0;
    check_cleared("reset after key_valid");

    // every column, loop model
    fill_cells(3, 1, 0);
    rebuild(16'hffff);
    check_key("all columns", 1'b1);

    // column mask, stale latches, random decisions on disabled columns
    stale = 1'b1;
    garbage = 1'b1;
    fill_cells(7, 3, 1);
    rebuild(16'ha5c3);
    check_key("masked columns", 1'b1);
    stale = 1'b0;
    garbage = 1'b0;

    // decision rules on explicit sequences
    mode = MODE_PATTERN;
    rebuild(16'h0001);
    check_key("patterns", 1'b0);
    mode = MODE_LOOP;

    // reset in the middle of a conversion, then a clean restart
    fill_cells(3, 1, 0);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    arm_monitor();
    #13 rst_n = 1'b1;
    wait (row[5] === 1'b1 && int_rst[0] === 1'b0);
    @(posedge clk);
    repeat (2) @(posedge clk);
    #17 rst_n = 1'b0;
    check_cleared("reset during row 5");
    repeat (3) @(posedge clk);
    check(row === '0 && int_rst === '1 && key === '0 && key_valid === 1'b0,
          "reset during row 5: outputs moved while rst_n low");
    rebuild(16'hffff);
    check_key("restart", 1'b1);

    $display("rebuild_us = %0.2f", rebuild_us);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
