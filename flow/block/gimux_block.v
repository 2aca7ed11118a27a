// gimux routed block

module gimux_block (
    input  stop_data,
    input  run_sel,
    input  oe_data,
    input  oe_sel,
    output bus_out
);

    wire hi, lo;
    wire d0, d1, d2, d_closed;
    wire s0, s1, s2, s3, s4;
    wire bus, bus_n;

    // Static levels
    gimux_tie tie (.HI(hi), .LO(lo));

    // Data ring of three muxes and an inverter, held low while stop_data is high
    gimux_mux2_1 data_0 (.A0(d_closed), .A1(lo), .S(stop_data), .X(d0));
    gimux_mux2_1 data_1 (.A0(d0), .A1(lo), .S(lo), .X(d1));
    gimux_mux2_1 data_2 (.A0(d1), .A1(lo), .S(lo), .X(d2));
    gimux_inv_2 data_close (.A(d2), .Y(d_closed));

    // Select ring of five inverting muxes, held while run_sel is low
    gimux_mux2_1 sel_0 (.A0(run_sel), .A1(lo), .S(s4), .X(s0));
    gimux_mux2_1 sel_1 (.A0(hi), .A1(lo), .S(s0), .X(s1));
    gimux_mux2_1 sel_2 (.A0(hi), .A1(lo), .S(s1), .X(s2));
    gimux_mux2_1 sel_3 (.A0(hi), .A1(lo), .S(s2), .X(s3));
    gimux_mux2_1 sel_4 (.A0(hi), .A1(lo), .S(s3), .X(s4));

    // Shared bus
    gimux_tbuf_8 drive_data (.A(d2), .EN(oe_data), .Z(bus));
    gimux_tbuf_8 drive_sel (.A(s4), .EN(oe_sel), .Z(bus));

    // Output buffer
    gimux_inv_2 out_0 (.A(bus), .Y(bus_n));
    gimux_inv_2 out_1 (.A(bus_n), .Y(bus_out));

endmodule
