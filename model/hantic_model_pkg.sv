// Parameters and equations of the HANTIC real-number model, shared by the model and its benches.

`timescale 1ps / 1fs

package hantic_model_pkg;

  localparam int    WRITE_STEPS   = 64;     // RK4 steps over a write
  localparam int    RUNDOWN_STEPS = 64;     // Simpson intervals over a rundown, even
  localparam real   TCNT_S        = 2e-9;   // counter period, one code
  localparam int    PARAM_COUNT   = 29;

  // PARAMETER NAMES

  function automatic string param_name(input int index);
    case (index)
      0:       return "v_rst";
      1:       return "v_clr";
      2:       return "v_ref";
      3:       return "cmp_offset";
      4:       return "cmp_delay_a";
      5:       return "cmp_delay_b";
      6:       return "wgen_start";
      7:       return "wgen_stop";
      8:       return "wgen_d";
      9:       return "test_start";
      10:      return "test_stop";
      11:      return "sw0";
      12:      return "sw1";
      13:      return "sw2";
      14:      return "sr0";
      15:      return "sr1";
      16:      return "sr2";
      17:      return "wstep0";
      18:      return "wstep1";
      19:      return "wstep2";
      20:      return "wstep3";
      21:      return "droop0";
      22:      return "droop1";
      23:      return "droop2";
      24:      return "droop3";
      25:      return "rstep0";
      26:      return "rstep1";
      27:      return "rstep2";
      28:      return "rstep3";
      default: return "";
    endcase
  endfunction

  // PARAMETERS
  // Icarus has no unpacked structs, so the set is a class with one real a name. Units are SI,
  // as in the parameter file. The defaults are the design's own numbers at tt.

  class hantic_params_t;
    real v_rst       = 0.36;
    real v_clr       = 0.36;
    real v_ref       = 0.36;
    real cmp_offset  = 0.0;
    real cmp_delay_a = 5e-9;
    real cmp_delay_b = 3e-9 * (80e-6 / 2.4e-12 / 32.0);  // 3 ns more at 1.04 mV/ns
    real wgen_start  = 150e-12;
    real wgen_stop   = 150e-12;
    real wgen_d      = 80e-12;
    real test_start  = 150e-12;
    real test_stop   = 150e-12;
    real sw0         = 80e-6 / 2.4e-12;
    real sw1         = 0.0;
    real sw2         = 0.0;
    real sr0         = 80e-6 / 2.4e-12 / 32.0;
    real sr1         = 0.0;
    real sr2         = 0.0;
    real wstep0 = 0.0, wstep1 = 0.0, wstep2 = 0.0, wstep3 = 0.0;
    real droop0 = 0.0, droop1 = 0.0, droop2 = 0.0, droop3 = 0.0;
    real rstep0 = 0.0, rstep1 = 0.0, rstep2 = 0.0, rstep3 = 0.0;

    // Index of the name in the file format, or -1 for an unknown name
    function int set(input string name, input real value);
      int index = -1;
      for (int i = 0; i < PARAM_COUNT; i++) if (name == param_name(i)) index = i;
      case (index)
        0:       v_rst       = value;
        1:       v_clr       = value;
        2:       v_ref       = value;
        3:       cmp_offset  = value;
        4:       cmp_delay_a = value;
        5:       cmp_delay_b = value;
        6:       wgen_start  = value;
        7:       wgen_stop   = value;
        8:       wgen_d      = value;
        9:       test_start  = value;
        10:      test_stop   = value;
        11:      sw0         = value;
        12:      sw1         = value;
        13:      sw2         = value;
        14:      sr0         = value;
        15:      sr1         = value;
        16:      sr2         = value;
        17:      wstep0      = value;
        18:      wstep1      = value;
        19:      wstep2      = value;
        20:      wstep3      = value;
        21:      droop0      = value;
        22:      droop1      = value;
        23:      droop2      = value;
        24:      droop3      = value;
        25:      rstep0      = value;
        26:      rstep1      = value;
        27:      rstep2      = value;
        28:      rstep3      = value;
        default: ;
      endcase
      return index;
    endfunction

    function real wstep(input int cell_index);
      case (cell_index)
        0:       return wstep0;
        1:       return wstep1;
        2:       return wstep2;
        default: return wstep3;
      endcase
    endfunction

    function real droop(input int cell_index);
      case (cell_index)
        0:       return droop0;
        1:       return droop1;
        2:       return droop2;
        default: return droop3;
      endcase
    endfunction

    function real rstep(input int cell_index);
      case (cell_index)
        0:       return rstep0;
        1:       return rstep1;
        2:       return rstep2;
        default: return rstep3;
      endcase
    endfunction
  endclass

  // PARAMETER FILE
  // One "name value" a line; a token starting with # ends the line

  function automatic hantic_params_t load_params(input string path);
    hantic_params_t params = new();
    bit [PARAM_COUNT-1:0] seen = '0;
    string line, name, extra;
    real   value;
    int    fd, fields, index, number = 0;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "hantic_model: cannot open parameter file %s", path);
    while ($fgets(line, fd) != 0) begin
      number++;
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;
      if (fields < 2 || (fields == 3 && extra.substr(0, 0) != "#"))
        $fatal(1, "hantic_model: %s line %0d is not \"name value\"", path, number);
      index = params.set(name, value);
      if (index < 0) $fatal(1, "hantic_model: %s line %0d: unknown parameter %s", path, number, name);
      seen[index] = 1'b1;
    end
    $fclose(fd);
    for (int i = 0; i < PARAM_COUNT; i++)
      if (!seen[i]) $fatal(1, "hantic_model: %s lacks parameter %s", path, param_name(i));
    return params;
  endfunction

  // Defaults, or the file named by +params=PATH
  function automatic hantic_params_t plusarg_params();
    hantic_params_t params;
    string path;
    if ($value$plusargs("params=%s", path)) return load_params(path);
    params = new();
    return params;
  endfunction

  // SLOPES

  function automatic real write_slope(input hantic_params_t params, input real v);
    real x = v - params.v_rst;
    return params.sw0 * (1.0 + params.sw1 * x + params.sw2 * x * x);
  endfunction

  function automatic real rundown_slope(input hantic_params_t params, input real v);
    real y = v - params.v_ref;
    return params.sr0 * (1.0 + params.sr1 * y + params.sr2 * y * y);
  endfunction

  // WRITE

  // dV/dt = sw(V) from v_start for width_s, RK4
  function automatic real write_ramp(input hantic_params_t params, input real v_start, input real width_s);
    real v = v_start, h = width_s / WRITE_STEPS;
    real k1, k2, k3, k4;
    for (int i = 0; i < WRITE_STEPS; i++) begin
      k1 = write_slope(params, v);
      k2 = write_slope(params, v + 0.5 * h * k1);
      k3 = write_slope(params, v + 0.5 * h * k2);
      k4 = write_slope(params, v + h * k3);
      v += h / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
    end
    return v;
  endfunction

  // Cell voltage after a write of width_s from v_rst, with the cell's step as the write ends
  function automatic real write_voltage(input hantic_params_t params, input int cell_index, input real width_s);
    return write_ramp(params, params.v_rst, width_s) + params.wstep(cell_index);
  endfunction

  // RUNDOWN

  // dV/dt = -sr(V) from v_start for time_s, RK4 (waveform only; CMP timing uses rundown_time)
  function automatic real rundown_ramp(input hantic_params_t params, input real v_start, input real time_s);
    real v = v_start, h = time_s / WRITE_STEPS;
    real k1, k2, k3, k4;
    for (int i = 0; i < WRITE_STEPS; i++) begin
      k1 = rundown_slope(params, v);
      k2 = rundown_slope(params, v - 0.5 * h * k1);
      k3 = rundown_slope(params, v - 0.5 * h * k2);
      k4 = rundown_slope(params, v - h * k3);
      v -= h / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
    end
    return v;
  endfunction

  function automatic real trip_level(input hantic_params_t params);
    return params.v_ref + params.cmp_offset;
  endfunction

  // Integral of dV / sr(V) from the trip level up to v0, Simpson; negative below the trip level
  function automatic real rundown_time(input hantic_params_t params, input int cell_index, input real v0);
    real v_trip = trip_level(params);
    real h = (v0 - v_trip) / RUNDOWN_STEPS;
    real sum = 1.0 / rundown_slope(params, v_trip) + 1.0 / rundown_slope(params, v0);
    for (int i = 1; i < RUNDOWN_STEPS; i++)
      sum += (i % 2 ? 4.0 : 2.0) / rundown_slope(params, v_trip + i * h);
    return sum * h / 3.0;
  endfunction

  // COMPARATOR

  function automatic real cmp_delay(input hantic_params_t params, input real slope);
    return params.cmp_delay_a + params.cmp_delay_b / slope;
  endfunction

  // Trip delay on the rundown ramp, whose slope at the trip level is sr(v_ref + cmp_offset)
  function automatic real rundown_cmp_delay(input hantic_params_t params);
    return cmp_delay(params, rundown_slope(params, trip_level(params)));
  endfunction

  // CODES

  // Unrounded code, in counts, of a cell written for P width width_s and read hold_s after P fell
  function automatic real width_code(input hantic_params_t params, input int cell_index, input real width_s,
                                     input real hold_s);
    real v0 = write_voltage(params, cell_index, width_s) - params.droop(cell_index) * hold_s + params.rstep(cell_index);
    return (rundown_time(params, cell_index, v0) + rundown_cmp_delay(params)) / TCNT_S;
  endfunction

  // Interval from the frame edge to the CLKTS rise that ends P
  function automatic real unrounded_code(input hantic_params_t params, input int cell_index, input real interval_s,
                                         input real hold_s);
    return width_code(params, cell_index, interval_s + params.wgen_stop - params.wgen_start, hold_s);
  endfunction

  // Test-mode pulse of cycles counter periods, from the CLKCNT rise after TSTART to the one after TSTOP
  function automatic real test_code(input hantic_params_t params, input int cell_index, input int cycles,
                                    input real hold_s);
    return width_code(params, cell_index, cycles * TCNT_S + params.test_stop - params.test_start, hold_s);
  endfunction

endpackage
