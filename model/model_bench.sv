// sram16x16 model bench

`timescale 1ns / 1ps

module model_bench;
  localparam real SearchPeriod = 10.0;
  localparam real MarchPeriod  = 20.0;
  localparam int  SearchCycles = 200;
  localparam real SearchVdd    = 1.8;
  localparam real SearchTemp   = 27.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        searching = 1'b1;
  logic        cs, we;
  logic [3:0]  addr;
  logic [15:0] din, dout;
  logic [2:0]  trim;

  logic        search_cs, search_we;
  logic [3:0]  search_addr;
  logic [15:0] search_din;
  logic [2:0]  search_trim, search_code;
  logic        search_done, search_fail;

  logic        bench_cs = 1'b0, bench_we = 1'b0;
  logic [3:0]  bench_addr = '0;
  logic [15:0] bench_din = '0;
  logic [2:0]  bench_trim = '0;

  // The controller runs on the opposite phase of the macro's clock, as in the transistor search
  trim_search search (
    .clk(~clk), .rst_n, .start, .dout,
    .cs(search_cs), .we(search_we), .addr(search_addr), .din(search_din), .trim(search_trim),
    .code(search_code), .done(search_done), .fail(search_fail)
  );

  assign cs   = searching ? search_cs   : bench_cs;
  assign we   = searching ? search_we   : bench_we;
  assign addr = searching ? search_addr : bench_addr;
  assign din  = searching ? search_din  : bench_din;
  assign trim = searching ? search_trim : bench_trim;

  sram16x16_model dut (.clk, .cs, .we, .addr, .din, .trim, .dout);

  logic [15:0] patterns [2] = '{16'hAAAA, 16'h5555};
  real grid_vdd [3] = '{1.5, 1.8, 1.95};
  real grid_temp [3] = '{-40.0, 27.0, 105.0};

  string parameters;
  int    vdd_mv, temp_c;
  int    code, first_code, last_tried;
  real   period = MarchPeriod;

  // One clock cycle of the bench: inputs set while clk is low, captured at its rise
  task automatic cycle(input logic select, input logic write, input logic [3:0] word, input logic [15:0] data);
    bench_cs = select;
    bench_we = write;
    bench_addr = word;
    bench_din = data;
    #(period / 2) clk = 1'b1;
    #(period / 2) clk = 1'b0;
  endtask

  // Read a word and return it once the access has ended
  task automatic read_word(input logic [3:0] word, output logic [15:0] data);
    cycle(1'b1, 1'b0, word, '0);
    cycle(1'b0, 1'b0, word, '0);
    data = dout;
  endtask

  function automatic int wrong_bits(input logic [15:0] got, input logic [15:0] want);
    int count = 0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (got[bit_index] !== want[bit_index]) count++;
    return count;
  endfunction

  function automatic logic [15:0] checkerboard(input int word);
    return (word % 2 == 0) ? 16'h5555 : 16'hAAAA;
  endfunction

  // Checkerboard and its inverse on every word
  task automatic march(output int errors);
    logic [15:0] data;
    errors = 0;
    for (int invert = 0; invert < 2; invert++) begin
      for (int word = 0; word < 16; word++)
        cycle(1'b1, 1'b1, word[3:0], checkerboard(word) ^ (invert ? 16'hFFFF : 16'h0000));
      for (int word = 0; word < 16; word++) begin
        read_word(word[3:0], data);
        errors += wrong_bits(data, checkerboard(word) ^ (invert ? 16'hFFFF : 16'h0000));
      end
    end
  endtask

  // Both patterns of the search written to word 15 and read back
  task automatic read_back(output int errors);
    logic [15:0] data;
    errors = 0;
    foreach (patterns[index]) begin
      cycle(1'b1, 1'b1, 4'd15, patterns[index]);
      read_word(4'd15, data);
      errors += wrong_bits(data, patterns[index]);
    end
  endtask

  // Follow the codes that the search tries
  always @(posedge clk) if (searching && !search_done) last_tried = search_trim;

  initial begin
    int errors, failures, grid_errors;
    real worst_access, worst_blb, sweep_vdd, sweep_temp;

    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "model_bench: no +parameters=FILE");
    if (!$value$plusargs("vdd_mv=%d", vdd_mv)) $fatal(1, "model_bench: no +vdd_mv=N");
    if (!$value$plusargs("temp_c=%d", temp_c)) $fatal(1, "model_bench: no +temp_c=N");
    dut.load_parameters(parameters);

    // Search at 1.8 V and 27 C
    dut.vdd = SearchVdd;
    dut.temp = SearchTemp;
    period = SearchPeriod;
    #(period / 4) rst_n = 1'b0;
    #(period) rst_n = 1'b1;
    #(period) start = 1'b1;
    for (int count = 0; count < SearchCycles && search_done !== 1'b1; count++) begin
      #(period / 2) clk = 1'b1;
      #(period / 2) clk = 1'b0;
    end
    if (search_done !== 1'b1) $fatal(1, "model_bench: the search did not end within %0d cycles", SearchCycles);
    code = search_code;
    first_code = search_fail ? -1 : last_tried;
    $display("search at %.2f V, %.0f C: first passing code %0d, returned %0d, fail %0d", SearchVdd, SearchTemp,
             first_code, code, search_fail);
    searching = 1'b0;
    start = 1'b0;
    bench_trim = code[2:0];
    period = MarchPeriod;

    // March and figures at the corner
    dut.vdd = vdd_mv / 1000.0;
    dut.temp = temp_c;
    march(errors);
    $display("march at %.2f V, %0d C with code %0d: %0d bit errors", dut.vdd, temp_c, code, errors);
    $display("trim_code = %0d", code);
    if (search_fail) $display("first_code = nan");
    else $display("first_code = %0d", first_code);
    $display("search_fail = %0d", search_fail);
    $display("march_bit_errors = %0d", errors);
    $display("access_ns = %.4f", dut.access_ns(code));
    $display("blb_diff_frac = %.4f", dut.blb_diff_frac(code));
    $display("leak_na_per_bit = %.4f", dut.leak_na_per_bit(code));
    $display("read_ok = %0d", dut.read_ok(code));

    // Grid of supply and temperature with the searched code
    failures = 0;
    worst_access = 0.0;
    worst_blb = 1.0e9;
    foreach (grid_vdd[v]) begin
      foreach (grid_temp[t]) begin
        dut.vdd = grid_vdd[v];
        dut.temp = grid_temp[t];
        read_back(grid_errors);
        if (grid_errors != 0 || !dut.read_ok(code)) begin
          failures++;
          $display("grid %.2f V, %.0f C: the read fails (%0d wrong bits)", grid_vdd[v], grid_temp[t], grid_errors);
        end else begin
          $display("grid %.2f V, %.0f C: access %.4f ns, BLB difference %.4f VDD", grid_vdd[v], grid_temp[t],
                   dut.access_ns(code), dut.blb_diff_frac(code));
          if (dut.access_ns(code) > worst_access) worst_access = dut.access_ns(code);
          if (dut.blb_diff_frac(code) < worst_blb) worst_blb = dut.blb_diff_frac(code);
        end
      end
    end
    $display("grid_read_failures = %0d", failures);
    if (failures) begin
      $display("worst_access_ns = nan");
      $display("worst_blb_diff_frac = nan");
    end else begin
      $display("worst_access_ns = %.4f", worst_access);
      $display("worst_blb_diff_frac = %.4f", worst_blb);
    end

    // Fine sweep for the sweep table, when asked for
    if ($test$plusargs("sweep")) begin
      for (int v = 0; v <= 9; v++) begin
        for (int t = 0; t <= 29; t++) begin
          sweep_vdd = 1.5 + 0.05 * v;
          sweep_temp = -40.0 + 5.0 * t;
          dut.vdd = sweep_vdd;
          dut.temp = sweep_temp;
          read_back(grid_errors);
          $display("sweep %.2f %.1f %0d %.4f %.4f %.4f %0d", sweep_vdd, sweep_temp, code, dut.access_ns(code),
                   dut.blb_diff_frac(code), dut.leak_na_per_bit(code), grid_errors == 0 && dut.read_ok(code));
        end
      end
      dut.vdd = vdd_mv / 1000.0;
      dut.temp = temp_c;
      for (int each = 0; each < 8; each++)
        $display("sweep %.2f %.1f %0d %.4f %.4f %.4f %0d", dut.vdd, dut.temp, each, dut.access_ns(each),
                 dut.blb_diff_frac(each), dut.leak_na_per_bit(each), dut.read_ok(each));
    end
    $finish;
  end

endmodule
