// Self-checking testbench of hantic_ctrl around the real-number model of hantic_core.

`timescale 1ps / 1fs

module tb_hantic_ctrl;
  import hantic_model_pkg::*;

  localparam int  TCNT      = 2000;     // CLKCNT period
  localparam int  OUT_DELAY = 100;      // logic output to analog pin
  localparam int  GUARD     = 3;
  localparam real TOLERANCE = 1.0;      // counts, integer code against the model's unrounded code

  // The code counts CMP's fall through two flip-flops on half-period samples and one more on the
  // rising edge, from RUN at the logic and not at the pin. That adds 2.5 counts and the pin delay,
  // and truncation to half a count takes 0.25 off on average.
  localparam real LATENCY = 2.5 + real'(OUT_DELAY) / TCNT - 0.25;

  hantic_params_t params;

  int    failures = 0;
  string case_name = "start";

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t in %s: %s", $time, case_name, what);
    if (failures == 100) begin
      $display("failures = %0d", failures);
      $finish(0);
    end
  endtask

  // CLOCKS
  // CLKTS rises on every other rising CLKCNT edge, and falls on the ones between.

  logic clk = 1'b0, clkts = 1'b0;

  initial begin
    #1000;
    forever begin
      clk = 1'b1;
      #1000 clk = 1'b0;
      #1000;
    end
  end

  initial begin
    #1000;
    forever begin
      clkts = 1'b1;
      #2000 clkts = 1'b0;
      #2000;
    end
  end

  function automatic longint next_clk_rise(input realtime t);
    return 1000 + TCNT * (longint'($floor((t - 1000) / TCNT)) + 1);
  endfunction

  // DEVICE UNDER TEST

  logic       rst_n = 1'b0, hold = 1'b0, test = 1'b0, frame = 1'b0;
  logic [1:0] hcell = 2'd0;
  wire        p, taken, cmp_model;
  wire        cmp = cmp_model;          // forced high for a read that must time out

  logic       wrst, arm, run, brst, tmode, tstart, tstop, valid, timeout, tflag, tlong, stop;
  logic [3:0] wsel, clr, rsel;
  logic [8:0] code;
  logic [1:0] code_cell;
  logic [7:0] lost;

  hantic_ctrl dut (
    .clk, .rst_n, .hold, .hcell, .test, .cmp, .p, .taken, .frame,
    .wrst, .arm, .wsel, .clr, .rsel, .run, .brst, .tmode, .tstart, .tstop,
    .code, .code_cell, .valid, .timeout, .tflag, .tlong, .lost, .stop
  );

  // Pins as the analog blocks see them
  logic       wrst_pin = 1'b1, arm_pin = 1'b0, run_pin = 1'b0, brst_pin = 1'b1, tmode_pin = 1'b0;
  logic       tstart_pin = 1'b0, tstop_pin = 1'b0;
  logic [3:0] wsel_pin = '0, clr_pin = '1, rsel_pin = '0;

  always @(wrst)   wrst_pin   <= #OUT_DELAY wrst;
  always @(arm)    arm_pin    <= #OUT_DELAY arm;
  always @(run)    run_pin    <= #OUT_DELAY run;
  always @(brst)   brst_pin   <= #OUT_DELAY brst;
  always @(tmode)  tmode_pin  <= #OUT_DELAY tmode;
  always @(tstart) tstart_pin <= #OUT_DELAY tstart;
  always @(tstop)  tstop_pin  <= #OUT_DELAY tstop;
  always @(wsel)   wsel_pin   <= #OUT_DELAY wsel;
  always @(clr)    clr_pin    <= #OUT_DELAY clr;
  always @(rsel)   rsel_pin   <= #OUT_DELAY rsel;

  real vcell [4], vrbus;

  hantic_model core (
    .frame, .clkts, .clkcnt(clk), .wrst(wrst_pin), .arm(arm_pin), .tmode(tmode_pin),
    .tstart(tstart_pin), .tstop(tstop_pin), .run(run_pin), .brst(brst_pin),
    .wsel(wsel_pin), .clr(clr_pin), .rsel(rsel_pin),
    .p, .taken, .cmp(cmp_model), .vcell, .vrbus
  );

  function automatic int index_of(input logic [3:0] onehot);
    for (int i = 0; i < 4; i++) if (onehot[i]) return i;
    return -1;
  endfunction

  // FRAMES AND PULSES
  // The bench predicts from its own stimulus which frames the width generator takes and which
  // clock edge must end each pulse, and checks P against it.

  int      refused = 0, accepted = 0;
  realtime frame_time;
  longint  frame_end_edge;
  realtime tstart_rise_time, tstop_rise_time;

  // The CLKTS rise after the first CLKTS fall later than t + D (CLKTS falls at 3000 + 4000 n)
  function automatic longint ending_edge(input realtime t);
    real decide = t + params.wgen_d * 1e12;
    return 3000 + 4000 * (longint'($floor((decide - 3000) / 4000)) + 1) + 2000;
  endfunction

  always @(posedge frame)
    if (!tmode_pin) begin
      if (wrst_pin || !arm_pin || taken) refused++;
      else begin
        accepted++;
        frame_time     = $realtime;
        frame_end_edge = ending_edge($realtime);
      end
    end

  always @(posedge tstart_pin) tstart_rise_time = $realtime;
  always @(posedge tstop_pin)  tstop_rise_time  = $realtime;

  function automatic bit near(input realtime a, input realtime b);
    return a - b < 0.01 && b - a < 0.01;
  endfunction

  // CELLS

  bit      written [4], reading [4], timed_out [4], test_write [4];
  longint  interval [4];                // ps, frame to ending edge, or the test pulse's cycles
  realtime write_end [4];               // P fall
  realtime last_write_end;
  longint  clr_rise_time [4], clr_fall_time [4];
  int      full_order [$];
  int      p_cell = -1, discards = 0, writes = 0;
  bit      p_test;
  longint  p_start_edge, p_end_edge;
  longint  stop_due [$];

  initial for (int i = 0; i < 4; i++) begin
    written[i]       = 0;
    reading[i]       = 0;
    timed_out[i]     = 0;
    test_write[i]    = 0;
    interval[i]      = 0;
    clr_rise_time[i] = 0;
    clr_fall_time[i] = 0;
  end

  function automatic bit memory_full();
    return written[0] && written[1] && written[2] && written[3];
  endfunction

  always @(posedge p) begin
    p_cell = index_of(wsel_pin);
    p_test = tmode_pin;
    if ($countones(wsel_pin) != 1)   fail("P rose without exactly one WSEL");
    else if (clr_pin[p_cell])        fail("P rose on a cell held by CLR");
    else if (written[p_cell])        fail("P rose on a full cell");
    if (p_test) begin
      p_start_edge = next_clk_rise(tstart_rise_time);
      if (!near($realtime, p_start_edge + params.test_start * 1e12))
        fail("test pulse did not start on the CLKCNT rise after TSTART");
    end else if (!near($realtime, frame_time + params.wgen_start * 1e12)) begin
      fail("P did not start from the frame");
    end
  end

  always @(negedge p) begin
    if (p_cell >= 0 && !wrst_pin) begin
      if (p_test) begin
        p_end_edge = next_clk_rise(tstop_rise_time);
        interval[p_cell] = p_end_edge - p_start_edge;
        if (!near($realtime, p_end_edge + params.test_stop * 1e12))
          fail("test pulse did not end on the CLKCNT rise after TSTOP");
      end else begin
        p_end_edge = frame_end_edge;
        interval[p_cell] = p_end_edge - longint'(frame_time);
        if (!near($realtime, p_end_edge + params.wgen_stop * 1e12))
          fail($sformatf("P ended at %0t, not after the CLKTS rise at %0d ps", $realtime, p_end_edge));
      end
      test_write[p_cell] = p_test;
      write_end[p_cell]  = $realtime;
      last_write_end     = $realtime;
      written[p_cell]    = 1;
      full_order.push_back(p_cell);
      stop_due.push_back(p_end_edge + 3 * TCNT);
      writes++;
    end
    p_cell = -1;
  end

  always @(wsel_pin)
    if (p && p_cell >= 0 && !wsel_pin[p_cell]) fail("WSEL fell while P was high");

  for (genvar i = 0; i < 4; i++) begin : cells
    always @(posedge clr_pin[i]) begin
      if (written[i] && !reading[i] && rst_n) begin
        discards++;
        if (full_order.size() == 0 || full_order[0] != i) fail("discarded cell is not the oldest");
        else void'(full_order.pop_front());
      end
      written[i] = 0;
      reading[i] = 0;
    end
  end

  // READS

  int      read_cell = -1;
  bit      read_pending = 0, read_stuck = 0, stuck = 0;
  longint  run_edge;
  realtime run_pin_time, cmp_fall_time;
  real     read_model_code;             // the model's unrounded code for the read
  longint  read_interval;
  bit      read_test;

  always @(posedge run) begin
    run_edge = $time;
    if (read_pending) fail("read started before the last one gave valid");
    read_pending = 1;
  end

  // A stuck read holds CMP high, as a comparator that never trips would
  always @(posedge run_pin) begin
    real hold_s;
    run_pin_time = $realtime;
    read_cell    = index_of(rsel_pin);
    read_stuck   = stuck;
    if (stuck) force cmp = 1'b1;
    if ($countones(rsel_pin) != 1) fail("RUN rose without exactly one RSEL");
    else begin
      if (!written[read_cell]) fail($sformatf("read of blank cell %0d", read_cell));
      if (full_order.size() == 0 || full_order[0] != read_cell)
        fail($sformatf("read of cell %0d is not the oldest full cell", read_cell));
      else void'(full_order.pop_front());
      reading[read_cell] = 1;
      hold_s        = (run_pin_time - write_end[read_cell]) * 1e-12;
      read_interval = interval[read_cell];
      read_test     = test_write[read_cell];
      read_model_code = read_test
        ? test_code(params, read_cell, int'(read_interval / TCNT), hold_s)
        : unrounded_code(params, read_cell, read_interval * 1e-12, hold_s);
    end
  end

  always @(negedge run_pin) release cmp;

  always @(negedge cmp) if (run_pin) cmp_fall_time = $realtime;

  // RESULTS

  int     got_cell [$], got_code [$], got_flags [$];
  longint got_interval [$];
  real    got_model [$];

  always @(negedge clk)
    if (valid) begin
      int  exact;
      real count;
      if (!read_pending) fail("valid without a read");
      read_pending = 0;
      if (read_stuck) begin
        if (!timeout || code != 9'h1ff) fail($sformatf("timeout read gave code %0d timeout %b", code, timeout));
      end else begin
        // The counter against the CMP edge it saw: exact, half bit included
        exact = int'($floor((cmp_fall_time - run_edge) / 1000.0)) + 5;
        if (timeout || code[8:1] != exact / 2)
          fail($sformatf("count %0d timeout %b, CMP fell %.1f ps after RUN, expected count %0d",
                         code[8:1], timeout, cmp_fall_time - run_edge, exact / 2));
        else if (code[0] != exact % 2)
          fail($sformatf("half bit %b, CMP fell %.1f ps after RUN", code[0], cmp_fall_time - run_edge));

        // The code against the model's equations
        count = code / 2.0;
        if (count - read_model_code - LATENCY > TOLERANCE || read_model_code + LATENCY - count > TOLERANCE)
          fail($sformatf("code %.1f for a %0d ps %s into cell %0d, model %.3f + %.2f",
                         count, read_interval, read_test ? "test pulse" : "interval", read_cell,
                         read_model_code, LATENCY));
      end
      if (code_cell != read_cell) fail($sformatf("valid names cell %0d, cell %0d was read", code_cell, read_cell));
      if (timeout) timed_out[code_cell] = 1;
      got_cell.push_back(code_cell);
      got_code.push_back(code);
      got_flags.push_back({tlong, tflag, timeout});
      got_interval.push_back(read_interval);
      got_model.push_back(read_model_code);
    end

  logic valid_last = 0;

  always @(posedge clk) begin
    if (valid && valid_last) fail("valid longer than one cycle");
    valid_last <= valid;
  end

  // HANDSHAKE MONITORS

  longint reset_release, arm_rise_time, wsel_rise_time, wsel_fall_time, brst_fall_time, taken_rise_time;
  bit     first_select = 1;
  bit     written_in_arm = 0;

  always @(posedge taken) taken_rise_time = $time;
  always @(posedge rst_n) reset_release = $time;
  always @(negedge brst)  brst_fall_time = $time;
  always @(posedge p)     written_in_arm = 1;

  for (genvar i = 0; i < 4; i++) begin : lines
    always @(posedge clr[i]) clr_rise_time[i] = $time;
    always @(negedge clr[i]) clr_fall_time[i] = $time;

    always @(posedge wsel[i]) begin
      longint cleared;
      wsel_rise_time = $time;
      cleared = clr_fall_time[i] - clr_rise_time[i];
      if (clr[i] || $time - clr_fall_time[i] != TCNT) fail("CLR did not fall one cycle before WSEL");
      if (first_select) begin
        if (clr_fall_time[i] - reset_release < 256 * TCNT) fail("first WSEL less than 256 cycles after reset");
        first_select = 0;
      end else if (cleared < (timed_out[i] ? 64 : 16) * TCNT) begin
        fail($sformatf("cell %0d cleared for %0d cycles only", i, cleared / TCNT));
      end
      timed_out[i] = 0;
      if (taken)                    fail("WSEL rose with TAKEN high");
      if (written[i] || reading[i]) fail("WSEL rose on a full cell");
    end

    always @(posedge rsel[i]) begin
      if (!run)                                   fail("RSEL rose without RUN");
      if (brst || $time - brst_fall_time != TCNT) fail("BRST did not fall one cycle before RSEL");
    end
  end

  wire wsel_any = |wsel;

  always @(negedge wsel_any) begin
    wsel_fall_time = $time;
    if (written_in_arm && rst_n) begin
      if (!arm) fail("ARM fell before WSEL after a write");
      if ($time - taken_rise_time < 5 * TCNT || $time - taken_rise_time > 6 * TCNT)
        fail($sformatf("WSEL fell %0d ps after TAKEN rose", $time - taken_rise_time));
    end
  end

  always @(posedge arm) begin
    arm_rise_time  = $time;
    written_in_arm = 0;
    if ($countones(wsel) != 1)               fail("ARM rose without exactly one WSEL");
    if ($time - wsel_rise_time != 16 * TCNT) fail("ARM did not rise 16 cycles after WSEL");
  end

  always @(negedge arm)
    if (written_in_arm && rst_n && $time - wsel_fall_time != TCNT) fail("ARM did not fall one cycle after WSEL");

  always @(posedge tstop)
    if (tstart !== 1'b1) fail("TSTOP without TSTART");

  // Every line is sampled between edges, after the registers moved
  logic [7:0] lost_last = 0;

  always @(negedge clk) begin
    if ($countones(wsel) > 1)       fail("two cells selected for write");
    if ($countones(rsel) > 1)       fail("two cells selected for read");
    if (|(wsel & clr))              fail("WSEL and CLR on one cell");
    if (|(rsel & clr))              fail("RSEL and CLR on one cell");
    if (|(rsel & wsel))             fail("RSEL and WSEL on one cell");
    if (run != |rsel)               fail("RUN without RSEL or RSEL without RUN");
    if (run && brst)                fail("BRST high during the rundown");
    if (arm && wsel == '0 && $time - wsel_fall_time > TCNT) fail("ARM without a selected cell");
    if (rst_n && ^{wrst, arm, wsel, clr, rsel, run, brst, tmode, tstart, tstop,
                   code, code_cell, valid, timeout, tflag, tlong, lost, stop} === 1'bx)
      fail("unknown output");
    if (!rst_n && (!wrst || arm || wsel != '0 || clr != '1 || rsel != '0 || run || !brst || valid || lost != 0))
      fail("reset state wrong");
    if (rst_n && lost < lost_last)  fail("lost count went down");
    lost_last = lost;
  end

  // STOP STROBE

  longint stop_last;
  int     stops = 0;

  always @(posedge stop) begin
    stop_last = $time;
    stops++;
    if (stop_due.size() == 0)          fail("STOP without a P pulse");
    else if ($time != stop_due[0])     fail($sformatf("STOP at %0d ps, due at %0d ps", $time, stop_due[0]));
    if (stop_due.size() != 0) void'(stop_due.pop_front());
  end

  always @(negedge stop)
    if (rst_n && $time - stop_last != TCNT) fail("STOP not one cycle long");

  always @(posedge clk)
    if (stop_due.size() != 0 && $time > stop_due[0]) begin
      fail("STOP missing");
      void'(stop_due.pop_front());
    end

  // RESET
  // Reset empties the cells and the lost count, so the bench forgets them too

  always @(negedge rst_n) begin
    for (int i = 0; i < 4; i++) begin
      written[i]   = 0;
      reading[i]   = 0;
      timed_out[i] = 0;
    end
    full_order.delete();
    stop_due.delete();
    read_pending = 0;
    refused      = 0;
    discards     = 0;
    first_select = 1;
    lost_last    = 0;
  end

  // STIMULUS HELPERS

  int next_ring = 0;                    // cell the ring pointer writes next

  // The frame rises width ps before a rising CLKTS edge, and delay ps from now at the earliest
  task automatic send_frame(input int width, input int delay = 3000);
    longint now, edge_time;
    now       = $time;
    edge_time = 1000 + 4000 * ((now + delay + width - 1000 + 3999) / 4000);
    #(edge_time - width - now);
    frame = 1'b1;
    #3000 frame = 1'b0;
  endtask

  task automatic wait_cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Waits until a fresh ARM has been high for settle cycles, then sends the frame
  task automatic frame_when_armed(input int width, input int settle = 10);
    do @(posedge clk); while (!(arm && !taken && $time - arm_rise_time >= settle * TCNT));
    send_frame(width, 500);
  endtask

  task automatic wait_idle;
    wait_cycles(4);
    while (read_pending || full_order.size() != 0 || !arm) wait_cycles(1);
    wait_cycles(4);
  endtask

  // Expected results of one case, from index first of the results
  int     want_cell [$], want_flags [$];
  longint want_interval [$];

  task automatic want(input int cell_index, input longint width, input int flags);
    want_cell.push_back(cell_index);
    want_interval.push_back(width);
    want_flags.push_back(flags);
  endtask

  task automatic want_ring(input longint width, input int flags = 0);
    want(next_ring, width, flags);
    next_ring = (next_ring + 1) % 4;
  endtask

  task automatic expect_results(input int first);
    if (got_code.size() - first != want_cell.size()) begin
      fail($sformatf("%0d results, expected %0d", got_code.size() - first, want_cell.size()));
    end else begin
      for (int k = 0; k < want_cell.size(); k++) begin
        bit stuck_read = want_flags[k] % 2;
        if (got_cell[first + k] != want_cell[k] || got_flags[first + k] != want_flags[k]
            || (!stuck_read && got_interval[first + k] != want_interval[k]))
          fail($sformatf("result %0d is cell %0d, %0d ps, flags %0d, expected cell %0d, %0d ps, flags %0d",
                         k, got_cell[first + k], got_interval[first + k], got_flags[first + k],
                         want_cell[k], want_interval[k], want_flags[k]));
      end
    end
    want_cell.delete();
    want_interval.delete();
    want_flags.delete();
  endtask

  task automatic expect_lost();
    int want = refused + discards;
    if (want > 255) want = 255;
    if (lost != want) fail($sformatf("lost %0d, expected %0d", lost, want));
  endtask

  // CASES

  int case_failures = 0, case_first = 0;

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = failures;
    case_first    = got_code.size();
  endtask

  task automatic end_case;
    $display("%-22s %3d conversions, lost count %3d, %0d failures", case_name,
             got_code.size() - case_first, lost, failures - case_failures);
  endtask

  int first, lost_before, discards_before, refused_before, stops_before;
  longint t0;

  // Frames during the start-up clear are lost, and no valid comes before the first frame
  task automatic case_startup;
    begin_case("startup");
    #21300 rst_n = 1'b1;
    wait_cycles(100);
    send_frame(3000);
    wait_cycles(20);
    send_frame(3000);
    wait_cycles(900);
    if (got_code.size() != 0) fail("valid before the first frame");
    if (refused != 2) fail("start-up frames taken by the width generator");
    expect_lost();
  endtask

  task automatic case_four_cells;
    begin_case("four cells");
    first = got_code.size();
    frame_when_armed(2300);
    frame_when_armed(3400);
    frame_when_armed(4600);
    frame_when_armed(5700);
    wait_idle();
    want_ring(2300);
    want_ring(3400);
    want_ring(4600);
    want_ring(5700);
    expect_results(first);
    expect_lost();
  endtask

  task automatic case_frame_while_taken;
    begin_case("frame while TAKEN");
    first = got_code.size();
    refused_before = refused;
    frame_when_armed(2500);
    #2000 frame = 1'b1;
    #3000 frame = 1'b0;
    wait_idle();
    want_ring(2500);
    expect_results(first);
    if (refused - refused_before != 1) fail("second frame taken by the width generator");
    expect_lost();
  endtask

  // CMP is forced high through one read, by the bench, so that read runs to the timeout while
  // four cells are full and frames are lost; the timed-out cell is then written again
  task automatic case_forced_timeout;
    begin_case("forced timeout");
    first = got_code.size();
    lost_before = lost;
    stuck = 1;
    frame_when_armed(5900);
    @(posedge run_pin);
    #1 stuck = 0;
    frame_when_armed(3100);
    frame_when_armed(3300);
    frame_when_armed(3500);
    repeat (5) begin
      wait_cycles(10);
      if (wsel != '0 || arm) fail("a cell was selected with four full");
      send_frame(4100);
    end
    frame_when_armed(3700);
    wait_idle();
    want_ring(0, 1);
    want_ring(3100);
    want_ring(3300);
    want_ring(3500);
    want_ring(3700);
    expect_results(first);
    if (got_cell[first + 4] != got_cell[first]) fail("the timed-out cell was not written next");
    if (lost - lost_before != 5) fail($sformatf("overflow counted %0d frames, expected 5", lost - lost_before));
    expect_lost();
  endtask

  // Frames as fast as the guard allows, with long intervals, so writes outrun the reads
  // and the four cells fill; frames sent meanwhile are counted lost
  bit filling = 0;
  int full_frames = 0;

  task automatic case_full_memory;
    int widths [8] = '{5900, 5800, 5700, 5600, 5500, 5400, 5300, 5200};
    begin_case("full memory");
    first = got_code.size();
    lost_before = lost;
    full_frames = 0;
    filling = 1;
    fork
      while (filling) begin
        @(posedge clk);
        if (memory_full() && !arm && !frame && full_frames < 6) begin
          #700 frame = 1'b1;
          full_frames++;
          #3000 frame = 1'b0;
          wait_cycles(8);
        end
      end
    join_none
    foreach (widths[k]) frame_when_armed(widths[k], GUARD + 2);
    filling = 0;
    wait_idle();
    foreach (widths[k]) want_ring(widths[k]);
    expect_results(first);
    if (full_frames < 3) fail($sformatf("memory full for %0d frames only", full_frames));
    if (lost - lost_before != full_frames)
      fail($sformatf("%0d frames lost, %0d sent with four full cells", lost - lost_before, full_frames));
    expect_lost();
  endtask

  // Hold on cell 2 aborts the armed cell of the ring if it differs
  task automatic case_hold;
    begin_case("hold");
    hold  = 1'b1;
    hcell = 2'd2;
    wait_cycles(4);
    first = got_code.size();
    frame_when_armed(2500);
    frame_when_armed(3900);
    frame_when_armed(5100);
    wait_idle();
    want(2, 2500, 0);
    want(2, 3900, 0);
    want(2, 5100, 0);
    expect_results(first);
  endtask

  // The same cell is written again after its 64-cycle clear
  task automatic case_hold_timeout;
    begin_case("hold timeout");
    first = got_code.size();
    stuck = 1;
    frame_when_armed(4400);
    @(posedge run_pin);
    #1 stuck = 0;
    frame_when_armed(2700);
    wait_idle();
    want(2, 0, 1);
    want(2, 2700, 0);
    expect_results(first);
    expect_lost();
  endtask

  // Test pair on cell 1: a 2 ns and a 6 ns pulse from counter edges, with flags and half bit;
  // frames are ignored meanwhile
  task automatic test_pair;
    real gain;
    first = got_code.size();
    test = 1'b1;
    wait_cycles(600);
    send_frame(3100);
    wait_cycles(1000);
    if (wsel != '0) fail("test mode selected a cell after its pair");
    if (!tmode) fail("TMODE low in test mode");
    want(1, TCNT, 3'b010);
    want(1, 3 * TCNT, 3'b110);
    expect_results(first);
    if (got_code.size() - first == 2)
      $display("test pair: codes %.1f and %.1f, model %.3f and %.3f", got_code[first] / 2.0,
               got_code[first + 1] / 2.0, got_model[first], got_model[first + 1]);
    if (got_code.size() - first == 2) begin
      gain = (got_code[first + 1] - got_code[first]) / 2.0;
      if (gain - (got_model[first + 1] - got_model[first]) > TOLERANCE
          || (got_model[first + 1] - got_model[first]) - gain > TOLERANCE)
        fail($sformatf("test difference %.1f, model %.3f", gain, got_model[first + 1] - got_model[first]));
    end
  endtask

  task automatic case_test_mode;
    begin_case("test mode");
    hcell = 2'd1;
    wait_cycles(4);
    lost_before = lost;
    test_pair();
    if (lost != lost_before) fail("frame counted in test mode");
    test = 1'b0;
    wait_cycles(40);
    if (tmode) fail("TMODE still high");
  endtask

  task automatic case_second_test_pair;
    begin_case("second test pair");
    test_pair();
    test = 1'b0;
    hold = 1'b0;
    wait_idle();
  endtask

  // Guard at ARM's rise, in ring mode
  task automatic case_guard;
    longint kept;
    begin_case("guard");
    discards_before = discards;
    lost_before = lost;
    first = got_code.size();
    frame_when_armed(3000);
    want_ring(3000);

    // (a) refused before ARM, seen with ARM still low
    @(posedge wsel_any);
    t0 = $time + 16 * TCNT;
    #(t0 - $time - 4500) frame = 1'b1;
    #3000 frame = 1'b0;
    frame_when_armed(3100);
    want_ring(3100);

    // (b) refused just before ARM, seen after it rose
    @(posedge wsel_any);
    t0 = $time + 16 * TCNT;
    #(t0 - $time - 500) frame = 1'b1;
    #3000 frame = 1'b0;
    frame_when_armed(3200);
    want_ring(3200);

    // (c) taken just after ARM: discarded, though the cell was written
    @(posedge wsel_any);
    t0 = $time + 16 * TCNT;
    #(t0 - $time + 300) frame = 1'b1;
    #3000 frame = 1'b0;
    next_ring = (next_ring + 1) % 4;

    // (d) taken after the guard: kept
    @(posedge wsel_any);
    t0 = $time + 16 * TCNT;
    #(t0 - $time + 2300) frame = 1'b1;
    kept = ending_edge($realtime) - $time;
    #3000 frame = 1'b0;
    want_ring(kept);
    wait_idle();
    expect_results(first);
    if (discards - discards_before != 1) fail($sformatf("guard discarded %0d conversions, expected 1", discards - discards_before));
    if (lost - lost_before != 3) fail($sformatf("guard counted %0d lost, expected 3", lost - lost_before));
    expect_lost();
  endtask

  // STOP three counter cycles after the CLKTS edge that ended P, for frames 150 ps either side
  // of the decision points at both ends of the range
  task automatic case_stop_latency;
    int widths [4] = '{2150, 3050, 4950, 5850};
    begin_case("STOP latency");
    first = got_code.size();
    stops_before = stops;
    foreach (widths[k]) begin
      frame_when_armed(widths[k]);
      want_ring(widths[k]);
    end
    wait_idle();
    expect_results(first);
    if (stops - stops_before != 4) fail($sformatf("%0d STOP strobes for 4 frames", stops - stops_before));
  endtask

  // Each frame as soon as the guard allows after ARM, at the shortest dead time
  task automatic case_back_to_back;
    int  widths [6] = '{2200, 2300, 2450, 2600, 2750, 2900};
    real dead, shortest = 0.0;
    begin_case("back to back");
    first = got_code.size();
    lost_before = lost;
    discards_before = discards;
    foreach (widths[k]) begin
      if (k == 0) begin
        frame_when_armed(widths[k]);
      end else begin
        @(posedge arm);
        dead = $realtime - last_write_end;
        if (k == 1 || dead < shortest) shortest = dead;
        #(TCNT + 300);
        send_frame(widths[k], 0);
      end
      want_ring(widths[k]);
    end
    wait_idle();
    expect_results(first);
    if (lost != lost_before || discards != discards_before) fail("a frame was lost");
    $display("back to back: ARM again %.1f cycles after P fell, at the shortest", shortest / TCNT);
  endtask

  // Reset in the middle of a rundown, with a second cell full: nothing of either comes out,
  // the start-up clear runs again, and the next frame converts
  task automatic case_reset_mid_conversion;
    begin_case("reset mid-conversion");
    frame_when_armed(5700);
    frame_when_armed(4300);
    wait (run_pin);
    wait_cycles(30);
    if (!run || full_order.size() == 0) fail("no read and no full cell to interrupt");
    first = got_code.size();
    #700 rst_n = 1'b0;
    #(20 * TCNT) rst_n = 1'b1;
    next_ring = 0;
    wait_cycles(50);
    send_frame(3300);
    if (refused != 1) fail("frame in the start-up clear taken by the width generator");
    frame_when_armed(3700);
    wait_idle();
    want_ring(3700);
    expect_results(first);
    expect_lost();
  endtask

  // Saturation of the lost count, with every read stuck meanwhile
  task automatic case_lost_saturation;
    begin_case("lost saturation");
    #300 stuck = 1;
    repeat (400) begin
      frame = 1'b1;
      #3000 frame = 1'b0;
      #3000;
    end
    stuck = 0;
    if (lost != 8'hff) fail($sformatf("lost count %0d after 400 frames, expected 255", lost));
    wait_cycles(2000);
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    params = plusarg_params();

    case_startup();
    end_case();
    case_four_cells();
    end_case();
    case_frame_while_taken();
    end_case();
    case_forced_timeout();
    end_case();
    case_full_memory();
    end_case();
    case_hold();
    end_case();
    case_hold_timeout();
    end_case();
    case_test_mode();
    end_case();
    case_second_test_pair();
    end_case();
    case_guard();
    end_case();
    case_stop_latency();
    end_case();
    case_back_to_back();
    end_case();
    case_reset_mid_conversion();
    end_case();
    case_lost_saturation();
    end_case();

    case_name = "end";
    if (writes == 0 || stop_due.size() != 0) fail("STOP strobes outstanding");
    $display("conversions: %0d, writes: %0d, lost: %0d", got_code.size(), writes, lost);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // A stalled case must fail, not hang
  initial begin
    #150us;
    fail("bench timed out");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
