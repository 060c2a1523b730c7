// Sense-enable trim search

`timescale 1ns / 1ps

module trim_search #(
  parameter logic [3:0]  TargetWord = 4'd15,
  parameter logic [15:0] Background = 16'h5555,
  parameter logic [15:0] PatternA   = 16'hAAAA,
  parameter logic [15:0] PatternB   = 16'h5555
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] dout,
  output logic        cs,
  output logic        we,
  output logic [3:0]  addr,
  output logic [15:0] din,
  output logic [2:0]  trim,
  output logic [2:0]  code,
  output logic        done,
  output logic        fail
);

  typedef enum logic [3:0] {
    Idle,
    Fill,
    WriteA,
    ReadA,
    WaitA,
    CheckA,
    ReadB,
    WaitB,
    CheckB,
    Finish,
    Hold
  } state_e;

  state_e     state_q, state_d;
  logic [3:0] word_q, word_d;
  logic [2:0] try_q, try_d;
  logic [2:0] code_q, code_d;
  logic       done_q, done_d;
  logic       fail_q, fail_d;

  // Next state
  always_comb begin
    state_d = state_q;
    word_d  = word_q;
    try_d   = try_q;
    code_d  = code_q;
    done_d  = done_q;
    fail_d  = fail_q;
    cs      = 1'b0;
    we      = 1'b0;
    addr    = TargetWord;
    din     = Background;

    unique case (state_q)
      Idle: begin
        if (start) begin
          state_d = Fill;
          word_d  = '0;
          try_d   = '0;
          done_d  = 1'b0;
          fail_d  = 1'b0;
        end
      end

      // Background in every word but the target
      Fill: begin
        cs   = 1'b1;
        we   = 1'b1;
        addr = (word_q >= TargetWord) ? word_q + 4'd1 : word_q;
        din  = Background;
        word_d = word_q + 4'd1;
        if (word_q == 4'd14) state_d = WriteA;
      end

      WriteA: begin
        cs    = 1'b1;
        we    = 1'b1;
        din   = PatternA;
        state_d = ReadA;
      end

      ReadA: begin
        cs      = 1'b1;
        state_d = WaitA;
      end

      // One idle cycle, so that dout is sampled while no access runs
      WaitA: state_d = CheckA;

      // Sample a read: write PatternB after PatternA, keep one step of guard after both, else try the next code
      CheckA, CheckB: begin
        if (dout == ((state_q == CheckA) ? PatternA : PatternB)) begin
          if (state_q == CheckA) begin
            cs      = 1'b1;
            we      = 1'b1;
            din     = PatternB;
            state_d = ReadB;
          end else begin
            code_d  = (try_q == 3'd7) ? 3'd7 : try_q + 3'd1;
            state_d = Finish;
          end
        end else if (try_q == 3'd7) begin
          state_d = Finish;
          fail_d  = 1'b1;
        end else begin
          state_d = WriteA;
          try_d   = try_q + 3'd1;
        end
      end

      ReadB: begin
        cs      = 1'b1;
        state_d = WaitB;
      end

      WaitB: state_d = CheckB;

      Finish: begin
        done_d  = 1'b1;
        state_d = Hold;
      end

      // Wait for start to fall, so that a held start does not rerun the search
      Hold: if (!start) state_d = Idle;

      default: state_d = Idle;
    endcase
  end

  // State registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= Idle;
      word_q  <= '0;
      try_q   <= '0;
      code_q  <= 3'd7;
      done_q  <= 1'b0;
      fail_q  <= 1'b0;
    end else begin
      state_q <= state_d;
      word_q  <= word_d;
      try_q   <= try_d;
      code_q  <= code_d;
      done_q  <= done_d;
      fail_q  <= fail_d;
    end
  end

  // The code under test while searching, the result once done
  assign trim = done_q ? code_q : try_q;
  assign code = code_q;
  assign done = done_q;
  assign fail = fail_q;

endmodule
