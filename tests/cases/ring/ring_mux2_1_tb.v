// Testbench of ring_mux2_1 with the library's models: held by EN low, then free-running
`timescale 1ns/1ps
module ring_mux2_1_tb;
  reg EN;
  wire OUT;
  integer edges;
  real first, last;

  ring_mux2_1 dut (.EN(EN), .OUT(OUT));

  // count rising edges of OUT after the ring has started
  always @(posedge OUT) if (EN && $realtime > 30.0) begin
    if (edges == 0) first = $realtime;
    last = $realtime;
    edges = edges + 1;
  end

  initial begin
    edges = 0;
    EN = 0;
    #20;
    $display("held: n0=%b n3=%b n6=%b n7=%b OUT=%b", dut.n0, dut.n3, dut.n6, dut.n7, OUT);
    EN = 1;
    #80;
    if (edges < 2) $display("period: none, %0d rising edges", edges);
    else $display("period: %.4f ns over %0d periods", (last - first) / (edges - 1), edges - 1);
    EN = 0;
    #20;
    $display("stopped: n0=%b n3=%b n6=%b n7=%b OUT=%b", dut.n0, dut.n3, dut.n6, dut.n7, OUT);
    $finish;
  end
endmodule
