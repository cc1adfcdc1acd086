// Real-number model of hantic_core as hantic_ctrl sees it: width generator, four cells, RBUS and comparator.

`timescale 1ps / 1fs

module hantic_model
  import hantic_model_pkg::*;
(
  input  logic       frame,
  input  logic       clkts,
  input  logic       clkcnt,
  input  logic       wrst,
  input  logic       arm,
  input  logic       tmode,
  input  logic       tstart,
  input  logic       tstop,
  input  logic       run,
  input  logic       brst,
  input  logic [3:0] wsel,
  input  logic [3:0] clr,
  input  logic [3:0] rsel,
  output logic       p,
  output logic       taken,
  output logic       cmp,
  output real        vcell [4],       // observation only
  output real        vrbus
);

  localparam real PS = 1e-12;

  hantic_params_t params;

  function automatic real now_s();
    return $realtime * PS;
  endfunction

  // WIDTH GENERATOR

  logic p_frame = 1'b0, p_test = 1'b0;   // P from the frame flip-flop and from the test launcher
  logic frame_set = 1'b0, decided = 1'b0, launch_q = 1'b0, launch_next;
  real  frame_time = 0.0, clkts_fall_time = -1.0;
  int   frame_token = 0, test_token = 0;

  assign p = p_frame | p_test;

  task automatic drive_frame_p(input int token, input real delay_s, input logic level);
    #(delay_s / PS);
    if (token == frame_token) p_frame = level;
  endtask

  task automatic drive_test_p(input int token, input real delay_s, input logic level);
    #(delay_s / PS);
    if (token == test_token) p_test = level;
  endtask

  initial taken = 1'b0;

  // The enable is taken at the frame edge. A negative D lets a CLKTS fall just before the
  // frame decide it.
  always @(posedge frame)
    if (!wrst && arm && !taken && !tmode && !frame_set) begin
      frame_set  = 1'b1;
      frame_time = now_s();
      decided    = !clkts && clkts_fall_time > frame_time + params.wgen_d;
      fork drive_frame_p(frame_token, params.wgen_start, 1'b1); join_none
    end

  always @(negedge clkts) begin
    clkts_fall_time = now_s();
    if (frame_set && !decided && clkts_fall_time > frame_time + params.wgen_d) decided = 1'b1;
  end

  always @(posedge clkts)
    if (decided) begin
      frame_set = 1'b0;
      decided   = 1'b0;
      fork drive_frame_p(frame_token, params.wgen_stop, 1'b0); join_none
    end

  // Test launcher: a flip-flop on rising CLKCNT while TMODE, TSTOP ahead of TSTART
  always @(posedge clkcnt)
    if (tmode && !wrst) begin
      launch_next = !tstop && (tstart || launch_q);
      if (launch_next != launch_q) begin
        launch_q = launch_next;
        fork drive_test_p(test_token, launch_next ? params.test_start : params.test_stop, launch_next); join_none
      end
    end

  // TAKEN = P or (TAKEN and ARM and not WRST)
  always @(posedge p) taken = 1'b1;

  always @(negedge arm or negedge p)
    if (!arm && !p) taken = 1'b0;

  always @(posedge wrst) begin
    frame_token++;
    test_token++;
    {frame_set, decided, launch_q, p_frame, p_test} = '0;
    taken = 1'b0;
  end

  // CELLS

  localparam int M_CLEAR = 0, M_HOLD = 1, M_WRITE = 2, M_WAIT = 3, M_READ = 4;

  int  mode [4];
  real v_base [4], t_base [4];        // voltage at t_base, where the present mode began
  int  read_cell = -1;
  real cross_time = 0.0;              // rundown of read_cell reaches the trip level

  initial
    for (int k = 0; k < 4; k++) begin
      mode[k]   = M_CLEAR;
      v_base[k] = 0.0;
      t_base[k] = 0.0;
    end

  function automatic int cell_mode(input int k);
    if (clr[k] === 1'b1)                   return M_CLEAR;
    if (wsel[k] === 1'b1 && p)             return M_WRITE;
    if (wsel[k] === 1'b1 && !taken)        return M_HOLD;
    if (rsel[k] === 1'b1 && run === 1'b1)  return M_READ;
    return M_WAIT;
  endfunction

  function automatic real cell_voltage(input int k, input real t);
    case (mode[k])
      M_CLEAR: return params.v_clr;
      M_HOLD:  return params.v_rst;
      M_WRITE: return write_ramp(params, v_base[k], t - t_base[k]);
      M_READ:  return rundown_ramp(params, v_base[k], t - t_base[k]);
      default: return v_base[k] - params.droop(k) * (t - t_base[k]);
    endcase
  endfunction

  // RBUS

  // Cell on RBUS, -1 while BRST clears it, -2 while it floats
  function automatic int rbus_source();
    if (brst !== 1'b0) return -1;
    for (int k = 0; k < 4; k++)
      if (rsel[k] === 1'b1) return $countones(rsel) == 1 ? k : -2;
    return -2;
  endfunction

  function automatic real rbus_voltage(input real t);
    int source = rbus_source();
    if (source == -1) return params.v_clr;
    if (source >= 0)  return cell_voltage(source, t);
    return vrbus;
  endfunction

  // COMPARATOR
  // A rundown trips it at cross_time, and CMP falls after the delay for the ramp's slope. A
  // step of RBUS below the trip level (BRST after a timeout) takes cmp_delay_a.

  int  cmp_token = 0;
  bit  fall_pending = 0;
  real fall_time = 0.0;

  initial begin
    cmp   = 1'b0;
    vrbus = 0.0;
  end

  task automatic cmp_fall_later(input int token, input real delay_s);
    #(delay_s / PS);
    if (token == cmp_token) begin
      cmp          = 1'b0;
      fall_pending = 0;
    end
  endtask

  task automatic schedule_fall(input real at_s);
    cmp_token++;
    fall_pending = 1;
    fall_time    = at_s;
    fork cmp_fall_later(cmp_token, at_s - now_s()); join_none
  endtask

  task automatic cancel_fall();
    cmp_token++;
    fall_pending = 0;
  endtask

  task automatic update_cmp(input real t);
    int  source = rbus_source();
    real ramp_fall;
    if (source >= 0 && source == read_cell && mode[source] == M_READ) begin
      ramp_fall = cross_time + rundown_cmp_delay(params);
      if (t < cross_time && !(fall_pending && fall_time == ramp_fall)) begin
        cmp = 1'b1;
        schedule_fall(ramp_fall);
      end
    end else if (rbus_voltage(t) > trip_level(params)) begin
      cancel_fall();
      cmp = 1'b1;
    end else if (cmp && !(fall_pending && fall_time <= t + params.cmp_delay_a)) begin
      schedule_fall(t + params.cmp_delay_a);
    end
  endtask

  // EVENTS

  task automatic refresh(input real t);
    for (int k = 0; k < 4; k++) vcell[k] = cell_voltage(k, t);
    vrbus = rbus_voltage(t);
  endtask

  task automatic update();
    real t = now_s();
    real v;
    int  next;
    if (params == null) return;
    for (int k = 0; k < 4; k++) begin
      next = cell_mode(k);
      if (next != mode[k]) begin
        v = cell_voltage(k, t);
        if (mode[k] == M_WRITE) v += params.wstep(k);
        if (mode[k] == M_READ && read_cell == k) read_cell = -1;
        if (next == M_READ) begin
          v += params.rstep(k);
          read_cell  = k;
          cross_time = t + rundown_time(params, k, v);
        end
        mode[k]   = next;
        v_base[k] = v;
        t_base[k] = t;
      end
    end
    update_cmp(t);
    refresh(t);
  endtask

  initial begin
    params = plusarg_params();
    update();
  end

  always @(clr or wsel or rsel or run or brst or p or taken) update();

  always @(posedge clkcnt) if (params != null) refresh(now_s());

endmodule
