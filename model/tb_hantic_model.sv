// Smoke test of hantic_model: a 4.0 ns frame, a test-mode pulse and a cut-short read against the package equations.

`timescale 1ps / 1fs

module tb_hantic_model;
  import hantic_model_pkg::*;

  localparam real TOLERANCE = 0.01;   // LSB, model timing against the package

  logic       frame = 1'b0, clkts = 1'b0, clkcnt = 1'b0, wrst = 1'b1, arm = 1'b0;
  logic       tmode = 1'b0, tstart = 1'b0, tstop = 1'b0, run = 1'b0, brst = 1'b1;
  logic [3:0] wsel = '0, clr = '1, rsel = '0;
  logic       p, taken, cmp;
  real        vcell [4], vrbus;

  hantic_model model (.*);

  hantic_params_t params;
  int failures = 0;

  // CLOCKS

  initial begin
    #1000;
    forever begin
      clkcnt = 1'b1;
      #1000 clkcnt = 1'b0;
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

  // EDGE TIMES

  realtime p_rise, p_fall, cmp_fall;

  always @(posedge p) p_rise = $realtime;
  always @(negedge p) p_fall = $realtime;
  always @(negedge cmp) cmp_fall = $realtime;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // Reads cell k to the end of its rundown, returns the unrounded code and the hold time
  task automatic read_cell(input int k, output real code, output real hold_s);
    realtime run_rise;
    @(posedge clkcnt) #100 brst = 1'b0;
    @(posedge clkcnt) #100;
    rsel[k] = 1'b1;
    run     = 1'b1;
    run_rise = $realtime;
    hold_s   = (run_rise - p_fall) * 1e-12;
    #1 check(cmp === 1'b1, $sformatf("CMP not high at the start of the read of cell %0d", k));
    @(negedge cmp) #1;
    code = (cmp_fall - run_rise) * 1e-12 / TCNT_S;
    @(posedge clkcnt) #100;
    rsel = '0;
    run  = 1'b0;
    brst = 1'b1;
  endtask

  real code, expected, hold_s, width_ps;
  realtime t0;

  initial begin
    params = plusarg_params();
    #10000 wrst = 1'b0;

    // 4.0 ns frame into cell 0, ended by the CLKTS rise at 41 ns
    #1000 clr[0] = 1'b0;
    #1000 wsel[0] = 1'b1;
    #1000 arm = 1'b1;
    #(37000 - $realtime) frame = 1'b1;
    #3000 frame = 1'b0;
    check(taken === 1'b1, "TAKEN not high after the frame");
    @(negedge p) #1;
    width_ps = p_fall - p_rise;
    check(width_ps == 4000.0 + (params.wgen_stop - params.wgen_start) * 1e12,
          $sformatf("P width %.3f ps for a 4.0 ns frame", width_ps));
    check(vcell[0] > params.v_rst, "cell 0 not charged");
    #5000 wsel = '0;
    #2000 arm = 1'b0;
    #1 check(taken === 1'b0, "TAKEN still high after ARM fell");
    frame = 1'b1;
    #1000 frame = 1'b0;
    check(!p && !taken, "a frame was taken with ARM low");
    #20000 read_cell(0, code, hold_s);
    expected = unrounded_code(params, 0, 4e-9, hold_s);
    $display("4.0 ns frame: unrounded code %.4f, package %.4f, 16 * 4 + comparator delay %.4f",
             code, expected, 64.0 + rundown_cmp_delay(params) / TCNT_S);
    check(code - expected < TOLERANCE && expected - code < TOLERANCE, "model and package disagree on the frame");
    check(code > 60.0 && code < 76.0, "frame code far from 16 codes/ns");

    // Test-mode pulse of one counter period into cell 1: TSTART and TSTOP one cycle apart
    #10000 clr[1] = 1'b0;
    #1000 wsel[1] = 1'b1;
    arm   = 1'b1;
    tmode = 1'b1;
    @(posedge clkcnt) #100 tstart = 1'b1;
    @(posedge clkcnt) #100 tstop = 1'b1;
    @(negedge p) #1;
    width_ps = p_fall - p_rise;
    check(width_ps == 2000.0 + (params.test_stop - params.test_start) * 1e12,
          $sformatf("test pulse %.3f ps for one period", width_ps));
    #5000 {tstart, tstop} = 2'b00;
    wsel = '0;
    #2000 arm = 1'b0;
    tmode = 1'b0;
    #20000 read_cell(1, code, hold_s);
    expected = test_code(params, 1, 1, hold_s);
    $display("2 ns test pulse: unrounded code %.4f, package %.4f", code, expected);
    check(code - expected < TOLERANCE && expected - code < TOLERANCE, "model and package disagree on the test pulse");

    // Read cut short: no CMP fall at the crossing, CMP falls cmp_delay_a after BRST
    #10000 clr[1] = 1'b1;
    #1000 clr[2] = 1'b0;
    #1000 wsel[2] = 1'b1;
    arm = 1'b1;
    #(4000 * $ceil(($realtime + 8000) / 4000) - 1000 - 5000 - $realtime) frame = 1'b1;
    #3000 frame = 1'b0;
    #10000 wsel = '0;
    #2000 arm = 1'b0;
    #20000 brst = 1'b0;
    #2000 {rsel[2], run} = 2'b11;
    #50000 {rsel[2], run, brst} = 3'b001;
    t0 = $realtime;
    @(negedge cmp) #1;
    check(cmp_fall - t0 == params.cmp_delay_a * 1e12,
          $sformatf("CMP fell %.3f ps after a cut-short read", cmp_fall - t0));

    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #2us;
    $display("FAIL: smoke test timed out");
    $display("failures = %0d", failures + 1);
    $finish(0);
  end

endmodule
