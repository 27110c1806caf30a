// ----------------------------------------------------------------------------
// settoff_model_wrong_bench.v    a wrong expectation that must report FAIL
// ----------------------------------------------------------------------------

`timescale 1ns/10ps
module settoff_model_wrong_bench;
  reg  D;
  reg  CLK;
  wire Q;
  wire Error_SET;
  wire Error_SEU_bar;

  integer checks = 0;
  integer misses = 0;

  elmw_hv_settoff_1 dut (.D(D), .CLK(CLK), .Q(Q), .Error_SET(Error_SET), .Error_SEU_bar(Error_SEU_bar));

  initial begin
    CLK = 1'b0;
    #10;
    forever begin
      CLK = 1'b1;
      #3 CLK = 1'b0;
      #97;
    end
  end

  task check(input string what, input logic got, input logic want);
    checks = checks + 1;
    if (got !== want) begin
      misses = misses + 1;
      $display("MISMATCH %s at %0.2f ns: got %b, want %b", what, $realtime, got, want);
    end
  endtask

  // ---- a clean cycle, taken for a timing error
  initial begin
    D = 1'b1;
    @(posedge CLK) #2 check("clean high phase: Q", Q, 1'b1);
    @(negedge CLK) #2 check("clean low phase: Error_SET", Error_SET, 1'b1);
    if (checks == 0)
      $display("VERDICT FAIL wrong no check ran");
    else if (misses != 0)
      $display("VERDICT FAIL wrong %0d of %0d checks missed", misses, checks);
    else
      $display("VERDICT PASS wrong %0d checks", checks);
    $finish;
  end
endmodule
