// Conversion control for HANTIC: write handshake, cell pointers, rundown counter and test launcher.

`timescale 1ps / 1ps

module hantic_sync #(
  parameter bit INIT = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, meta} <= {INIT, INIT};
    else        {q, meta} <= {meta, d};
endmodule

module hantic_ctrl #(
  parameter int SETTLE        = 16,   // cycles on VRST before ARM
  parameter int WRITE_WAIT    = 3,    // cycles from TAKEN seen to WSEL low
  parameter int GUARD         = 3,    // frames seen this soon after ARM rose are lost
  parameter int IGNORE        = 4,    // CMP ignored this long after RUN
  parameter int CLEAR         = 16,
  parameter int CLEAR_TIMEOUT = 64,
  parameter int TIMEOUT       = 128,  // counter cycles before a run without CMP low ends
  parameter int STARTUP       = 256,  // clear of all cells after reset
  parameter int TEST_LAUNCH   = 4     // cycles from ARM to TSTART in test mode
) (
  input  logic       clk,             // CLKCNT
  input  logic       rst_n,
  input  logic       hold,
  input  logic [1:0] hcell,
  input  logic       test,
  input  logic       cmp,
  input  logic       p,
  input  logic       taken,
  input  logic       frame,

  output logic       wrst,
  output logic       arm,
  output logic [3:0] wsel,
  output logic [3:0] clr,
  output logic [3:0] rsel,
  output logic       run,
  output logic       brst,
  output logic       tmode,
  output logic       tstart,
  output logic       tstop,
  output logic [8:0] code,            // {count, half}
  output logic [1:0] code_cell,       // "cell" is a keyword
  output logic       valid,           // one cycle, with code and flags held until the next
  output logic       timeout,
  output logic       tflag,
  output logic       tlong,
  output logic [7:0] lost,
  output logic       stop
);

  // RESET

  logic [1:0] rst_pipe;
  logic       rst_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else        rst_pipe <= {rst_pipe[0], 1'b1};

  assign rst_q = rst_pipe[1];

  // SYNCHRONISERS

  logic frame_s, taken_s, p_s, cmp_s, test_s, hold_s;
  logic [1:0] hcell_s;
  logic frame_d, p_d;
  logic cmp_meta_n, cmp_h;            // CMP on falling edges, for the half bit

  hantic_sync sync_frame (.clk, .rst_n(rst_q), .d(frame),    .q(frame_s));
  hantic_sync sync_taken (.clk, .rst_n(rst_q), .d(taken),    .q(taken_s));
  hantic_sync sync_p     (.clk, .rst_n(rst_q), .d(p),        .q(p_s));
  hantic_sync sync_cmp   (.clk, .rst_n(rst_q), .d(cmp),      .q(cmp_s));
  hantic_sync sync_test  (.clk, .rst_n(rst_q), .d(test),     .q(test_s));
  hantic_sync sync_hold  (.clk, .rst_n(rst_q), .d(hold),     .q(hold_s));
  hantic_sync sync_hc1   (.clk, .rst_n(rst_q), .d(hcell[1]), .q(hcell_s[1]));
  hantic_sync sync_hc0   (.clk, .rst_n(rst_q), .d(hcell[0]), .q(hcell_s[0]));

  // Reset straight from the pin: a release from rst_q would have to reach these falling-edge
  // flip-flops in half a period, and a synchroniser needs no clean release.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) {cmp_h, cmp_meta_n} <= 2'b00;
    else        {cmp_h, cmp_meta_n} <= {cmp_meta_n, cmp};

  always_ff @(posedge clk or negedge rst_q)
    if (!rst_q) {frame_d, p_d} <= 2'b00;
    else        {frame_d, p_d} <= {frame_s, p_s};

  // Both CMP samples pass one more rising edge before the end of a run is decided, so that the
  // falling-edge sample drives no logic in half a period. Every code is one count higher for it.
  logic cmp_hr, cmp_sd;

  always_ff @(posedge clk or negedge rst_q)
    if (!rst_q) {cmp_hr, cmp_sd} <= 2'b00;
    else        {cmp_hr, cmp_sd} <= {cmp_h, cmp_s};

  wire frame_rise = frame_s & ~frame_d;
  wire p_fall     = p_d & ~p_s;

  // STARTUP CLEAR

  logic [8:0] startup_count;
  logic       ready;

  always_ff @(posedge clk or negedge rst_q)
    if (!rst_q) begin
      startup_count <= '0;
      ready         <= 1'b0;
    end else if (!ready) begin
      startup_count <= startup_count + 1'b1;
      if (startup_count == STARTUP - 1) ready <= 1'b1;
    end

  wire ready_now = !ready && startup_count == STARTUP - 1;

  always_ff @(posedge clk or negedge rst_q)
    if (!rst_q) wrst <= 1'b1;
    else        wrst <= !ready && !ready_now;

  // STATES

  localparam logic [2:0] W_IDLE = 3'd0, W_SELECT = 3'd1, W_SETTLE = 3'd2, W_ARMED = 3'd3,
                         W_TAKEN = 3'd4, W_RELEASE = 3'd5, W_ABORT = 3'd6;
  localparam logic [1:0] R_IDLE = 2'd0, R_BRST = 2'd1, R_RUN = 2'd2, R_CLEAR = 2'd3;

  logic [2:0] wstate;
  logic [1:0] rstate;
  logic [3:0] free;                   // cleared and not selected
  logic [1:0] wcell, wp, rcell;
  logic [5:0] wtimer, rtimer;
  logic [7:0] count;
  logic       read_tflag, read_tlong;

  // Full cells, oldest first: {tlong, tflag, discard, cell}
  logic [4:0] queue [4];
  logic [1:0] head, tail;
  logic [2:0] used;

  // WRITE DECISIONS

  logic [1:0] test_step;              // 0 short pulse next, 1 long next, 2 pair done
  logic [2:0] arm_age;
  logic [1:0] guard_left;
  logic       owned, launched, discard;
  logic [1:0] tstop_left;

  wire [1:0] target     = (tmode || hold_s) ? hcell_s : wp;
  wire       pair_done  = tmode && test_step == 2'd2;
  wire       select_now = wstate == W_IDLE && ready && !taken_s && test_s == tmode
                          && free[target] && !pair_done;
  wire       abort_now  = !launched && (test_s != tmode || ((tmode || hold_s) && hcell_s != wcell));
  wire       guard_now  = arm && arm_age < GUARD;
  wire       accept     = frame_rise && !tmode && arm && !guard_now && wstate == W_ARMED && !owned;
  wire       lose       = frame_rise && !tmode && !accept;
  wire       guard_hit  = !tmode && ((frame_rise && guard_now) || guard_left != 2'd0);
  wire       done_now   = wstate == W_TAKEN && wtimer == '0;
  wire       drop_now   = wstate == W_ABORT && wtimer == '0 && !taken_s;
  wire       push_now   = done_now || drop_now;

  // READ DECISIONS

  wire [4:0] oldest      = queue[head];
  wire       pop_now     = rstate == R_IDLE && used != '0;
  logic      past_ignore, at_limit;   // count >= IGNORE + 1 and count == TIMEOUT - 1, registered
  wire       cmp_low     = past_ignore && !cmp_hr;
  wire       end_now     = rstate == R_RUN && (cmp_low || at_limit);
  wire       timeout_now = end_now && !cmp_low;
  wire       free_now    = rstate == R_CLEAR && rtimer == '0;
  wire       clear_now   = end_now || (pop_now && oldest[2]);

  // WRITE SIDE

  always_ff @(posedge clk or negedge rst_q)
    if (!rst_q) begin
      wstate     <= W_IDLE;
      wcell      <= '0;
      wp         <= '0;
      wtimer     <= '0;
      arm        <= 1'b0;
      wsel       <= '0;
      tmode      <= 1'b0;
      tstart     <= 1'b0;
      tstop      <= 1'b0;
      tstop_left <= '0;
      test_step  <= '0;
      arm_age    <= '0;
      guard_left <= '0;
      owned      <= 1'b0;
      launched   <= 1'b0;
      discard    <= 1'b0;
    end else begin
      if (arm && arm_age != 3'd7) arm_age <= arm_age + 1'b1;
      if (frame_rise && guard_now && !tmode) guard_left <= 2'd2;
      else if (guard_left != 2'd0)           guard_left <= guard_left - 1'b1;
      if (accept) owned <= 1'b1;

      if (tstop_left != 2'd0) begin
        tstop_left <= tstop_left - 1'b1;
        if (tstop_left == 2'd1) tstop <= 1'b1;
      end

      case (wstate)
        W_IDLE: begin
          tmode <= test_s;
          if (test_s && !tmode) test_step <= 2'd0;
          if (select_now) begin
            wcell  <= target;
            wstate <= W_SELECT;
          end
        end

        // CLR fell on the last edge, so the cell is never on VCLR and VRST at once
        W_SELECT: begin
          wsel[wcell] <= 1'b1;
          wtimer      <= 6'(SETTLE - 1);
          wstate      <= W_SETTLE;
        end

        W_SETTLE:
          if (abort_now) begin
            wtimer <= 6'd3;
            wstate <= W_ABORT;
          end else if (wtimer == '0) begin
            arm      <= 1'b1;
            arm_age  <= '0;
            owned    <= 1'b0;
            launched <= 1'b0;
            wstate   <= W_ARMED;
          end else begin
            wtimer <= wtimer - 1'b1;
          end

        W_ARMED:
          if (taken_s) begin
            discard <= guard_hit;
            wtimer  <= 6'(WRITE_WAIT - 1);
            wstate  <= W_TAKEN;
          end else if (abort_now) begin
            arm    <= 1'b0;
            wtimer <= 6'd3;
            wstate <= W_ABORT;
          end else if (tmode && !launched && arm_age == 3'(TEST_LAUNCH - 1)) begin
            tstart     <= 1'b1;
            tstop_left <= test_step == 2'd0 ? 2'd1 : 2'd3;
            launched   <= 1'b1;
          end

        // WSEL falls first: the hold switch must never close again on a written cell
        W_TAKEN:
          if (done_now) begin
            wsel[wcell] <= 1'b0;
            if (!tmode && !hold_s) wp <= wcell + 1'b1;
            if (tmode) test_step <= test_step + 1'b1;
            wstate <= W_RELEASE;
          end else begin
            wtimer <= wtimer - 1'b1;
          end

        W_RELEASE: begin
          arm    <= 1'b0;
          tstart <= 1'b0;
          tstop  <= 1'b0;
          if (!arm && !taken_s) wstate <= W_IDLE;
        end

        // ARM falls first here, since a frame may still race it; the cell is cleared, not read
        W_ABORT:
          if (drop_now) begin
            wsel[wcell] <= 1'b0;
            wstate      <= W_IDLE;
          end else if (wtimer != '0) begin
            wtimer <= wtimer - 1'b1;
          end

        default: wstate <= W_IDLE;
      endcase
    end

  // CELL FLAGS

  always_ff @(posedge clk or negedge rst_q)
    if (!rst_q) begin
      free <= '0;
      clr  <= '1;
    end else begin
      if (ready_now) free <= '1;
      if (select_now) begin
        free[target] <= 1'b0;
        clr[target]  <= 1'b0;
      end
      if (clear_now)  clr[pop_now ? oldest[1:0] : rcell] <= 1'b1;
      if (free_now)   free[rcell] <= 1'b1;
    end

  // QUEUE OF FULL CELLS

  always_ff @(posedge clk or negedge rst_q)
    if (!rst_q) begin
      head  <= '0;
      tail  <= '0;
      used  <= '0;
      for (int i = 0; i < 4; i++) queue[i] <= '0;
    end else begin
      if (push_now) begin
        queue[tail] <= {tmode && test_step == 2'd1, tmode, drop_now || discard, wcell};
        tail        <= tail + 1'b1;
      end
      if (pop_now) head <= head + 1'b1;
      used <= used + 3'(push_now) - 3'(pop_now);
    end

  // READ SIDE

  always_ff @(posedge clk or negedge rst_q)
    if (!rst_q) begin
      rstate  <= R_IDLE;
      rcell   <= '0;
      rtimer  <= '0;
      count   <= '0;
      past_ignore <= 1'b0;
      at_limit    <= 1'b0;
      rsel    <= '0;
      run     <= 1'b0;
      brst    <= 1'b1;
      code    <= '0;
      code_cell <= '0;
      valid   <= 1'b0;
      timeout <= 1'b0;
      tflag   <= 1'b0;
      tlong   <= 1'b0;
      read_tflag <= 1'b0;
      read_tlong <= 1'b0;
    end else begin
      valid <= 1'b0;

      case (rstate)
        R_IDLE:
          if (pop_now) begin
            rcell      <= oldest[1:0];
            read_tflag <= oldest[3];
            read_tlong <= oldest[4];
            if (oldest[2]) begin
              rtimer <= 6'(CLEAR - 1);
              rstate <= R_CLEAR;
            end else begin
              brst   <= 1'b0;
              rstate <= R_BRST;
            end
          end

        R_BRST: begin
          rsel[rcell] <= 1'b1;
          run         <= 1'b1;
          count       <= '0;
          past_ignore <= 1'b0;
          at_limit    <= 1'b0;
          rstate      <= R_RUN;
        end

        // A stop on edge N of the run leaves count = N - 1; the half bit is CMP on the rising edges
        R_RUN:
          if (end_now) begin
            rsel    <= '0;
            run     <= 1'b0;
            brst    <= 1'b1;
            code    <= timeout_now ? 9'h1ff : {count, cmp_sd};
            code_cell <= rcell;
            timeout <= timeout_now;
            tflag   <= read_tflag;
            tlong   <= read_tlong;
            valid   <= 1'b1;
            rtimer  <= timeout_now ? 6'(CLEAR_TIMEOUT - 1) : 6'(CLEAR - 1);
            rstate  <= R_CLEAR;
          end else begin
            count       <= count + 1'b1;
            past_ignore <= count >= IGNORE;
            at_limit    <= count == 8'(TIMEOUT - 2);
          end

        R_CLEAR:
          if (free_now) rstate <= R_IDLE;
          else          rtimer <= rtimer - 1'b1;
      endcase
    end

  // LOST FRAMES

  always_ff @(posedge clk or negedge rst_q)
    if (!rst_q)                     lost <= '0;
    else if (lose && lost != 8'hff) lost <= lost + 1'b1;

  // STOP STROBE

  always_ff @(posedge clk or negedge rst_q)
    if (!rst_q) stop <= 1'b0;
    else        stop <= p_fall;

endmodule
