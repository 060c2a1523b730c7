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
  // Each quantity q is exp(q_ln0 + q_inv_v u + q_temp dT + q_inv_v_temp u dT), or the bracket itself
  // for i_droop, with u = 1/vdd - 1/1.8 V and dT = temp - 27 C, fitted over the five block-run points.
  real t_sae0_ln0, t_sae0_inv_v, t_sae0_temp, t_sae0_inv_v_temp;
  real t_step_ln0, t_step_inv_v, t_step_temp, t_step_inv_v_temp;
  real t_rwl_ln0, t_rwl_inv_v, t_rwl_temp, t_rwl_inv_v_temp;
  real t_lat_ln0, t_lat_inv_v, t_lat_temp, t_lat_inv_v_temp;
  real t_open_ln0, t_open_inv_v, t_open_temp, t_open_inv_v_temp;
  real t_dout_ln0, t_dout_inv_v, t_dout_temp, t_dout_inv_v_temp;
  real t_half_ln0, t_half_inv_v, t_half_temp, t_half_inv_v_temp;
  real i_read_ln0, i_read_inv_v, i_read_temp, i_read_inv_v_temp;
  real c_blb_ln0, c_blb_inv_v, c_blb_temp, c_blb_inv_v_temp;
  real tau_tail_ln0, tau_tail_inv_v, tau_tail_temp, tau_tail_inv_v_temp;
  real t_capture_ln0, t_capture_inv_v, t_capture_temp, t_capture_inv_v_temp;
  real i_col0_ln0, i_col0_inv_v, i_col0_temp, i_col0_inv_v_temp;
  real i_col1_ln0, i_col1_inv_v, i_col1_temp, i_col1_inv_v_temp;
  real i_periph_ln0, i_periph_inv_v, i_periph_temp, i_periph_inv_v_temp;
  real i_droop_at0, i_droop_inv_v, i_droop_temp, i_droop_inv_v_temp;
  real i_code7_at0, i_code7_inv_v, i_code7_temp, i_code7_inv_v_temp;

  function automatic string parameter_name(input int index);
    case (index)
      0: return "t_sae0_ln0";
      1: return "t_sae0_inv_v";
      2: return "t_sae0_temp";
      3: return "t_sae0_inv_v_temp";
      4: return "t_step_ln0";
      5: return "t_step_inv_v";
      6: return "t_step_temp";
      7: return "t_step_inv_v_temp";
      8: return "t_rwl_ln0";
      9: return "t_rwl_inv_v";
      10: return "t_rwl_temp";
      11: return "t_rwl_inv_v_temp";
      12: return "t_lat_ln0";
      13: return "t_lat_inv_v";
      14: return "t_lat_temp";
      15: return "t_lat_inv_v_temp";
      16: return "t_open_ln0";
      17: return "t_open_inv_v";
      18: return "t_open_temp";
      19: return "t_open_inv_v_temp";
      20: return "t_dout_ln0";
      21: return "t_dout_inv_v";
      22: return "t_dout_temp";
      23: return "t_dout_inv_v_temp";
      24: return "t_half_ln0";
      25: return "t_half_inv_v";
      26: return "t_half_temp";
      27: return "t_half_inv_v_temp";
      28: return "i_read_ln0";
      29: return "i_read_inv_v";
      30: return "i_read_temp";
      31: return "i_read_inv_v_temp";
      32: return "c_blb_ln0";
      33: return "c_blb_inv_v";
      34: return "c_blb_temp";
      35: return "c_blb_inv_v_temp";
      36: return "tau_tail_ln0";
      37: return "tau_tail_inv_v";
      38: return "tau_tail_temp";
      39: return "tau_tail_inv_v_temp";
      40: return "t_capture_ln0";
      41: return "t_capture_inv_v";
      42: return "t_capture_temp";
      43: return "t_capture_inv_v_temp";
      44: return "i_col0_ln0";
      45: return "i_col0_inv_v";
      46: return "i_col0_temp";
      47: return "i_col0_inv_v_temp";
      48: return "i_col1_ln0";
      49: return "i_col1_inv_v";
      50: return "i_col1_temp";
      51: return "i_col1_inv_v_temp";
      52: return "i_periph_ln0";
      53: return "i_periph_inv_v";
      54: return "i_periph_temp";
      55: return "i_periph_inv_v_temp";
      56: return "i_droop_at0";
      57: return "i_droop_inv_v";
      58: return "i_droop_temp";
      59: return "i_droop_inv_v_temp";
      60: return "i_code7_at0";
      61: return "i_code7_inv_v";
      62: return "i_code7_temp";
      63: return "i_code7_inv_v_temp";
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
      else if (name == "t_sae0_inv_v") begin t_sae0_inv_v = value; seen[1] = 1'b1; end
      else if (name == "t_sae0_temp") begin t_sae0_temp = value; seen[2] = 1'b1; end
      else if (name == "t_sae0_inv_v_temp") begin t_sae0_inv_v_temp = value; seen[3] = 1'b1; end
      else if (name == "t_step_ln0") begin t_step_ln0 = value; seen[4] = 1'b1; end
      else if (name == "t_step_inv_v") begin t_step_inv_v = value; seen[5] = 1'b1; end
      else if (name == "t_step_temp") begin t_step_temp = value; seen[6] = 1'b1; end
      else if (name == "t_step_inv_v_temp") begin t_step_inv_v_temp = value; seen[7] = 1'b1; end
      else if (name == "t_rwl_ln0") begin t_rwl_ln0 = value; seen[8] = 1'b1; end
      else if (name == "t_rwl_inv_v") begin t_rwl_inv_v = value; seen[9] = 1'b1; end
      else if (name == "t_rwl_temp") begin t_rwl_temp = value; seen[10] = 1'b1; end
      else if (name == "t_rwl_inv_v_temp") begin t_rwl_inv_v_temp = value; seen[11] = 1'b1; end
      else if (name == "t_lat_ln0") begin t_lat_ln0 = value; seen[12] = 1'b1; end
      else if (name == "t_lat_inv_v") begin t_lat_inv_v = value; seen[13] = 1'b1; end
      else if (name == "t_lat_temp") begin t_lat_temp = value; seen[14] = 1'b1; end
      else if (name == "t_lat_inv_v_temp") begin t_lat_inv_v_temp = value; seen[15] = 1'b1; end
      else if (name == "t_open_ln0") begin t_open_ln0 = value; seen[16] = 1'b1; end
      else if (name == "t_open_inv_v") begin t_open_inv_v = value; seen[17] = 1'b1; end
      else if (name == "t_open_temp") begin t_open_temp = value; seen[18] = 1'b1; end
      else if (name == "t_open_inv_v_temp") begin t_open_inv_v_temp = value; seen[19] = 1'b1; end
      else if (name == "t_dout_ln0") begin t_dout_ln0 = value; seen[20] = 1'b1; end
      else if (name == "t_dout_inv_v") begin t_dout_inv_v = value; seen[21] = 1'b1; end
      else if (name == "t_dout_temp") begin t_dout_temp = value; seen[22] = 1'b1; end
      else if (name == "t_dout_inv_v_temp") begin t_dout_inv_v_temp = value; seen[23] = 1'b1; end
      else if (name == "t_half_ln0") begin t_half_ln0 = value; seen[24] = 1'b1; end
      else if (name == "t_half_inv_v") begin t_half_inv_v = value; seen[25] = 1'b1; end
      else if (name == "t_half_temp") begin t_half_temp = value; seen[26] = 1'b1; end
      else if (name == "t_half_inv_v_temp") begin t_half_inv_v_temp = value; seen[27] = 1'b1; end
      else if (name == "i_read_ln0") begin i_read_ln0 = value; seen[28] = 1'b1; end
      else if (name == "i_read_inv_v") begin i_read_inv_v = value; seen[29] = 1'b1; end
      else if (name == "i_read_temp") begin i_read_temp = value; seen[30] = 1'b1; end
      else if (name == "i_read_inv_v_temp") begin i_read_inv_v_temp = value; seen[31] = 1'b1; end
      else if (name == "c_blb_ln0") begin c_blb_ln0 = value; seen[32] = 1'b1; end
      else if (name == "c_blb_inv_v") begin c_blb_inv_v = value; seen[33] = 1'b1; end
      else if (name == "c_blb_temp") begin c_blb_temp = value; seen[34] = 1'b1; end
      else if (name == "c_blb_inv_v_temp") begin c_blb_inv_v_temp = value; seen[35] = 1'b1; end
      else if (name == "tau_tail_ln0") begin tau_tail_ln0 = value; seen[36] = 1'b1; end
      else if (name == "tau_tail_inv_v") begin tau_tail_inv_v = value; seen[37] = 1'b1; end
      else if (name == "tau_tail_temp") begin tau_tail_temp = value; seen[38] = 1'b1; end
      else if (name == "tau_tail_inv_v_temp") begin tau_tail_inv_v_temp = value; seen[39] = 1'b1; end
      else if (name == "t_capture_ln0") begin t_capture_ln0 = value; seen[40] = 1'b1; end
      else if (name == "t_capture_inv_v") begin t_capture_inv_v = value; seen[41] = 1'b1; end
      else if (name == "t_capture_temp") begin t_capture_temp = value; seen[42] = 1'b1; end
      else if (name == "t_capture_inv_v_temp") begin t_capture_inv_v_temp = value; seen[43] = 1'b1; end
      else if (name == "i_col0_ln0") begin i_col0_ln0 = value; seen[44] = 1'b1; end
      else if (name == "i_col0_inv_v") begin i_col0_inv_v = value; seen[45] = 1'b1; end
      else if (name == "i_col0_temp") begin i_col0_temp = value; seen[46] = 1'b1; end
      else if (name == "i_col0_inv_v_temp") begin i_col0_inv_v_temp = value; seen[47] = 1'b1; end
      else if (name == "i_col1_ln0") begin i_col1_ln0 = value; seen[48] = 1'b1; end
      else if (name == "i_col1_inv_v") begin i_col1_inv_v = value; seen[49] = 1'b1; end
      else if (name == "i_col1_temp") begin i_col1_temp = value; seen[50] = 1'b1; end
      else if (name == "i_col1_inv_v_temp") begin i_col1_inv_v_temp = value; seen[51] = 1'b1; end
      else if (name == "i_periph_ln0") begin i_periph_ln0 = value; seen[52] = 1'b1; end
      else if (name == "i_periph_inv_v") begin i_periph_inv_v = value; seen[53] = 1'b1; end
      else if (name == "i_periph_temp") begin i_periph_temp = value; seen[54] = 1'b1; end
      else if (name == "i_periph_inv_v_temp") begin i_periph_inv_v_temp = value; seen[55] = 1'b1; end
      else if (name == "i_droop_at0") begin i_droop_at0 = value; seen[56] = 1'b1; end
      else if (name == "i_droop_inv_v") begin i_droop_inv_v = value; seen[57] = 1'b1; end
      else if (name == "i_droop_temp") begin i_droop_temp = value; seen[58] = 1'b1; end
      else if (name == "i_droop_inv_v_temp") begin i_droop_inv_v_temp = value; seen[59] = 1'b1; end
      else if (name == "i_code7_at0") begin i_code7_at0 = value; seen[60] = 1'b1; end
      else if (name == "i_code7_inv_v") begin i_code7_inv_v = value; seen[61] = 1'b1; end
      else if (name == "i_code7_temp") begin i_code7_temp = value; seen[62] = 1'b1; end
      else if (name == "i_code7_inv_v_temp") begin i_code7_inv_v_temp = value; seen[63] = 1'b1; end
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
  function automatic real bracket(input real at0, input real inv_v, input real per_temp, input real mixed);
    real u, heat;
    u = 1.0 / vdd - 1.0 / ReferenceVdd;
    heat = temp - ReferenceTemp;
    return at0 + inv_v * u + per_temp * heat + mixed * u * heat;
  endfunction

  function automatic real scaled(input real ln0, input real inv_v, input real per_temp, input real mixed);
    return $exp(bracket(ln0, inv_v, per_temp, mixed));
  endfunction

  // sae after rwl_en, linear in the code (sense timing block run)
  function automatic real t_sae(input int code);
    return scaled(t_sae0_ln0, t_sae0_inv_v, t_sae0_temp, t_sae0_inv_v_temp)
         + code * scaled(t_step_ln0, t_step_inv_v, t_step_temp, t_step_inv_v_temp);
  endfunction

  // RWL after rwl_en (column pair block run)
  function automatic real t_rwl();
    return scaled(t_rwl_ln0, t_rwl_inv_v, t_rwl_temp, t_rwl_inv_v_temp);
  endfunction

  // lat rising and falling after sae (sense timing block run)
  function automatic real t_open();
    return scaled(t_open_ln0, t_open_inv_v, t_open_temp, t_open_inv_v_temp);
  endfunction

  function automatic real t_lat();
    return scaled(t_lat_ln0, t_lat_inv_v, t_lat_temp, t_lat_inv_v_temp);
  endfunction

  // dout after lat rises, with BLB settled (column pair block run)
  function automatic real t_dout();
    return scaled(t_dout_ln0, t_dout_inv_v, t_dout_temp, t_dout_inv_v_temp);
  endfunction

  // Output capture opening and closing after RWL at 50%
  function automatic real t_opening(input int code);
    return t_sae(code) - t_rwl() + t_open();
  endfunction

  function automatic real t_close(input int code);
    return t_sae(code) - t_rwl() + t_lat();
  endfunction

  // Latched data: the later of dout, which follows the opening, and the closing edge
  function real access_ns(input int code);
    real moved;
    check_loaded();
    moved = t_opening(code) + t_dout();
    return (moved > t_close(code)) ? moved : t_close(code);
  endfunction

  // BLB of a column reading 1 (column pair block run)
  // It falls at I/C_blb from t_onset to the knee at 0.3 VDD, then decays with tau_tail. The read
  // current, and with it the tail's conductance, is scaled by die_read_scale.
  function automatic real c_blb_ff();
    return scaled(c_blb_ln0, c_blb_inv_v, c_blb_temp, c_blb_inv_v_temp);
  endfunction

  function automatic real nominal_slope();
    return scaled(i_read_ln0, i_read_inv_v, i_read_temp, i_read_inv_v_temp) / c_blb_ff();
  endfunction

  function automatic real t_onset();
    return scaled(t_half_ln0, t_half_inv_v, t_half_temp, t_half_inv_v_temp) - 0.5 * vdd / nominal_slope();
  endfunction

  function automatic real blb_one(input real after_rwl);
    real slope, tau, knee;
    slope = die_read_scale * nominal_slope();
    tau = scaled(tau_tail_ln0, tau_tail_inv_v, tau_tail_temp, tau_tail_inv_v_temp) / die_read_scale;
    knee = t_onset() + (1.0 - KneeFraction) * vdd / slope;
    if (after_rwl <= t_onset()) return vdd;
    if (after_rwl <= knee) return vdd - slope * (after_rwl - t_onset());
    return KneeFraction * vdd * $exp(-(after_rwl - knee) / tau);
  endfunction

  // BLB of a column reading 0, drooping by the leakage of its 15 unselected cells (column pair block run)
  function automatic real blb_zero(input real after_rwl);
    return vdd - 1.0e-3 * bracket(i_droop_at0, i_droop_inv_v, i_droop_temp, i_droop_inv_v_temp) / c_blb_ff() * after_rwl;
  endfunction

  function real blb_diff_frac(input int code);
    real at;
    check_loaded();
    at = t_sae(code) - t_rwl();
    return (blb_zero(at) - blb_one(at)) / vdd;
  endfunction

  // Capture of a 1 (output capture block run)
  // t_capture is the earliest lat fall that captures a 1 at the fitted read current. The sense trip
  // moves with the read current and the capture's settling after it does not.
  function automatic real t_trip();
    return t_onset() + (1.0 - TripFraction) * vdd / (die_read_scale * nominal_slope());
  endfunction

  function bit read_ok(input int code);
    real settle;
    check_loaded();
    settle = scaled(t_capture_ln0, t_capture_inv_v, t_capture_temp, t_capture_inv_v_temp)
           - scaled(t_half_ln0, t_half_inv_v, t_half_temp, t_half_inv_v_temp);
    return t_close(code) >= t_trip() + settle;
  endfunction

  // Hold leakage a bit (idle current block run)
  // The currents are fitted at 27 C and 105 C, the positive ones exponential in temperature (a short
  // hold at -40 C shows only its settling). The periphery includes the sense timing at code 0, and
  // i_code7 is the change of its current at code 7, taken linear in the code.
  function real leak_na_per_bit(input int code);
    real periphery, columns;
    check_loaded();
    periphery = scaled(i_periph_ln0, i_periph_inv_v, i_periph_temp, i_periph_inv_v_temp)
              + bracket(i_code7_at0, i_code7_inv_v, i_code7_temp, i_code7_inv_v_temp) * code / 7.0;
    columns = 16 * (StoredZeros * scaled(i_col0_ln0, i_col0_inv_v, i_col0_temp, i_col0_inv_v_temp)
                    + (1.0 - StoredZeros) * scaled(i_col1_ln0, i_col1_inv_v, i_col1_temp, i_col1_inv_v_temp));
    return (periphery + columns) / 256.0;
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
