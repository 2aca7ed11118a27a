// gimux_cml_mux2 and gimux_cml_bias models: every legal input state, a bias pin at every value, an unknown select,
// an input pair that is not complementary
`timescale 1ns/1ps
module bench;
  reg A0, A1, S, VBN_DRIVE, IB;
  wire Y, Y_N, VBN_OUT, YI, YI_N;
  integer state;

  gimux_cml_mux2 dut (.A0(A0), .A0_N(~A0), .A1(A1), .A1_N(~A1), .S(S), .S_N(~S), .Y(Y), .Y_N(Y_N), .VBN(VBN_DRIVE));
  gimux_cml_bias bias (.IB(IB), .VBN(VBN_OUT));
  gimux_cml_mux2 illegal (.A0(A0), .A0_N(A0), .A1(A1), .A1_N(~A1), .S(S), .S_N(~S), .Y(YI), .Y_N(YI_N), .VBN(VBN_DRIVE));

  initial begin
    IB = 1'b1;
    VBN_DRIVE = 1'b1;
    for (state = 0; state < 8; state = state + 1) begin
      {A0, A1, S} = state[2:0];
      #5 $display("@@state%0d_Y %b %b", state, S ? A1 : A0, Y);
      $display("@@state%0d_Y_N %b %b", state, ~(S ? A1 : A0), Y_N);
    end

    // the bias pin is never read
    {A0, A1, S} = 3'b100;
    VBN_DRIVE = 1'b0; #5 $display("@@vbn_low %b %b", 1'b1, Y);
    VBN_DRIVE = 1'bx; #5 $display("@@vbn_unknown %b %b", 1'b1, Y);
    VBN_DRIVE = 1'bz; #5 $display("@@vbn_open %b %b", 1'b0, Y_N);

    // equal data keep the output known under an unknown select
    A0 = 1; A1 = 1; S = 1'bx; #5 $display("@@select_unknown_equal %b %b", 1'b1, Y);
    $display("@@select_unknown_equal_n %b %b", 1'b0, Y_N);
    A0 = 0; A1 = 1; S = 1'bx; #5 $display("@@select_unknown_unequal %b %b", 1'bx, Y);

    // A0 equal to A0_N is unknown where the A0 pair is selected, and unseen where it is not
    A0 = 1; A1 = 0; S = 0; #5 $display("@@pair_equal_selected %b %b", 1'bx, YI);
    $display("@@pair_equal_selected_n %b %b", 1'bx, YI_N);
    A1 = 1; S = 1; #5 $display("@@pair_equal_unselected_high %b %b", 1'b1, YI);
    A1 = 0; #5 $display("@@pair_equal_unselected_low %b %b", 1'b0, YI);

    // the bias cell has no logic, so its output floats
    $display("@@bias_output %b %b", 1'bz, VBN_OUT);
    $finish;
  end
endmodule
