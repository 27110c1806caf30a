// ----------------------------------------------------------------------------
// settoff_model_bench.v    cases of the SETTOFF flop model
// ----------------------------------------------------------------------------

`timescale 1ns/10ps
module settoff_model_bench;
  reg  D;
  reg  CLK;
  reg  forced;
  wire Q;
  wire Error_SET;
  wire Error_SEU_bar;

  string  name;
  integer checks = 0;
  integer misses = 0;
  integer bit_at;

  localparam [7:0] PATTERN = 8'b1001_1010;

  elmw_hv_settoff_1 dut (.D(D), .CLK(CLK), .Q(Q), .Error_SET(Error_SET), .Error_SEU_bar(Error_SEU_bar));

  // ---- rated clock, first rise at 10 ns
  initial begin
    CLK = 1'b0;
    #10;
    forever begin
      CLK = 1'b1;
      #3 CLK = 1'b0;
      #97;
    end
  end

  // ---- checks
  task check(input string what, input logic got, input logic want);
    checks = checks + 1;
    if (got !== want) begin
      misses = misses + 1;
      $display("MISMATCH %s at %0.2f ns: got %b, want %b", what, $realtime, got, want);
    end
  endtask

  task outputs(input string at, input logic q, input logic error_set, input logic error_seu_bar);
    check({at, ": Q"}, Q, q);
    check({at, ": Error_SET"}, Error_SET, error_set);
    check({at, ": Error_SEU_bar"}, Error_SEU_bar, error_seu_bar);
  endtask

  task verdict;
    if (checks == 0)
      $display("VERDICT FAIL %s no check ran", name);
    else if (misses != 0)
      $display("VERDICT FAIL %s %0d of %0d checks missed", name, misses, checks);
    else
      $display("VERDICT PASS %s %0d checks", name, checks);
    $finish;
  endtask

  // ---- cases
  task first_cycle;
    @(posedge CLK);
    @(negedge CLK) #2 outputs("first cycle", 1'b0, 1'b0, 1'b1);
  endtask

  task capture;
    for (bit_at = 7; bit_at >= 0; bit_at = bit_at - 1) begin
      D = PATTERN[bit_at];
      @(posedge CLK) #2 outputs($sformatf("high phase, D %b", D), D, 1'b0, 1'b1);
      @(negedge CLK) #2 outputs($sformatf("low phase, D %b", D), D, 1'b0, 1'b1);
      #40 outputs($sformatf("mid low phase, D %b", D), D, 1'b0, 1'b1);
    end
  endtask

  task power_up;
    D = 1'b1;
    #1 outputs("power-up", 1'bx, 1'bx, 1'b0);
    #8 outputs("before the first rise", 1'bx, 1'bx, 1'b0);
    @(posedge CLK) #2 outputs("first high phase", 1'b1, 1'bx, 1'b1);
    @(negedge CLK) #2 outputs("first low phase", 1'b1, 1'b0, 1'b1);
  endtask

  task late_d(input logic value);
    D = value;
    @(posedge CLK) #2 outputs("late D, high phase", value, 1'b0, 1'b1);
    D = !value;
    @(negedge CLK) #2 outputs("late D, low phase", value, 1'b1, 1'b1);
    @(posedge CLK) #2 outputs("late D, next high phase", !value, 1'b1, 1'b1);
    @(negedge CLK) #2 outputs("late D, clean low phase", !value, 1'b0, 1'b1);
  endtask

  task after_fall(input logic value);
    D = value;
    @(posedge CLK) #2 outputs("D after the fall, high phase", value, 1'b0, 1'b1);
    @(negedge CLK) #0.1 D = !value;
    #2 outputs("D after the fall, low phase", value, 1'b0, 1'b1);
    @(posedge CLK) #2 outputs("D after the fall, next high phase", !value, 1'b0, 1'b1);
    @(negedge CLK) #2 outputs("D after the fall, next low phase", !value, 1'b0, 1'b1);
  endtask

  // The forced level is a constant, so that a released N keeps the upset.
  task low_upset(input logic value);
    D = value;
    @(posedge CLK) #2 outputs("low upset, high phase", value, 1'b0, 1'b1);
    @(negedge CLK) #20 outputs("low upset, before", value, 1'b0, 1'b1);
    forced = !value;
    force dut.N = forced;
    #1 release dut.N;
    #2 outputs("low upset, corrected", value, 1'b0, 1'b0);
    check("low upset, N keeps the flip", dut.N, !value);
    #60 outputs("low upset, end of low phase", value, 1'b0, 1'b0);
    D = !value;
    @(posedge CLK) #2 outputs("low upset, recovered high phase", !value, 1'b0, 1'b1);
    @(negedge CLK) #2 outputs("low upset, recovered low phase", !value, 1'b0, 1'b1);
  endtask

  task high_upset(input logic value);
    D = value;
    @(posedge CLK) #1 outputs("high upset, before", value, 1'b0, 1'b1);
    forced = !value;
    force dut.N = forced;
    #0.5 release dut.N;
    #0.5 outputs("high upset, uncorrected", !value, 1'b0, 1'b1);
    @(negedge CLK) #2 outputs("high upset, flagged", !value, 1'b1, 1'b1);
    @(posedge CLK) #2 outputs("high upset, rewritten", value, 1'b1, 1'b1);
    @(negedge CLK) #2 outputs("high upset, clean low phase", value, 1'b0, 1'b1);
  endtask

  // A clean cycle taken for a timing error, so the bench must report FAIL.
  task wrong_expectation;
    D = 1'b1;
    @(posedge CLK) #2 check("clean high phase: Q", Q, 1'b1);
    @(negedge CLK) #2 check("clean low phase: Error_SET", Error_SET, 1'b1);
  endtask

  // ---- run
  initial begin
    D = 1'b0;
    if (!$value$plusargs("case=%s", name))
      name = "none";
    if (name != "power_up")
      first_cycle;

    // Icarus 13 can't run a case statement over a string, so the names are compared in turn.
    if (name == "capture")
      capture;
    else if (name == "power_up")
      power_up;
    else if (name == "late_d") begin
      late_d(1'b1);
      late_d(1'b0);
    end
    else if (name == "after_fall") begin
      after_fall(1'b1);
      after_fall(1'b0);
    end
    else if (name == "low_upset") begin
      low_upset(1'b1);
      low_upset(1'b0);
    end
    else if (name == "high_upset") begin
      high_upset(1'b1);
      high_upset(1'b0);
    end
    else if (name == "wrong_expectation")
      wrong_expectation;
    else begin
      misses = misses + 1;
      $display("MISMATCH no case %s", name);
    end
    verdict;
  end

  // ---- overrun guard, 20 cycles
  initial begin
    #2000;
    $display("VERDICT FAIL %s overran 20 cycles", name);
    $finish;
  end
endmodule
