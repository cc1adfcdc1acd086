// Self-checking testbench of hantic_ctrl around behavioural stand-ins of the width generator and the cells.

`timescale 1ps / 1ps

module tb_hantic_ctrl;

  localparam int TCNT      = 2000;    // CLKCNT period
  localparam int OUT_DELAY = 100;     // logic output to analog pin
  localparam int P_DELAY   = 100;     // width generator edge to P and TAKEN
  localparam int TAKEN_OFF = 1000;    // ARM low to TAKEN low
  localparam int T_PED     = 10000;   // rundown pedestal
  localparam int T_RECOVER = 5000;    // CMP stays low this long after RUN
  localparam int GAIN      = 32;      // rundown time over charge time

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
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

  // DEVICE UNDER TEST

  logic       rst_n = 1'b0, hold = 1'b0, test = 1'b0, frame = 1'b0;
  logic [1:0] hcell = 2'd0;
  logic       p = 1'b0, taken = 1'b0, cmp = 1'b0;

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
  logic       wrst_pin = 1'b1, arm_pin = 1'b0, run_pin = 1'b0, tmode_pin = 1'b0;
  logic       tstart_pin = 1'b0, tstop_pin = 1'b0;
  logic [3:0] wsel_pin = '0, clr_pin = '1, rsel_pin = '0;

  always @(wrst)   wrst_pin   <= #OUT_DELAY wrst;
  always @(arm)    arm_pin    <= #OUT_DELAY arm;
  always @(run)    run_pin    <= #OUT_DELAY run;
  always @(tmode)  tmode_pin  <= #OUT_DELAY tmode;
  always @(tstart) tstart_pin <= #OUT_DELAY tstart;
  always @(tstop)  tstop_pin  <= #OUT_DELAY tstop;
  always @(wsel)   wsel_pin   <= #OUT_DELAY wsel;
  always @(clr)    clr_pin    <= #OUT_DELAY clr;
  always @(rsel)   rsel_pin   <= #OUT_DELAY rsel;

  function automatic int index_of(input logic [3:0] onehot);
    for (int i = 0; i < 4; i++) if (onehot[i]) return i;
    return -1;
  endfunction

  // WIDTH GENERATOR STAND-IN

  logic   deciding = 1'b0, ending = 1'b0, launched = 1'b0, launch_used = 1'b0;
  longint p_end_edge;                 // the clock edge that ends the current P
  int     refused = 0, accepted = 0;

  always @(posedge frame)
    if (!tmode_pin) begin
      if (wrst_pin || !arm_pin || taken) refused++;
      else begin
        accepted++;
        deciding = 1'b1;
        p     <= #P_DELAY 1'b1;
        taken <= #P_DELAY 1'b1;
      end
    end

  always @(negedge clkts)
    if (deciding) begin
      deciding = 1'b0;
      ending   = 1'b1;
    end

  always @(posedge clkts)
    if (ending) begin
      ending     = 1'b0;
      p_end_edge = $time;
      p         <= #P_DELAY 1'b0;
    end

  // Test launcher: P from the CLKCNT edge after TSTART to the edge after TSTOP
  always @(posedge clk) begin
    if (launched && tstop_pin) begin
      launched   = 1'b0;
      p_end_edge = $time;
      p         <= #P_DELAY 1'b0;
    end
    if (tmode_pin && arm_pin && !taken && tstart_pin && !launch_used) begin
      launch_used = 1'b1;
      launched    = 1'b1;
      p     <= #P_DELAY 1'b1;
      taken <= #P_DELAY 1'b1;
    end
  end

  always @(negedge tstart_pin) launch_used = 1'b0;
  always @(negedge arm_pin)    taken <= #TAKEN_OFF 1'b0;

  always @(posedge wrst_pin) begin
    deciding = 1'b0;
    ending   = 1'b0;
    p       <= 1'b0;
    taken   <= 1'b0;
  end

  // CELLS AND RUNDOWN STAND-IN

  longint charge [4];
  bit     written [4], reading [4], timed_out [4];
  longint clr_rise_time [4], clr_fall_time [4];
  int     full_order [$];
  int     p_cell = -1, discards = 0, writes = 0;
  longint p_start;
  longint stop_due [$];

  initial for (int i = 0; i < 4; i++) begin
    charge[i] = 0;
    written[i] = 0;
    reading[i] = 0;
    timed_out[i] = 0;
    clr_rise_time[i] = 0;
    clr_fall_time[i] = 0;
  end

  always @(posedge p) begin
    p_cell  = index_of(wsel_pin);
    p_start = $time;
    if ($countones(wsel_pin) != 1)   fail("P rose without exactly one WSEL");
    else if (clr_pin[p_cell])        fail("P rose on a cell held by CLR");
    else if (written[p_cell])        fail("P rose on a full cell");
  end

  always @(negedge p)
    if (p_cell >= 0) begin
      charge[p_cell]  = $time - p_start;
      written[p_cell] = 1;
      full_order.push_back(p_cell);
      stop_due.push_back(p_end_edge + 3 * TCNT);
      writes++;
    end

  always @(wsel_pin)
    if (p && p_cell >= 0 && !wsel_pin[p_cell]) fail("WSEL fell while P was high");

  for (genvar i = 0; i < 4; i++) begin : cells
    always @(posedge clr_pin[i]) begin
      if (written[i] && !reading[i]) begin
        discards++;
        if (full_order.size() == 0 || full_order[0] != i) fail("discarded cell is not the oldest");
        else void'(full_order.pop_front());
      end
      charge[i]  = 0;
      written[i] = 0;
      reading[i] = 0;
    end
  end

  int     read_id = 0, read_cell = -1;
  bit     read_pending = 0, read_stuck = 0, stuck = 0;
  longint run_edge, cmp_fall_time;

  task automatic rundown(input int id, input bit never, input longint width);
    #(T_RECOVER);
    if (id == read_id) cmp = 1'b1;
    if (!never) begin
      #(T_PED + GAIN * width - T_RECOVER);
      if (id == read_id) begin
        cmp = 1'b0;
        cmp_fall_time = $time;
      end
    end
  endtask

  always @(posedge run) begin
    run_edge = $time;
    if (read_pending) fail("read started before the last one gave valid");
    read_pending = 1;
  end

  always @(posedge run_pin) begin
    read_cell  = index_of(rsel_pin);
    read_stuck = stuck;
    if ($countones(rsel_pin) != 1) fail("RUN rose without exactly one RSEL");
    else begin
      if (!written[read_cell]) fail("read of a blank cell");
      if (full_order.size() == 0 || full_order[0] != read_cell) fail("read is not the oldest full cell");
      else void'(full_order.pop_front());
      reading[read_cell] = 1;
      read_id++;
      fork
        rundown(read_id, stuck, charge[read_cell]);
      join_none
    end
  end

  always @(negedge run_pin) begin
    read_id++;
    cmp = 1'b0;
  end

  // RESULTS

  int     got_cell [$], got_code [$], got_flags [$];
  longint valid_time;

  always @(negedge clk)
    if (valid) begin
      int expected;
      valid_time = $time;
      if (!read_pending) fail("valid without a read");
      read_pending = 0;
      if (read_stuck) begin
        if (!timeout || code != 9'h1ff) fail($sformatf("timeout read gave code %0d timeout %b", code, timeout));
      end else begin
        expected = int'((cmp_fall_time - run_edge) / 1000) + 3;
        if (timeout || code != expected)
          fail($sformatf("code %0d timeout %b, CMP fell %0d ps after RUN, expected %0d",
                         code, timeout, cmp_fall_time - run_edge, expected));
      end
      if (code_cell != read_cell) fail($sformatf("valid names cell %0d, cell %0d was read", code_cell, read_cell));
      if (timeout) timed_out[code_cell] = 1;
      got_cell.push_back(code_cell);
      got_code.push_back(code);
      got_flags.push_back({tlong, tflag, timeout});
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
      if (taken)                   fail("WSEL rose with TAKEN high");
      if (written[i] || reading[i]) fail("WSEL rose on a full cell");
    end

    always @(posedge rsel[i]) begin
      if (!run)                               fail("RSEL rose without RUN");
      if (brst || $time - brst_fall_time != TCNT) fail("BRST did not fall one cycle before RSEL");
    end
  end

  always @(negedge (|wsel)) begin
    wsel_fall_time = $time;
    if (written_in_arm) begin
      if (!arm) fail("ARM fell before WSEL after a write");
      if ($time - taken_rise_time < 5 * TCNT || $time - taken_rise_time >= 6 * TCNT)
        fail($sformatf("WSEL fell %0d ps after TAKEN rose", $time - taken_rise_time));
    end
  end

  always @(posedge arm) begin
    arm_rise_time  = $time;
    written_in_arm = 0;
    if ($countones(wsel) != 1)                fail("ARM rose without exactly one WSEL");
    if ($time - wsel_rise_time != 16 * TCNT)  fail("ARM did not rise 16 cycles after WSEL");
  end

  always @(negedge arm)
    if (written_in_arm && $time - wsel_fall_time != TCNT) fail("ARM did not fall one cycle after WSEL");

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
    if (!rst_n && (!wrst || arm || wsel != '0 || clr != '1 || valid))
      fail("reset state wrong");
    if (rst_n && lost < lost_last)  fail("lost count went down");
    lost_last = lost;
  end

  // STOP STROBE

  longint stop_last;

  always @(posedge stop) begin
    stop_last = $time;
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

  // STIMULUS HELPERS

  // The frame falls width ps before a rising CLKTS edge, which then ends P
  task automatic send_frame(input int width);
    longint now, edge_time;
    now       = $time;
    edge_time = 1000 + 4000 * ((now + width + 3000 - 1000) / 4000 + 1);
    #(edge_time - width - now);
    frame = 1'b1;
    #8000 frame = 1'b0;
  endtask

  task automatic wait_cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Waits until a fresh ARM has been high for 10 cycles, so the frame is well clear of the guard
  task automatic frame_when_armed(input int width);
    do @(posedge clk); while (!(arm && !taken && $time - arm_rise_time >= 10 * TCNT));
    send_frame(width);
  endtask

  task automatic wait_idle;
    wait_cycles(4);
    while (read_pending || full_order.size() != 0 || !arm) wait_cycles(1);
    wait_cycles(4);
  endtask

  function automatic int code_for(input int width);
    return (OUT_DELAY + T_PED + GAIN * width) / 1000 + 3;
  endfunction

  // Expected results of one scenario, from index first of the results
  int want_cell [$], want_width [$], want_flags [$];

  task automatic want(input int cell_index, input int width, input int flags);
    want_cell.push_back(cell_index);
    want_width.push_back(width);
    want_flags.push_back(flags);
  endtask

  task automatic expect_results(input int first, input string label);
    if (got_code.size() - first != want_cell.size()) begin
      fail($sformatf("%s: %0d results, expected %0d", label, got_code.size() - first, want_cell.size()));
    end else begin
      for (int k = 0; k < want_cell.size(); k++) begin
        int want_code;
        want_code = want_flags[k] % 2 ? 'h1ff : code_for(want_width[k]);
        if (got_cell[first + k] != want_cell[k] || got_code[first + k] != want_code
            || got_flags[first + k] != want_flags[k])
          fail($sformatf("%s: result %0d is cell %0d code %0d flags %0d, expected cell %0d code %0d flags %0d",
                         label, k, got_cell[first + k], got_code[first + k], got_flags[first + k],
                         want_cell[k], want_code, want_flags[k]));
      end
    end
    want_cell.delete();
    want_width.delete();
    want_flags.delete();
  endtask

  task automatic expect_lost(input string label);
    int want = refused + discards;
    if (want > 255) want = 255;
    if (lost != want) fail($sformatf("%s: lost %0d, expected %0d", label, lost, want));
  endtask

  // SCENARIOS

  int first, lost_before, discards_before;
  longint t0;

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // Reset, frames during the startup clear, no valid without a frame
    #21300 rst_n = 1'b1;
    wait_cycles(100);
    send_frame(3000);
    wait_cycles(20);
    send_frame(3000);
    wait_cycles(900);
    if (got_code.size() != 0) fail("valid before the first frame");
    if (refused != 2) fail("startup frames not refused by the stand-in");
    expect_lost("startup");

    // Four intervals back to back: cell order, oldest first, known codes
    first = got_code.size();
    frame_when_armed(2300);
    frame_when_armed(3400);
    frame_when_armed(4600);
    frame_when_armed(5700);
    wait_idle();
    want(0, 2300, 0);
    want(1, 3400, 0);
    want(2, 4600, 0);
    want(3, 5700, 0);
    expect_results(first, "known intervals");
    expect_lost("known intervals");

    // A second frame while TAKEN is high is lost
    frame_when_armed(2500);
    #2000 frame = 1'b1;
    #3000 frame = 1'b0;
    wait_idle();
    expect_lost("frame while TAKEN is high");

    // Timeout on cell 1 keeps four cells full while frames arrive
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
      send_frame(4000);
    end
    wait_idle();
    want(1, 0, 1);
    want(2, 3100, 0);
    want(3, 3300, 0);
    want(0, 3500, 0);
    expect_results(first, "timeout and overflow");
    if (lost - lost_before != 5) fail($sformatf("overflow counted %0d frames, expected 5", lost - lost_before));
    expect_lost("overflow");

    // Hold on cell 2, which aborts the armed cell 2 of the ring if it differs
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
    expect_results(first, "hold");

    // Timeout in hold: the same cell is written again after its 64-cycle clear
    first = got_code.size();
    stuck = 1;
    frame_when_armed(4400);
    @(posedge run_pin);
    #1 stuck = 0;
    frame_when_armed(2700);
    wait_idle();
    want(2, 0, 1);
    want(2, 2700, 0);
    expect_results(first, "hold timeout");
    expect_lost("hold");

    // Test pair on cell 1; frames are ignored meanwhile
    hcell = 2'd1;
    wait_cycles(4);
    lost_before = lost;
    first = got_code.size();
    test = 1'b1;
    wait_cycles(600);
    send_frame(3000);
    wait_cycles(1000);
    if (wsel != '0) fail("test mode selected a cell after its pair");
    want(1, 2000, 3'b010);
    want(1, 6000, 3'b110);
    expect_results(first, "test pair");
    if (!tmode) fail("TMODE low in test mode");
    if (lost != lost_before) fail("frame counted in test mode");
    test = 1'b0;
    wait_cycles(40);
    if (tmode) fail("TMODE still high");
    first = got_code.size();
    test = 1'b1;
    wait_cycles(1000);
    test = 1'b0;
    want(1, 2000, 3'b010);
    want(1, 6000, 3'b110);
    expect_results(first, "second test pair");

    // Guard at ARM's rise, in ring mode
    hold = 1'b0;
    wait_idle();
    discards_before = discards;
    lost_before = lost;
    first = got_code.size();
    frame_when_armed(3000);

    // (a) refused before ARM, seen with ARM still low
    @(posedge (|wsel));
    t0 = $time + 16 * TCNT;
    #(t0 - $time - 4500) frame = 1'b1;
    #3000 frame = 1'b0;
    frame_when_armed(3100);
    // (b) refused just before ARM, seen after it rose
    @(posedge (|wsel));
    t0 = $time + 16 * TCNT;
    #(t0 - $time - 500) frame = 1'b1;
    #3000 frame = 1'b0;
    frame_when_armed(3200);
    // (c) taken just after ARM: discarded
    @(posedge (|wsel));
    t0 = $time + 16 * TCNT;
    #(t0 - $time + 300) frame = 1'b1;
    #3000 frame = 1'b0;
    // (d) taken after the guard: kept
    @(posedge (|wsel));
    t0 = $time + 16 * TCNT;
    #(t0 - $time + 2300) frame = 1'b1;
    #3000 frame = 1'b0;
    wait_idle();
    if (discards - discards_before != 1) fail($sformatf("guard discarded %0d conversions, expected 1", discards - discards_before));
    if (lost - lost_before != 3) fail($sformatf("guard counted %0d lost, expected 3", lost - lost_before));
    if (got_code.size() - first != 4) fail($sformatf("guard gave %0d results, expected 4", got_code.size() - first));
    expect_lost("guard");

    // Saturation of the lost count
    #300 stuck = 1;
    repeat (400) begin
      frame = 1'b1;
      #3000 frame = 1'b0;
      #3000;
    end
    stuck = 0;
    if (lost != 8'hff) fail($sformatf("lost count %0d after 400 frames, expected 255", lost));
    wait_cycles(2000);

    if (writes == 0 || stop_due.size() != 0) fail("STOP strobes outstanding");
    $display("results = %0d", got_code.size());
    $display("failures = %0d", failures);
    $finish(0);
  end

  // A stalled scenario must fail, not hang
  initial begin
    #40us;
    fail("bench timed out");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
