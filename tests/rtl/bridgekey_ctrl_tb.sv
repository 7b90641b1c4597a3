// Self-checking testbench of the control logic, driven by the decision sequences of modelled dies.

`timescale 1ns / 1ps

module bridgekey_ctrl_tb;

  localparam int  COLS   = 16;
  localparam int  ROWS   = 20;
  localparam int  NMAX   = 128;
  localparam int  WAKE   = 32;
  localparam int  T      = 6;
  localparam int  S      = 4;
  localparam real PERIOD = 50.0;

  localparam int MODE_CASES   = 0;
  localparam int MODE_PATTERN = 1;
  localparam int BOTH         = 2;  // up and dn high together

  // CASE FILES
  // Written by tools/logic_cases.py from the readout model, one file a die in the folder given by +cases.
  localparam int DIES     = 4;
  localparam int TIMEOUTS = 0;
  localparam int ALL      = 1;
  localparam int MASKED   = 2;
  localparam int EDGES    = 3;

  string           die_name [DIES] = '{"timeouts", "all", "masked", "edges"};
  logic [15:0]     die_enable  [DIES];
  int              die_rebuild [DIES];
  bit              cell_bit     [DIES*COLS*ROWS];
  int              cell_periods [DIES*COLS*ROWS];
  logic [NMAX-1:0] cell_up      [DIES*COLS*ROWS];
  logic [NMAX-1:0] cell_dn      [DIES*COLS*ROWS];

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
  int  mode    = MODE_CASES;
  int  die     = TIMEOUTS;
  bit  stale   = 1'b0;   // comparators hold up while their loop is in reset
  bit  garbage = 1'b0;   // disabled columns see random decisions

  // RESULTS
  int passed = 0;
  int failed = 0;
  int violations;
  int edge_count;
  int expected_row;
  int row_on_edge;
  int row_off_edge;
  int valid_edge;
  int written_count;
  int n_count [COLS];
  int cycles  [COLS][ROWS];
  bit written [COLS][ROWS];
  bit released [COLS];
  logic [19:0]  row_prev;
  logic [15:0]  int_rst_prev;
  logic [319:0] key_prev;
  logic         key_valid_prev;
  realtime      release_time;
  realtime      valid_time;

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

  function automatic int slot(input int d, input int c, input int r);
    return (d * COLS + c) * ROWS + r;
  endfunction

  // READING THE CASES
  // A file that is missing, garbled or cut short fails the bench, since its die would go unchecked.
  task automatic load_die(input string folder, input int d, output bit ok);
    string path, line, word, votes, problem;
    int fd, code, column, row_number, value, periods, count;
    logic [15:0] enable;
    bit seen [COLS][ROWS];

    ok = 1'b0;
    count = 0;
    problem = "";
    for (int c = 0; c < COLS; c++)
      for (int r = 0; r < ROWS; r++)
        seen[c][r] = 1'b0;
    path = {folder, "/", die_name[d], ".txt"};
    fd = $fopen(path, "r");
    if (fd == 0) begin
      check(1'b0, $sformatf("cannot open %s", path));
      return;
    end

    code = $fgets(line, fd);
    if (code == 0 || line.len() < 12 || line.substr(0, 11) != "// Generated")
      problem = "the first line does not say that the file is generated";

    if (problem == "") begin
      code = $fscanf(fd, "%s %h", word, enable);
      if (code != 2 || word != "enable" || $isunknown(enable))
        problem = "no enable line";
    end
    if (problem == "") begin
      code = $fscanf(fd, "%s %d", word, value);
      if (code != 2 || word != "rebuild" || value <= WAKE)
        problem = "no rebuild line";
    end
    die_enable[d] = enable;
    die_rebuild[d] = value;

    while (problem == "") begin
      code = $fscanf(fd, "%s", word);
      if (code != 1) begin
        problem = "no end line";
        break;
      end
      if (word == "end")
        break;
      code = $fscanf(fd, "%d %d %d %d %s", column, row_number, value, periods, votes);
      if (word != "cell" || code != 5) begin
        problem = $sformatf("unreadable line after %0d cells", count);
        break;
      end
      if (column < 0 || column >= COLS || row_number < 0 || row_number >= ROWS || !enable[column] ||
          seen[column][row_number] || value < 0 || value > 1 || periods < 1 || periods > NMAX ||
          votes.len() != periods) begin
        problem = $sformatf("cell %0d %0d out of range, repeated or inconsistent", column, row_number);
        break;
      end
      seen[column][row_number] = 1'b1;
      count++;
      cell_bit[slot(d, column, row_number)] = value;
      cell_periods[slot(d, column, row_number)] = periods;
      cell_up[slot(d, column, row_number)] = '0;
      cell_dn[slot(d, column, row_number)] = '0;
      for (int n = 0; n < periods; n++)
        case (votes[n])
          "+": cell_up[slot(d, column, row_number)][n] = 1'b1;
          "-": cell_dn[slot(d, column, row_number)][n] = 1'b1;
          "0": ;
          default: problem = $sformatf("cell %0d %0d has vote '%s'", column, row_number, votes.substr(n, n));
        endcase
    end

    if (problem == "" && $fscanf(fd, "%s", word) == 1)
      problem = "text after the end line";
    for (int c = 0; c < COLS; c++)
      for (int r = 0; r < ROWS; r++)
        if (problem == "" && enable[c] && !seen[c][r])
          problem = $sformatf("no cell %0d %0d", c, r);
    $fclose(fd);

    ok = problem == "";
    check(ok, $sformatf("%s: %s", path, problem));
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

  // EXPECTED RESULT OF ONE CELL
  function automatic bit expected_bit(input int c, input int r);
    return (mode == MODE_PATTERN) ? pattern_decision(r % 11) : cell_bit[slot(die, c, r)];
  endfunction

  function automatic int expected_periods(input int c, input int r);
    return (mode == MODE_PATTERN) ? pattern_periods(r % 11) : cell_periods[slot(die, c, r)];
  endfunction

  function automatic int active_row();
    for (int r = 0; r < ROWS; r++)
      if (row[r])
        return r;
    return expected_row < ROWS ? expected_row : ROWS - 1;
  endfunction

  // COLUMN DECISIONS
  // Comparators decide at the falling clock edge, so the logic samples the decision of
  // period n at the n-th rising edge after release.
  int sample [COLS];

  always @(negedge clk) begin
    int r, v, k;
    r = active_row();
    for (int c = 0; c < COLS; c++) begin
      if (int_rst[c] !== 1'b0) begin
        sample[c] = 0;
        v = stale ? 1 : 0;
      end else begin
        sample[c]++;
        k = slot(die, c, r);
        if (mode == MODE_PATTERN)
          v = pattern_v(r % 11, sample[c]);
        else if (sample[c] > NMAX)
          v = 0;
        else
          v = cell_up[k][sample[c] - 1] ? 1 : (cell_dn[k][sample[c] - 1] ? -1 : 0);
      end
      if (garbage && !col_en[c])
        {up[c], dn[c]} = 2'($urandom);
      else begin
        up[c] = (v == 1 || v == BOTH);
        dn[c] = (v == -1 || v == BOTH);
      end
    end
  end

  // RELEASE TIMING
  // Integrators are released at a falling edge, where int2 samples and the comparators fire.
  logic [15:0] int_rst_seen = '1;

  always @(int_rst) begin
    for (int c = 0; c < COLS; c++)
      if (int_rst_seen[c] === 1'b1 && int_rst[c] === 1'b0 && clk !== 1'b0)
        violation($sformatf("column %0d released while the clock is high", c));
    int_rst_seen = int_rst;
  end

  // SEQUENCE MONITOR
  task automatic monitor_edge();
    logic [319:0] changed;
    int unwritten;
    edge_count++;
    changed = key ^ key_prev;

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
        if (int_rst[c] && expected_row < ROWS) begin
          cycles[c][expected_row] = n_count[c];
          written[c][expected_row] = 1'b1;
          written_count++;
          changed[ROWS*c + expected_row] = 1'b0;
          if (key[ROWS*c + expected_row] !== expected_bit(c, expected_row))
            violation($sformatf("column %0d row %0d wrote %b", c, expected_row, key[ROWS*c + expected_row]));
          if (n_count[c] != expected_periods(c, expected_row))
            violation($sformatf("column %0d row %0d stopped after %0d periods", c, expected_row, n_count[c]));
        end
      end
      if (!int_rst[c] && row !== ROWS'(1) << expected_row)
        violation($sformatf("column %0d converts while row is %h", c, row));
      if (!col_en[c] && !int_rst[c])
        violation($sformatf("disabled column %0d left reset", c));
    end
    if (changed !== '0)
      violation("key changed without a stop");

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
      unwritten = 0;
      for (int c = 0; c < COLS; c++)
        for (int r = 0; r < ROWS; r++)
          if (col_en[c] && !written[c][r])
            unwritten++;
      if (unwritten != 0)
        violation($sformatf("key_valid with %0d key bits not yet written", unwritten));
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
    key_prev = key;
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
    written_count = 0;
    row_prev = '0;
    int_rst_prev = '1;
    key_prev = '0;
    key_valid_prev = 1'b0;
    for (int c = 0; c < COLS; c++) begin
      released[c] = 1'b0;
      for (int r = 0; r < ROWS; r++) begin
        cycles[c][r] = -1;
        written[c][r] = 1'b0;
      end
    end
  endtask

  // Call with rst_n low; the release falls between clock edges.
  task automatic launch(input int d);
    die = d;
    col_en = (mode == MODE_PATTERN) ? 16'h0001 : die_enable[d];
    stale = mode == MODE_CASES && d == MASKED;
    garbage = stale;
    arm_monitor();
    #13 rst_n = 1'b1;
    release_time = $realtime;
  endtask

  task automatic rebuild(input int d);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    launch(d);
    finish_rebuild();
  endtask

  task automatic finish_rebuild();
    while (!key_valid && edge_count < 3000)
      @(posedge clk);
    repeat (4) @(posedge clk);
  endtask

  // CHECK ONE KEY
  task automatic check_key(input string name);
    bit expected;
    int periods, bits_ok, cycles_ok;
    bits_ok = 0;
    cycles_ok = 0;

    check(key_valid === 1'b1, $sformatf("%s: key_valid never rose", name));
    check(violations == 0, $sformatf("%s: %0d sequence violations", name, violations));
    if (mode == MODE_CASES)
      check(valid_edge == die_rebuild[die], $sformatf("%s: key_valid at edge %0d, the model gives %0d", name,
                                                      valid_edge, die_rebuild[die]));

    for (int c = 0; c < COLS; c++) begin
      if (!col_en[c]) begin
        check(key[ROWS*c +: ROWS] === '0, $sformatf("%s: disabled column %0d reads %h", name, c,
                                                     key[ROWS*c +: ROWS]));
        check(!released[c], $sformatf("%s: disabled column %0d was released", name, c));
        continue;
      end
      for (int r = 0; r < ROWS; r++) begin
        expected = expected_bit(c, r);
        periods  = expected_periods(c, r);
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

    $display("%s: %0d bits and %0d decision times as expected over %0d columns, key_valid at edge %0d", name,
             bits_ok, cycles_ok, $countones(col_en), valid_edge);
  endtask

  // ASYNCHRONOUS RESET CHECK
  task automatic check_cleared(input string name);
    #1;
    check(row === '0, $sformatf("%s: row %h with rst_n low", name, row));
    check(int_rst === '1, $sformatf("%s: int_rst %h with rst_n low", name, int_rst));
    check(key === '0, $sformatf("%s: key not cleared", name));
    check(key_valid === 1'b0, $sformatf("%s: key_valid high with rst_n low", name));
  endtask

  // RESETS DURING A REBUILD
  // EN falls at each of these points, and the rebuild that follows runs until the next one.
  localparam int CUTS   = 9;
  localparam int GLITCH = 6;
  string cut_name [CUTS] = '{"early in wake-up", "in wake-up with row 0 on", "in select with every row off",
                             "in select with row 4 on", "in the conversion of row 5", "at a stop in row 7",
                             "as a glitch in row 9", "in done", "after key_valid"};

  task automatic wait_for_cut(input int point);
    case (point)
      0: wait (edge_count == 5);
      1: wait (row[0] === 1'b1);
      2: begin
        wait (row[3] === 1'b1);
        wait (row === '0);
      end
      3: wait (row[4] === 1'b1);
      4: begin
        wait (row[5] === 1'b1 && int_rst !== '1);
        repeat (3) @(posedge clk);
      end
      5: begin
        wait (row[7] === 1'b1 && int_rst !== '1);
        do begin
          @(posedge clk);
          #2;
        end while ((int_rst & col_en) === '0);
        check(row[7] === 1'b1 && (~int_rst & col_en) !== '0, "row 7: every column stopped at once");
      end
      GLITCH: begin
        wait (row[9] === 1'b1 && int_rst !== '1);
        @(posedge clk);
      end
      7: begin
        wait (row[19] === 1'b1);
        wait (row === '0);
        #2 check(key_valid === 1'b0, "done: key_valid rose with the last row");
      end
      default: begin
        wait (key_valid === 1'b1);
        repeat (5) @(posedge clk);
      end
    endcase
  endtask

  task automatic cut(input int point, input int next);
    string name;
    name = $sformatf("reset %s", cut_name[point]);
    wait_for_cut(point);
    #7;
    check(violations == 0, $sformatf("%s: %0d violations before the reset", name, violations));
    $display("%s: %0d bits written as expected before the reset", name, written_count);
    rst_n = 1'b0;
    check_cleared(name);
    if (point == GLITCH) begin
      #3 launch(next);
    end else begin
      repeat (3) @(posedge clk);
      check(row === '0 && int_rst === '1 && key === '0 && key_valid === 1'b0,
            $sformatf("%s: outputs moved while rst_n low", name));
      launch(next);
    end
  endtask

  // A rebuild that never reaches its next step would otherwise hang the run.
  initial begin
    #(PERIOD * 40000);
    check(1'b0, "the run did not finish in 40000 periods");
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // TESTS
  initial begin
    string folder;
    real rebuild_us;
    logic [319:0] key_held;
    bit ok, loaded;

    loaded = 1'b1;
    if (!$value$plusargs("cases=%s", folder)) begin
      check(1'b0, "no +cases folder given");
      loaded = 1'b0;
    end else
      for (int d = 0; d < DIES; d++) begin
        load_die(folder, d, ok);
        loaded &= ok;
      end
    if (!loaded) begin
      $display("failures = %0d", failed);
      $display("%0d passed, %0d failed", passed, failed);
      $finish;
    end

    // longest rebuild, every conversion times out
    mode = MODE_CASES;
    rebuild(TIMEOUTS);
    check_key("timeouts");
    rebuild_us = (valid_time - release_time) / 1000.0;
    $display("timeouts: key_valid %0.2f us after rst_n rose", rebuild_us);
    check(valid_edge == WAKE + ROWS * NMAX + (ROWS - 1) * 3 + 1,
          $sformatf("timeouts: key_valid at edge %0d", valid_edge));
    check(rebuild_us <= 150.0, "timeouts: rebuild longer than 150 us");
    key_held = key;
    repeat (200) @(posedge clk);
    check(key_valid === 1'b1 && key === key_held, "timeouts: key or key_valid changed while held");

    #7 rst_n = 1'b0;
    check_cleared("reset after key_valid");

    // modelled dies
    rebuild(ALL);
    check_key("all columns");
    rebuild(MASKED);
    check_key("masked columns");
    rebuild(EDGES);
    check_key("edge cells");

    // decision rules on explicit sequences
    mode = MODE_PATTERN;
    rebuild(TIMEOUTS);
    check_key("patterns");
    mode = MODE_CASES;

    // reset at every phase of a rebuild, then a clean restart
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    launch(ALL);
    for (int point = 0; point < CUTS; point++)
      cut(point, (point % 3 == 0) ? EDGES : ((point % 3 == 1) ? MASKED : ALL));
    finish_rebuild();
    check_key("restart");

    $display("rebuild_us = %0.2f", rebuild_us);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
