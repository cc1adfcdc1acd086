// Interval sweep and code-density run of hantic_ctrl around the real-number model.

`timescale 1ps / 1fs

module tb_model_sweep;

  localparam real TCNT_PS = 2000.0;
  localparam real BLANK_PS = 4 * TCNT_PS;        // CMP is ignored this long after RUN rises

  // Frame rises of the transistor sweep, each ended by the CLKTS rise 2.15 + 0.4625 k ns later
  localparam int SWEEP_COUNT = 9;

  function automatic real sweep_frame_ps(input int k);
    case (k)
      0:       return 90865.0;
      1:       return 274402.5;
      2:       return 473940.0;
      3:       return 689477.5;
      4:       return 917015.0;
      5:       return 1160552.5;
      6:       return 1420090.0;
      7:       return 1695627.5;
      default: return 1983165.0;
    endcase
  endfunction

  logic       clkcnt = 1'b0, clkts = 1'b0, rst_n = 1'b0, hold = 1'b1, test = 1'b0, frame = 1'b0;
  logic [1:0] hcell = 2'd0;
  logic       wrst, arm, tmode, tstart, tstop, run, brst, valid, timeout, tflag, tlong, stop;
  logic [3:0] wsel, clr, rsel;
  logic [8:0] code;
  logic [1:0] code_cell;
  logic [7:0] lost;
  logic       p, taken, cmp;
  real        vcell [4];
  real        vrbus;

  hantic_ctrl #(.STARTUP(16)) ctrl (
    .clk(clkcnt), .rst_n, .hold, .hcell, .test, .cmp, .p, .taken, .frame,
    .wrst, .arm, .wsel, .clr, .rsel, .run, .brst, .tmode, .tstart, .tstop,
    .code, .code_cell, .valid, .timeout, .tflag, .tlong, .lost, .stop);

  // The model refreshes its observation outputs on every counter edge, which took 90% of a
  // density run. Nothing here reads them, so the counter clock reaches the model only in test
  // mode, where its launcher needs it.
  wire model_clkcnt = clkcnt & tmode;

  hantic_model model (
    .frame, .clkts, .clkcnt(model_clkcnt), .wrst, .arm, .tmode, .tstart, .tstop, .run, .brst,
    .wsel, .clr, .rsel, .p, .taken, .cmp, .vcell, .vrbus);

  // CLOCKS
  // Mid-supply crossings of the transistor benches' sources: CLKCNT and CLKTS rise together at
  // 1.015 ns, CLKTS falls 2 ns after each of its rises.

  initial begin
    #1015;
    forever begin
      clkcnt = 1'b1;
      #1000 clkcnt = 1'b0;
      #1000;
    end
  end

  initial begin
    #1015;
    forever begin
      clkts = 1'b1;
      #2000 clkts = 1'b0;
      #2000;
    end
  end

  initial #8025 rst_n = 1'b1;

  // EDGE RECORDS

  real frame_rise = 0.0, clkts_rise = 0.0, run_rise = -1.0;
  real intervals [$];
  real unrounded [$];

  always @(posedge frame) frame_rise = $realtime;
  always @(posedge clkts) clkts_rise = $realtime;
  always @(negedge p) if (frame_rise > 0.0) intervals.push_back(clkts_rise - frame_rise);

  always @(posedge run) run_rise = $realtime;
  always @(negedge cmp)
    if (run === 1'b1 && run_rise >= 0.0 && $realtime > run_rise + BLANK_PS) begin
      unrounded.push_back(($realtime - run_rise) / TCNT_PS);
      run_rise = -1.0;
    end

  task automatic send_frame(input real at_ps);
    #(at_ps - $realtime) frame = 1'b1;
    #10000 frame = 1'b0;
  endtask

  // CONVERSIONS
  // Each VALID prints the interval in ns, the unrounded code in LSB and the logic's code in
  // half counts, whose latency the reader takes off.

  int done = 0;

  always @(posedge valid) begin
    real interval_ns, unrounded_lsb;
    #1;
    interval_ns   = intervals.size() ? intervals.pop_front() / 1000.0 : -1.0;
    unrounded_lsb = unrounded.size() ? unrounded.pop_front() : -1.0;
    $display("conversion %0d interval_ns %.6f unrounded %.6f code %0d cell %0d timeout %0d",
             done, interval_ns, unrounded_lsb, code, code_cell, timeout);
    done++;
  end

  // STIMULUS
  // +density=N runs N frames (a multiple of 4) into the ring of four cells, one after each ARM
  // rise. The frames of each cell fall in N/4 equal slices of the 4 ns CLKTS period, one frame
  // a slice at a random point in it, in an order shuffled by +seed=S. Slicing each cell's own
  // frames keeps the counts of its codes within one of their expected values. Without
  // +density, the nine sweep frames go into the held cell 0.

  int density = 0;
  int unsigned seed = 1;

  function automatic int unsigned next_random();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  initial begin
    int order [];
    int slices, swap, pick, ring;
    real phase_ps, base_ps;

    if ($value$plusargs("density=%d", density) && density > 0) begin
      void'($value$plusargs("seed=%d", seed));
      if (seed == 0) seed = 1;
      if (density % 4 != 0) $fatal(1, "tb_model_sweep: +density must be a multiple of 4");
      hold   = 1'b0;
      slices = density / 4;
      order  = new[density];
      for (int c = 0; c < 4; c++) begin
        for (int j = 0; j < slices; j++) order[c * slices + j] = j;
        for (int j = slices - 1; j > 0; j--) begin
          pick                       = next_random() % (j + 1);
          swap                       = order[c * slices + j];
          order[c * slices + j]      = order[c * slices + pick];
          order[c * slices + pick]   = swap;
        end
      end
      for (int i = 0; i < density; i++) begin
        ring = i % 4;                               // the ring takes one frame a cell in turn
        @(posedge arm);
        // four counter cycles clear the logic's guard after ARM
        #(5 * TCNT_PS);
        base_ps  = clkts_rise + 4000.0 * $ceil(($realtime - clkts_rise) / 4000.0 + 0.5);
        phase_ps = 4000.0 * (order[ring * slices + i / 4] + (next_random() % 1000000) / 1000000.0) / slices;
        send_frame(base_ps + phase_ps);
      end
      wait (done == density);
    end else begin
      for (int k = 0; k < SWEEP_COUNT; k++) send_frame(sweep_frame_ps(k));
      wait (done == SWEEP_COUNT);
    end
    #1000 $finish;
  end

  // A conversion that never ends is a failure, not a short run
  initial begin : watchdog
    static int frames = 0;
    void'($value$plusargs("density=%d", frames));
    #(frames > 0 ? frames * 2.0e6 : 2.5e6);
    $fatal(1, "tb_model_sweep: %0d conversions by %.0f ns", done, $realtime / 1000.0);
  end

endmodule
