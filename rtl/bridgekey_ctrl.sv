// Row sequencer and per-column incremental decimators of the bridgekey readout.

`timescale 1ns / 1ps

module bridgekey_decim #(
  parameter int T = 6,
  parameter int S = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,     // clears the sums at the edge that releases the integrators
  input  logic enable,
  input  logic timeout,   // this edge takes the last allowed sample
  input  logic up,
  input  logic dn,
  output logic stop,
  output logic decision,
  output logic idle,      // not converting, as the posedge logic sees it
  output logic int_rst    // integrator reset, released half a period ahead of idle
);

  // c2 stays within +-T until the stop, so c1 stays within +-(2T+1) and c2 within +-(3T+1)
  localparam int CW = $clog2(3 * T + 2) + 1;
  localparam int RW = $clog2(S + 1);
  localparam logic signed [CW-1:0] BOUND = CW'(T);
  localparam logic [RW-1:0]        RUN   = RW'(S);

  logic signed [CW-1:0] c1, c2, c1_next, c2_next;
  logic signed [1:0]    v, v_last;
  logic [RW-1:0]        run, run_next;
  logic                 over, saturated;
  logic                 early;

  // NEXT STATE
  always_comb begin
    v = 2'sd0;
    if (up && !dn)
      v = 2'sd1;
    else if (dn && !up)
      v = -2'sd1;

    c1_next = c1 + CW'(v);
    c2_next = c2 + c1_next;

    if (v == 2'sd0)
      run_next = '0;
    else if (v == v_last)
      run_next = run + 1'b1;
    else
      run_next = RW'(1);

    over      = (c2_next > BOUND) || (c2_next < -BOUND);
    saturated = run_next >= RUN;
    stop      = !idle && (over || saturated || timeout);

    if (over)
      decision = c2_next > 0;
    else if (saturated)
      decision = v > 0;
    else
      decision = (c2_next > 0) || (c2_next == 0 && c1_next > 0);
  end

  // SUMS
  // idle is low exactly while the column converts, so it also gates the accumulation.
  // The sample taken at the starting edge is dropped because idle was still high before it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      c1     <= '0;
      c2     <= '0;
      run    <= '0;
      v_last <= '0;
      idle   <= 1'b1;
    end else if (start) begin
      c1     <= '0;
      c2     <= '0;
      run    <= '0;
      v_last <= '0;
      idle   <= !enable;
    end else if (!idle) begin
      c1     <= c1_next;
      c2     <= c2_next;
      run    <= run_next;
      v_last <= v;
      if (stop)
        idle <= 1'b1;
    end

  // RELEASE AT THE FALLING EDGE
  // The integrators are released at the falling edge before the starting edge, where int2 samples and the
  // comparators fire, so the chopped Gm's offset charge on X1 is zero at every sampling instant and the
  // first counted decision sees a whole period. The decision taken at the release is the dropped one.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      early <= 1'b0;
    else
      early <= start && enable;

  assign int_rst = idle && !early;

endmodule

module bridgekey_ctrl #(
  parameter int T    = 6,
  parameter int S    = 4,
  parameter int NMAX = 128,
  parameter int WAKE = 32
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [15:0]  col_en,
  input  logic [15:0]  up,
  input  logic [15:0]  dn,
  output logic [19:0]  row,
  output logic [15:0]  int_rst,
  output logic [319:0] key,      // bit 20*column + row
  output logic         key_valid
);

  localparam int COLS = 16;
  localparam int ROWS = 20;
  localparam int SYNC = 2;       // reset synchroniser stages, counted in the wake time
  localparam int CNTW = $clog2(NMAX > WAKE ? NMAX : WAKE);

  typedef enum logic [2:0] {WAKE_UP, CONVERT, SELECT, DONE, READY} phase_t;

  phase_t            phase;
  logic [CNTW-1:0]   count;
  logic [4:0]        row_index;
  logic [SYNC-1:0]   rst_sync;
  logic              rst_seq_n;
  logic              start, timeout, all_stopped;
  logic [COLS-1:0]   stop, decision, idle;

  // RESET SYNCHRONISER
  // Assertion stays asynchronous; release is retimed because lrstb rises at any point of the clock.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rst_sync <= '0;
    else
      rst_sync <= {rst_sync[SYNC-2:0], 1'b1};

  assign rst_seq_n = rst_sync[SYNC-1];

  // SEQUENCER
  assign start       = (phase == WAKE_UP && count == CNTW'(WAKE - SYNC - 1)) ||
                       (phase == SELECT  && count == CNTW'(2));
  assign timeout     = phase == CONVERT && count == CNTW'(NMAX - 1);
  assign all_stopped = &(idle | stop);

  always_ff @(posedge clk or negedge rst_seq_n)
    if (!rst_seq_n) begin
      phase     <= WAKE_UP;
      count     <= '0;
      row_index <= '0;
      row       <= '0;
      key_valid <= 1'b0;
    end else begin
      case (phase)
        WAKE_UP: begin
          count <= count + 1'b1;
          if (count == CNTW'(WAKE - SYNC - 3))
            row[0] <= 1'b1;
          if (start) begin
            phase <= CONVERT;
            count <= '0;
          end
        end

        CONVERT: begin
          count <= count + 1'b1;
          if (all_stopped) begin
            row   <= '0;
            count <= '0;
            if (row_index == 5'(ROWS - 1))
              phase <= DONE;
            else
              phase <= SELECT;
          end
        end

        // one period with every row off, then two with the next row on and the loops in reset
        SELECT: begin
          count <= count + 1'b1;
          if (count == '0) begin
            row       <= ROWS'(1) << (row_index + 1'b1);
            row_index <= row_index + 1'b1;
          end
          if (start) begin
            phase <= CONVERT;
            count <= '0;
          end
        end

        DONE: begin
          phase     <= READY;
          key_valid <= 1'b1;
        end

        default: ;
      endcase
    end

  // DECIMATORS
  for (genvar c = 0; c < COLS; c++) begin : column
    bridgekey_decim #(.T(T), .S(S)) decim (
      .clk      (clk),
      .rst_n    (rst_seq_n),
      .start    (start),
      .enable   (col_en[c]),
      .timeout  (timeout),
      .up       (up[c]),
      .dn       (dn[c]),
      .stop     (stop[c]),
      .decision (decision[c]),
      .idle     (idle[c]),
      .int_rst  (int_rst[c])
    );
  end

  // KEY
  always_ff @(posedge clk or negedge rst_seq_n)
    if (!rst_seq_n)
      key <= '0;
    else
      for (int c = 0; c < COLS; c++)
        for (int r = 0; r < ROWS; r++)
          if (stop[c] && row_index == 5'(r))
            key[ROWS * c + r] <= decision[c];

endmodule
