module arbiter_bank (
    input  wire [7:0] r0,
    input  wire [7:0] r1,
    output wire [7:0] g0,
    output wire [7:0] g1,
    input  wire       test_enable,
    input  wire [1:0] test_select,
    output wire [3:0] m,
    output wire [3:0] bank_id
);
    genvar channel;
    generate
        for (channel = 0; channel < 8; channel = channel + 1) begin : lane
            wire r0_buffered;
            wire r1_buffered;
            request_buffer r0_buffer (.a(r0[channel]), .y(r0_buffered));
            request_buffer r1_buffer (.a(r1[channel]), .y(r1_buffered));
            mutex2_fc arbiter (.R0(r0_buffered), .R1(r1_buffered), .G0(g0[channel]), .G1(g1[channel]));
        end
    endgenerate

    test_decode decode (.enable(test_enable), .select(test_select), .m(m));

    assign bank_id = 4'b1001;
endmodule

// Two inverters, until the library has a buffer
module request_buffer (
    input  wire a,
    output wire y
);
    wire a_n;
    inv_x1 first (.A(a), .Y(a_n));
    inv_x1 second (.A(a_n), .Y(y));
endmodule

// M[i] is low, which is test mode, while enable is high and select is i. The decode is drawn in
// library cells by hand, since the library has no buffer for the logic mapper to use.
module test_decode (
    input  wire       enable,
    input  wire [1:0] select,
    output wire [3:0] m
);
    wire [1:0] select_n;
    wire [3:0] unselected;
    wire [3:0] selected;

    inv_x1 select0_inverter (.A(select[0]), .Y(select_n[0]));
    inv_x1 select1_inverter (.A(select[1]), .Y(select_n[1]));

    nand2_x1 match0 (.A(select_n[1]), .B(select_n[0]), .Y(unselected[0]));
    nand2_x1 match1 (.A(select_n[1]), .B(select[0]),   .Y(unselected[1]));
    nand2_x1 match2 (.A(select[1]),   .B(select_n[0]), .Y(unselected[2]));
    nand2_x1 match3 (.A(select[1]),   .B(select[0]),   .Y(unselected[3]));

    genvar group;
    generate
        for (group = 0; group < 4; group = group + 1) begin : enable_gate
            inv_x1 selected_inverter (.A(unselected[group]), .Y(selected[group]));
            nand2_x1 mode (.A(enable), .B(selected[group]), .Y(m[group]));
        end
    endgenerate
endmodule
