// trim_search testbench on the macro model

`timescale 1ns / 1ps

module trim_search_tb;

  localparam real Period = 10.0;
  localparam int  Codes = 8;
  localparam int  NoCode = Codes;
  localparam int  TargetWord = 15;
  localparam logic [15:0] Background = 16'h5555;
  localparam logic [15:0] PatternA = 16'hAAAA;
  localparam logic [15:0] PatternB = 16'h5555;

  // Bounds by count
  localparam int  SearchCycles = 200;
  localparam int  BenchCycles = 20000;
  localparam int  BisectionSteps = 60;
  localparam real ScaleLow = 1.0e-3;
  localparam real ScaleHigh = 1.0e3;
  localparam int  MaxAccesses = 128;

  // Macro clock; the controller runs on its opposite phase
  logic clk = 1'b0;
  logic ctl_clk;
  assign ctl_clk = ~clk;
  always #(Period / 2) clk = ~clk;

  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        ctl_cs, ctl_we, done, fail;
  logic [3:0]  ctl_addr;
  logic [15:0] ctl_din;
  logic [2:0]  trim, code;

  // The bench takes the macro's inputs for the march, except trim
  logic        bench_drives = 1'b0;
  logic        bench_cs = 1'b0, bench_we = 1'b0;
  logic [3:0]  bench_addr = '0;
  logic [15:0] bench_din = '0;

  logic        cs, we;
  logic [3:0]  addr;
  logic [15:0] din, dout;
  assign cs   = bench_drives ? bench_cs   : ctl_cs;
  assign we   = bench_drives ? bench_we   : ctl_we;
  assign addr = bench_drives ? bench_addr : ctl_addr;
  assign din  = bench_drives ? bench_din  : ctl_din;

  trim_search controller (
    .clk(ctl_clk), .rst_n, .start, .dout,
    .cs(ctl_cs), .we(ctl_we), .addr(ctl_addr), .din(ctl_din), .trim, .code, .done, .fail
  );

  sram16x16_model macro (.clk, .cs, .we, .addr, .din, .trim, .dout);

  int checks = 0;
  int failures = 0;
  int cases = 0;

  // Accesses as {we, addr, din, trim}: those of the search, and those it must make after the fill
  logic [23:0] accesses [MaxAccesses];
  logic [23:0] expected [MaxAccesses];
  int access_count = 0;
  int expected_count = 0;

  // Record every access of the search as the macro captures it
  always @(posedge clk) begin
    if (!bench_drives && cs === 1'b1 && access_count < MaxAccesses) begin
      accesses[access_count] = {we, addr, din, trim};
      access_count++;
    end
  end

  // Stop a bench that never finishes
  initial begin
    repeat (BenchCycles) @(posedge clk);
    $fatal(1, "the bench did not finish within %0d cycles", BenchCycles);
  end

  function automatic string case_name(input int first);
    if (first == NoCode) return "no passing code";
    return $sformatf("first passing code %0d", first);
  endfunction

  // Count one check, and print it when it fails
  task automatic check(input bit ok, input int first, input string name, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s: %s", case_name(first), name, detail);
    end
  endtask

  function automatic int model_first_code();
    for (int candidate = 0; candidate < Codes; candidate++) begin
      if (macro.read_ok(candidate)) return candidate;
    end
    return NoCode;
  endfunction

  // Find the weakest die on which a code passes, by bisection on a log scale; 0 if the range does not bracket it
  function automatic real pass_threshold(input int candidate);
    real low = ScaleLow;
    real high = ScaleHigh;
    real middle;
    macro.die_read_scale = low;
    if (macro.read_ok(candidate)) return 0.0;
    macro.die_read_scale = high;
    if (!macro.read_ok(candidate)) return 0.0;
    for (int step = 0; step < BisectionSteps; step++) begin
      middle = $sqrt(low * high);
      macro.die_read_scale = middle;
      if (macro.read_ok(candidate)) high = middle;
      else low = middle;
    end
    return high;
  endfunction

  // Pick a die read scale whose first passing code is first; 0 if none can be found
  function automatic real placing_scale(input int first);
    real pass_first, pass_before;
    if (first == NoCode) begin
      pass_first = pass_threshold(Codes - 1);
      return pass_first / 2.0;
    end
    pass_first = pass_threshold(first);
    if (pass_first == 0.0) return 0.0;
    if (first == 0) return pass_first * 2.0;
    pass_before = pass_threshold(first - 1);
    if (pass_before <= pass_first) return 0.0;
    return $sqrt(pass_first * pass_before);
  endfunction

  task automatic expect_access(input logic we_bit, input logic [15:0] data, input int candidate);
    expected[expected_count] = {we_bit, 4'(TargetWord), data, 3'(candidate)};
    expected_count++;
  endtask

  // List the accesses the search must make after the fill, on a die whose first passing code is first
  task automatic expected_search(input int first);
    int last = (first == NoCode) ? Codes - 1 : first;
    expected_count = 0;
    for (int candidate = 0; candidate <= last; candidate++) begin
      expect_access(1'b1, PatternA, candidate);
      expect_access(1'b0, 16'h0000, candidate);
      if (candidate == first) begin
        expect_access(1'b1, PatternB, candidate);
        expect_access(1'b0, 16'h0000, candidate);
      end
    end
  endtask

  function automatic string describe(input logic [23:0] access);
    if (access[23]) return $sformatf("write of %h to word %0d", access[18:3], access[22:19]);
    return $sformatf("read of word %0d at code %0d", access[22:19], access[2:0]);
  endfunction

  // A write must match in address and data, a read in address and code
  function automatic bit same_access(input logic [23:0] seen, input logic [23:0] want);
    if (seen[23] !== want[23] || seen[22:19] !== want[22:19]) return 1'b0;
    if (want[23]) return seen[18:3] === want[18:3];
    return seen[2:0] === want[2:0];
  endfunction

  // Compare the accesses with the fill and the expected codes, and name the first that differs
  task automatic check_accesses(input int first);
    bit fill_ok = access_count >= TargetWord;
    bit order_ok;
    logic [23:0] fill_write;
    string detail = "";

    if (!fill_ok) detail = $sformatf("only %0d accesses were made", access_count);
    for (int word = 0; fill_ok && word < TargetWord; word++) begin
      fill_write = {1'b1, 4'(word), Background, 3'b000};
      if (!same_access(accesses[word], fill_write)) begin
        fill_ok = 1'b0;
        detail = $sformatf("access %0d is a %s, not a %s", word, describe(accesses[word]), describe(fill_write));
      end
    end
    check(fill_ok, first, "fill of the other words", detail);
    if (!fill_ok) return;

    expected_search(first);
    order_ok = access_count == TargetWord + expected_count;
    detail = $sformatf("%0d accesses after the fill, not %0d", access_count - TargetWord, expected_count);
    for (int index = 0; index < expected_count && TargetWord + index < access_count; index++) begin
      if (!same_access(accesses[TargetWord + index], expected[index])) begin
        order_ok = 1'b0;
        detail = $sformatf("access %0d after the fill is a %s, not a %s", index,
                           describe(accesses[TargetWord + index]), describe(expected[index]));
        break;
      end
    end
    check(order_ok, first, "codes tried in order from 0", detail);
  endtask

  // Write one word from the bench, on the controller's edge
  task automatic bench_write(input logic [3:0] word, input logic [15:0] data);
    @(posedge ctl_clk);
    bench_cs = 1'b1;
    bench_we = 1'b1;
    bench_addr = word;
    bench_din = data;
  endtask

  // Read one word from the bench, and sample it after one idle cycle, as the controller does
  task automatic bench_read(input logic [3:0] word, output logic [15:0] data);
    @(posedge ctl_clk);
    bench_cs = 1'b1;
    bench_we = 1'b0;
    bench_addr = word;
    @(posedge ctl_clk);
    bench_cs = 1'b0;
    @(posedge ctl_clk);
    data = dout;
  endtask

  // Run the checkerboard and its inverse on all 16 words with the returned code; return the bit errors
  task automatic march(output int errors);
    logic [15:0] word_data;
    logic [15:0] read_back;
    errors = 0;
    bench_drives = 1'b1;
    for (int polarity = 0; polarity < 2; polarity++) begin
      for (int word = 0; word < 16; word++) begin
        word_data = ((word + polarity) % 2 == 0) ? 16'h5555 : 16'hAAAA;
        bench_write(4'(word), word_data);
      end
      for (int word = 0; word < 16; word++) begin
        word_data = ((word + polarity) % 2 == 0) ? 16'h5555 : 16'hAAAA;
        bench_read(4'(word), read_back);
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
          if (read_back[bit_index] !== word_data[bit_index]) errors++;
        end
      end
    end
    @(posedge ctl_clk);
    bench_cs = 1'b0;
    bench_we = 1'b0;
    bench_drives = 1'b0;
  endtask

  // Place the die, run the search and check all that it did
  task automatic run_case(input int first);
    real scale;
    int placed;
    int cycles;
    int errors;
    int want_code;

    cases++;
    scale = placing_scale(first);
    macro.die_read_scale = (scale > 0.0) ? scale : 1.0;
    placed = model_first_code();
    $display("case %s: die read scale %.6g, model's first passing code %0d (%0d is none)", case_name(first),
             scale, placed, NoCode);
    check(scale > 0.0 && placed == first, first, "placement on the model",
          $sformatf("die read scale %.6g gives first passing code %0d", scale, placed));
    if (placed != first) return;

    // Reset, then start and hold start until done
    access_count = 0;
    @(posedge ctl_clk);
    rst_n = 1'b0;
    start = 1'b0;
    repeat (2) @(posedge ctl_clk);
    rst_n = 1'b1;
    @(posedge ctl_clk);
    start = 1'b1;
    cycles = 0;
    while (done !== 1'b1 && cycles < SearchCycles) begin
      @(posedge ctl_clk);
      cycles++;
    end
    #1;
    check(done === 1'b1, first, "done asserted", $sformatf("done is %b after %0d cycles", done, cycles));
    if (done !== 1'b1) return;
    $display("case %s: done after %0d cycles, code %0d, fail %b, %0d accesses", case_name(first), cycles, code,
             fail, access_count);

    check_accesses(first);
    check(fail === (first == NoCode), first, "fail only when no code passes", $sformatf("fail is %b", fail));
    if (first == NoCode) begin
      start = 1'b0;
      return;
    end
    want_code = (first + 1 > Codes - 1) ? Codes - 1 : first + 1;
    check(code === 3'(want_code), first, "returned code", $sformatf("code is %0d, not %0d", code, want_code));
    check(trim === code, first, "trim holds the returned code", $sformatf("trim is %0d, code %0d", trim, code));

    // Release start; done and the code must stay
    start = 1'b0;
    repeat (2) @(posedge ctl_clk);
    #1;
    check(done === 1'b1 && trim === code, first, "result held after start falls",
          $sformatf("done %b, trim %0d, code %0d", done, trim, code));

    march(errors);
    $display("case %s: march at code %0d, %0d bit errors", case_name(first), trim, errors);
    check(errors == 0, first, "march at the returned code", $sformatf("%0d bit errors", errors));
  endtask

  initial begin
    string parameters;
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE given");
    macro.load_parameters(parameters);
    macro.vdd = 1.8;
    macro.temp = 27.0;
    $display("trim search on the model at %.2f V, %.1f C, parameters %s", macro.vdd, macro.temp, parameters);

    for (int first = 0; first <= NoCode; first++) run_case(first);

    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
