// trim_search reset test

`timescale 1ns / 1ps

module trim_search_reset_tb;

  localparam int HeldEdges = 4;
  localparam int ReleasedEdges = 4;
  localparam int OutputBits = 1 + 1 + 4 + 16 + 3 + 3 + 1 + 1;

  // Inputs start unknown
  logic        clk;
  logic        rst_n;
  logic        start;
  logic [15:0] dout;

  logic        cs, we, done, fail;
  logic [3:0]  addr;
  logic [15:0] din;
  logic [2:0]  trim, code;

  int samples = 0;
  int unknown = 0;

  trim_search dut (
    .clk, .rst_n, .start, .dout,
    .cs, .we, .addr, .din, .trim, .code, .done, .fail
  );

  // Count the unknown bits of every output
  function automatic int unknown_bits();
    logic [OutputBits-1:0] outputs;
    int found = 0;
    outputs = {cs, we, addr, din, trim, code, done, fail};
    for (int bit_index = 0; bit_index < OutputBits; bit_index++) begin
      if ($isunknown(outputs[bit_index])) found++;
    end
    return found;
  endfunction

  // Count and name the unknown outputs at one point
  task automatic sample(input string phase);
    int found;
    found = unknown_bits();
    if ($isunknown(cs))   $display("UNKNOWN %s cs = %b", phase, cs);
    if ($isunknown(we))   $display("UNKNOWN %s we = %b", phase, we);
    if ($isunknown(addr)) $display("UNKNOWN %s addr = %b", phase, addr);
    if ($isunknown(din))  $display("UNKNOWN %s din = %b", phase, din);
    if ($isunknown(trim)) $display("UNKNOWN %s trim = %b", phase, trim);
    if ($isunknown(code)) $display("UNKNOWN %s code = %b", phase, code);
    if ($isunknown(done)) $display("UNKNOWN %s done = %b", phase, done);
    if ($isunknown(fail)) $display("UNKNOWN %s fail = %b", phase, fail);
    unknown += found;
    samples++;
  endtask

  initial begin
    $display("reset test: every input unknown, then rst_n low");

    // Show that unknown outputs are seen before any reset; these are not counted
    #1 $display("before reset: %0d unknown output bits, not counted", unknown_bits());

    #2 rst_n = 1'b0;
    #1 sample("reset applied");

    // Clock while held in reset, start and dout still unknown
    clk = 1'b0;
    for (int edge_index = 0; edge_index < HeldEdges; edge_index++) begin
      #5 clk = ~clk;
      #1 sample($sformatf("held in reset, clock edge %0d", edge_index + 1));
    end

    // Release with start low, dout still unknown
    start = 1'b0;
    #2 rst_n = 1'b1;
    #1 sample("released");
    for (int edge_index = 0; edge_index < ReleasedEdges; edge_index++) begin
      #5 clk = ~clk;
      #1 sample($sformatf("released, clock edge %0d", edge_index + 1));
    end

    $display("samples = %0d", samples);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
