// sram16x16 real-number model

`timescale 1ns / 1ps

module sram16x16_model (
  input  logic        clk, cs, we,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic [2:0]  trim,
  output logic [15:0] dout
);
  real vdd  = 1.8;
  real temp = 27.0;
  real die_read_scale = 1.0;

  localparam real ReferenceVdd  = 1.8;
  localparam real ReferenceTemp = 27.0;
  localparam real KneeFraction  = 0.3;
  localparam real TripFraction  = 0.5;
  localparam real StoredZeros   = 0.7;
  localparam int  ParameterCount = 64;

  // Parameters, named as in the parameter file
  // Each quantity q is exp(q_ln0 + q_dv dV + q_dt dT + q_dvdt dV dT), or the bracket itself for
  // i_droop, with dV = vdd - 1.8 V and dT = temp - 27 C, fitted over the five block-run points.
  real t_sae0_ln0, t_sae0_dv, t_sae0_dt, t_sae0_dvdt;
  real t_step_ln0, t_step_dv, t_step_dt, t_step_dvdt;
  real t_rwl_ln0, t_rwl_dv, t_rwl_dt, t_rwl_dvdt;
  real t_lat_ln0, t_lat_dv, t_lat_dt, t_lat_dvdt;
  real t_dout_ln0, t_dout_dv, t_dout_dt, t_dout_dvdt;
  real t_half_ln0, t_half_dv, t_half_dt, t_half_dvdt;
  real i_read_ln0, i_read_dv, i_read_dt, i_read_dvdt;
  real c_blb_ln0, c_blb_dv, c_blb_dt, c_blb_dvdt;
  real tau_tail_ln0, tau_tail_dv, tau_tail_dt, tau_tail_dvdt;
  real t_capture_ln0, t_capture_dv, t_capture_dt, t_capture_dvdt;
  real i_col0_ln0, i_col0_dv, i_col0_dt, i_col0_dvdt;
  real i_col1_ln0, i_col1_dv, i_col1_dt, i_col1_dvdt;
  real i_periph_ln0, i_periph_dv, i_periph_dt, i_periph_dvdt;
  real i_tim0_ln0, i_tim0_dv, i_tim0_dt, i_tim0_dvdt;
  real i_tim7_ln0, i_tim7_dv, i_tim7_dt, i_tim7_dvdt;
  real i_droop_at0, i_droop_dv, i_droop_dt, i_droop_dvdt;

  function automatic string parameter_name(input int index);
    case (index)
      0: return "t_sae0_ln0";
      1: return "t_sae0_dv";
      2: return "t_sae0_dt";
      3: return "t_sae0_dvdt";
      4: return "t_step_ln0";
      5: return "t_step_dv";
      6: return "t_step_dt";
      7: return "t_step_dvdt";
      8: return "t_rwl_ln0";
      9: return "t_rwl_dv";
      10: return "t_rwl_dt";
      11: return "t_rwl_dvdt";
      12: return "t_lat_ln0";
      13: return "t_lat_dv";
      14: return "t_lat_dt";
      15: return "t_lat_dvdt";
      16: return "t_dout_ln0";
      17: return "t_dout_dv";
      18: return "t_dout_dt";
      19: return "t_dout_dvdt";
      20: return "t_half_ln0";
      21: return "t_half_dv";
      22: return "t_half_dt";
      23: return "t_half_dvdt";
      24: return "i_read_ln0";
      25: return "i_read_dv";
      26: return "i_read_dt";
      27: return "i_read_dvdt";
      28: return "c_blb_ln0";
      29: return "c_blb_dv";
      30: return "c_blb_dt";
      31: return "c_blb_dvdt";
      32: return "tau_tail_ln0";
      33: return "tau_tail_dv";
      34: return "tau_tail_dt";
      35: return "tau_tail_dvdt";
      36: return "t_capture_ln0";
      37: return "t_capture_dv";
      38: return "t_capture_dt";
      39: return "t_capture_dvdt";
      40: return "i_col0_ln0";
      41: return "i_col0_dv";
      42: return "i_col0_dt";
      43: return "i_col0_dvdt";
      44: return "i_col1_ln0";
      45: return "i_col1_dv";
      46: return "i_col1_dt";
      47: return "i_col1_dvdt";
      48: return "i_periph_ln0";
      49: return "i_periph_dv";
      50: return "i_periph_dt";
      51: return "i_periph_dvdt";
      52: return "i_tim0_ln0";
      53: return "i_tim0_dv";
      54: return "i_tim0_dt";
      55: return "i_tim0_dvdt";
      56: return "i_tim7_ln0";
      57: return "i_tim7_dv";
      58: return "i_tim7_dt";
      59: return "i_tim7_dvdt";
      60: return "i_droop_at0";
      61: return "i_droop_dv";
      62: return "i_droop_dt";
      63: return "i_droop_dvdt";
      default: return "";
    endcase
  endfunction

  bit [ParameterCount-1:0] seen;
  bit loaded = 1'b0;

  // Read a parameter file
  task load_parameters(input string path);
    integer fd, count;
    string line, name, extra;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sram16x16_model: no parameter file %s", path);
    seen = '0;
    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      if (count == 0) break;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count == 1 || (count == 3 && extra.substr(0, 0) != "#"))
        $fatal(1, "sram16x16_model: %s: garbled line: %s", path, line);
      if (name == "t_sae0_ln0") begin t_sae0_ln0 = value; seen[0] = 1'b1; end
      else if (name == "t_sae0_dv") begin t_sae0_dv = value; seen[1] = 1'b1; end
      else if (name == "t_sae0_dt") begin t_sae0_dt = value; seen[2] = 1'b1; end
      else if (name == "t_sae0_dvdt") begin t_sae0_dvdt = value; seen[3] = 1'b1; end
      else if (name == "t_step_ln0") begin t_step_ln0 = value; seen[4] = 1'b1; end
      else if (name == "t_step_dv") begin t_step_dv = value; seen[5] = 1'b1; end
      else if (name == "t_step_dt") begin t_step_dt = value; seen[6] = 1'b1; end
      else if (name == "t_step_dvdt") begin t_step_dvdt = value; seen[7] = 1'b1; end
      else if (name == "t_rwl_ln0") begin t_rwl_ln0 = value; seen[8] = 1'b1; end
      else if (name == "t_rwl_dv") begin t_rwl_dv = value; seen[9] = 1'b1; end
      else if (name == "t_rwl_dt") begin t_rwl_dt = value; seen[10] = 1'b1; end
      else if (name == "t_rwl_dvdt") begin t_rwl_dvdt = value; seen[11] = 1'b1; end
      else if (name == "t_lat_ln0") begin t_lat_ln0 = value; seen[12] = 1'b1; end
      else if (name == "t_lat_dv") begin t_lat_dv = value; seen[13] = 1'b1; end
      else if (name == "t_lat_dt") begin t_lat_dt = value; seen[14] = 1'b1; end
      else if (name == "t_lat_dvdt") begin t_lat_dvdt = value; seen[15] = 1'b1; end
      else if (name == "t_dout_ln0") begin t_dout_ln0 = value; seen[16] = 1'b1; end
      else if (name == "t_dout_dv") begin t_dout_dv = value; seen[17] = 1'b1; end
      else if (name == "t_dout_dt") begin t_dout_dt = value; seen[18] = 1'b1; end
      else if (name == "t_dout_dvdt") begin t_dout_dvdt = value; seen[19] = 1'b1; end
      else if (name == "t_half_ln0") begin t_half_ln0 = value; seen[20] = 1'b1; end
      else if (name == "t_half_dv") begin t_half_dv = value; seen[21] = 1'b1; end
      else if (name == "t_half_dt") begin t_half_dt = value; seen[22] = 1'b1; end
      else if (name == "t_half_dvdt") begin t_half_dvdt = value; seen[23] = 1'b1; end
      else if (name == "i_read_ln0") begin i_read_ln0 = value; seen[24] = 1'b1; end
      else if (name == "i_read_dv") begin i_read_dv = value; seen[25] = 1'b1; end
      else if (name == "i_read_dt") begin i_read_dt = value; seen[26] = 1'b1; end
      else if (name == "i_read_dvdt") begin i_read_dvdt = value; seen[27] = 1'b1; end
      else if (name == "c_blb_ln0") begin c_blb_ln0 = value; seen[28] = 1'b1; end
      else if (name == "c_blb_dv") begin c_blb_dv = value; seen[29] = 1'b1; end
      else if (name == "c_blb_dt") begin c_blb_dt = value; seen[30] = 1'b1; end
      else if (name == "c_blb_dvdt") begin c_blb_dvdt = value; seen[31] = 1'b1; end
      else if (name == "tau_tail_ln0") begin tau_tail_ln0 = value; seen[32] = 1'b1; end
      else if (name == "tau_tail_dv") begin tau_tail_dv = value; seen[33] = 1'b1; end
      else if (name == "tau_tail_dt") begin tau_tail_dt = value; seen[34] = 1'b1; end
      else if (name == "tau_tail_dvdt") begin tau_tail_dvdt = value; seen[35] = 1'b1; end
      else if (name == "t_capture_ln0") begin t_capture_ln0 = value; seen[36] = 1'b1; end
      else if (name == "t_capture_dv") begin t_capture_dv = value; seen[37] = 1'b1; end
      else if (name == "t_capture_dt") begin t_capture_dt = value; seen[38] = 1'b1; end
      else if (name == "t_capture_dvdt") begin t_capture_dvdt = value; seen[39] = 1'b1; end
      else if (name == "i_col0_ln0") begin i_col0_ln0 = value; seen[40] = 1'b1; end
      else if (name == "i_col0_dv") begin i_col0_dv = value; seen[41] = 1'b1; end
      else if (name == "i_col0_dt") begin i_col0_dt = value; seen[42] = 1'b1; end
      else if (name == "i_col0_dvdt") begin i_col0_dvdt = value; seen[43] = 1'b1; end
      else if (name == "i_col1_ln0") begin i_col1_ln0 = value; seen[44] = 1'b1; end
      else if (name == "i_col1_dv") begin i_col1_dv = value; seen[45] = 1'b1; end
      else if (name == "i_col1_dt") begin i_col1_dt = value; seen[46] = 1'b1; end
      else if (name == "i_col1_dvdt") begin i_col1_dvdt = value; seen[47] = 1'b1; end
      else if (name == "i_periph_ln0") begin i_periph_ln0 = value; seen[48] = 1'b1; end
      else if (name == "i_periph_dv") begin i_periph_dv = value; seen[49] = 1'b1; end
      else if (name == "i_periph_dt") begin i_periph_dt = value; seen[50] = 1'b1; end
      else if (name == "i_periph_dvdt") begin i_periph_dvdt = value; seen[51] = 1'b1; end
      else if (name == "i_tim0_ln0") begin i_tim0_ln0 = value; seen[52] = 1'b1; end
      else if (name == "i_tim0_dv") begin i_tim0_dv = value; seen[53] = 1'b1; end
      else if (name == "i_tim0_dt") begin i_tim0_dt = value; seen[54] = 1'b1; end
      else if (name == "i_tim0_dvdt") begin i_tim0_dvdt = value; seen[55] = 1'b1; end
      else if (name == "i_tim7_ln0") begin i_tim7_ln0 = value; seen[56] = 1'b1; end
      else if (name == "i_tim7_dv") begin i_tim7_dv = value; seen[57] = 1'b1; end
      else if (name == "i_tim7_dt") begin i_tim7_dt = value; seen[58] = 1'b1; end
      else if (name == "i_tim7_dvdt") begin i_tim7_dvdt = value; seen[59] = 1'b1; end
      else if (name == "i_droop_at0") begin i_droop_at0 = value; seen[60] = 1'b1; end
      else if (name == "i_droop_dv") begin i_droop_dv = value; seen[61] = 1'b1; end
      else if (name == "i_droop_dt") begin i_droop_dt = value; seen[62] = 1'b1; end
      else if (name == "i_droop_dvdt") begin i_droop_dvdt = value; seen[63] = 1'b1; end
      else $fatal(1, "sram16x16_model: %s: unknown parameter %s", path, name);
    end
    $fclose(fd);
    for (int index = 0; index < ParameterCount; index++)
      if (!seen[index]) $fatal(1, "sram16x16_model: %s: no value for %s", path, parameter_name(index));
    loaded = 1'b1;
  endtask

  function automatic void check_loaded();
    if (!loaded) $fatal(1, "sram16x16_model: the parameters were not loaded");
  endfunction

  // Supply and temperature dependence
  function automatic real scaled(input real ln0, input real dv, input real dt, input real dvdt);
    real x, y;
    x = vdd - ReferenceVdd;
    y = temp - ReferenceTemp;
    return $exp(ln0 + dv * x + dt * y + dvdt * x * y);
  endfunction

  function automatic real bracket(input real at0, input real dv, input real dt, input real dvdt);
    real x, y;
    x = vdd - ReferenceVdd;
    y = temp - ReferenceTemp;
    return at0 + dv * x + dt * y + dvdt * x * y;
  endfunction

  // sae after rwl_en, linear in the code (sense timing block run)
  function automatic real t_sae(input int code);
    return scaled(t_sae0_ln0, t_sae0_dv, t_sae0_dt, t_sae0_dvdt)
         + code * scaled(t_step_ln0, t_step_dv, t_step_dt, t_step_dvdt);
  endfunction

  // RWL after rwl_en (column pair block run)
  function automatic real t_rwl();
    return scaled(t_rwl_ln0, t_rwl_dv, t_rwl_dt, t_rwl_dvdt);
  endfunction

  // lat after sae (sense timing block run) and dout after lat (column pair block run)
  function automatic real t_lat();
    return scaled(t_lat_ln0, t_lat_dv, t_lat_dt, t_lat_dvdt);
  endfunction

  function automatic real t_dout();
    return scaled(t_dout_ln0, t_dout_dv, t_dout_dt, t_dout_dvdt);
  endfunction

  // Output capture closing after RWL at 50%
  function automatic real t_close(input int code);
    return t_sae(code) - t_rwl() + t_lat();
  endfunction

  function real access_ns(input int code);
    check_loaded();
    return t_close(code) + t_dout();
  endfunction

  // BLB of a column reading 1 (column pair block run)
  // It falls at I/C_blb from t_onset to the knee at 0.3 VDD, then decays with tau_tail. The read
  // current, and with it the tail's conductance, is scaled by die_read_scale.
  function automatic real c_blb_ff();
    return scaled(c_blb_ln0, c_blb_dv, c_blb_dt, c_blb_dvdt);
  endfunction

  function automatic real nominal_slope();
    return scaled(i_read_ln0, i_read_dv, i_read_dt, i_read_dvdt) / c_blb_ff();
  endfunction

  function automatic real t_onset();
    return scaled(t_half_ln0, t_half_dv, t_half_dt, t_half_dvdt) - 0.5 * vdd / nominal_slope();
  endfunction

  function automatic real blb_one(input real after_rwl);
    real slope, tau, knee;
    slope = die_read_scale * nominal_slope();
    tau = scaled(tau_tail_ln0, tau_tail_dv, tau_tail_dt, tau_tail_dvdt) / die_read_scale;
    knee = t_onset() + (1.0 - KneeFraction) * vdd / slope;
    if (after_rwl <= t_onset()) return vdd;
    if (after_rwl <= knee) return vdd - slope * (after_rwl - t_onset());
    return KneeFraction * vdd * $exp(-(after_rwl - knee) / tau);
  endfunction

  // BLB of a column reading 0, drooping by the leakage of its 15 unselected cells (column pair block run)
  function automatic real blb_zero(input real after_rwl);
    return vdd - 1.0e-3 * bracket(i_droop_at0, i_droop_dv, i_droop_dt, i_droop_dvdt) / c_blb_ff() * after_rwl;
  endfunction

  function real blb_diff_frac(input int code);
    real at;
    check_loaded();
    at = t_sae(code) - t_rwl();
    return (blb_zero(at) - blb_one(at)) / vdd;
  endfunction

  // Capture of a 1 (column pair block run)
  // t_capture is the earliest lat fall that captures a 1 at the fitted read current. The sense trip
  // moves with the read current and the capture's settling after it does not.
  function automatic real t_trip();
    return t_onset() + (1.0 - TripFraction) * vdd / (die_read_scale * nominal_slope());
  endfunction

  function bit read_ok(input int code);
    real settle;
    check_loaded();
    settle = scaled(t_capture_ln0, t_capture_dv, t_capture_dt, t_capture_dvdt)
           - scaled(t_half_ln0, t_half_dv, t_half_dt, t_half_dvdt);
    return t_close(code) >= t_trip() + settle;
  endfunction

  // Hold leakage a bit (idle current block run)
  // Each current is exponential in temperature, fitted at 27 C and 105 C (a short hold at -40 C
  // shows only its settling). The sense timing's share is linear in the code between codes 0 and 7.
  function real leak_na_per_bit(input int code);
    real timing, columns;
    check_loaded();
    timing = scaled(i_tim0_ln0, i_tim0_dv, i_tim0_dt, i_tim0_dvdt)
           + (scaled(i_tim7_ln0, i_tim7_dv, i_tim7_dt, i_tim7_dvdt)
              - scaled(i_tim0_ln0, i_tim0_dv, i_tim0_dt, i_tim0_dvdt)) * code / 7.0;
    columns = 16 * (StoredZeros * scaled(i_col0_ln0, i_col0_dv, i_col0_dt, i_col0_dvdt)
                    + (1.0 - StoredZeros) * scaled(i_col1_ln0, i_col1_dv, i_col1_dt, i_col1_dvdt));
    return (scaled(i_periph_ln0, i_periph_dv, i_periph_dt, i_periph_dvdt) + timing + columns) / 256.0;
  endfunction

  // Array and access
  logic [15:0] memory [16];
  logic        cs_q, we_q;
  logic [3:0]  addr_q;
  logic [15:0] din_q;

  always @(posedge clk) begin
    cs_q   <= cs;
    we_q   <= we;
    addr_q <= addr;
    din_q  <= din;
  end

  // Start the access at the falling clock
  // dout follows rwl_en by t_rwl plus the access time; the control's delay from clk to rwl_en is
  // not modelled. A column holding 1 that has not tripped its sense when the capture closes reads 0.
  always @(negedge clk) begin
    if (cs_q && we_q) begin
      memory[addr_q] = din_q;
    end else if (cs_q) begin
      check_loaded();
      dout <= #(t_rwl() + access_ns(trim)) (read_ok(trim) ? memory[addr_q] : 16'h0000);
    end
  end
endmodule
