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
            buf_x2 r0_buffer (.A(r0[channel]), .X(r0_buffered));
            buf_x2 r1_buffer (.A(r1[channel]), .X(r1_buffered));
            if (channel < 4) begin : full_custom
                mutex2_fc arbiter (.R0(r0_buffered), .R1(r1_buffered), .G0(g0[channel]), .G1(g1[channel]));
            end else begin : testable
                mutex2_dft arbiter (.R0(r0_buffered), .R1(r1_buffered), .M(m[channel - 4]), .G0(g0[channel]),
                                    .G1(g1[channel]));
            end
        end
    endgenerate

    // M is low in test mode: the group that test_select names, while test_enable is high
    assign m = ~({4{test_enable}} & (4'b0001 << test_select));

    assign bank_id = 4'b1001;
endmodule
