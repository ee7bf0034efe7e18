// Central block: a 32-stage shift register through the central cells
// The clock has no cell here, because CTS builds its tree from isk_clkbuf_4 alone (CTS_BUF_LIST in config.mk).
module central (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    output wire q
);
    localparam integer N = 32;
    wire [N:0] s;  // s[k]: the data entering flip-flop k; s[N] is the output
    assign s[0] = d;
    assign q = s[N];

    genvar k;
    generate
        for (k = 0; k < N; k = k + 1) begin : stage
            wire qk;
            wire nc;
            sg13g2_dfrbp_1 ff (.CLK(clk), .RESET_B(rst_n), .D(s[k]), .Q(qk), .Q_N(nc));
            if (k == N - 1) begin : last
                assign s[k + 1] = qk;
            end else if (k % 3 == 0) begin : inv_pair
                // two inversions keep the data's sense: a small inverter driving a large one
                wire n1;
                isk_inv_1 u1 (.A(qk), .Y(n1));
                isk_inv_4 u2 (.A(n1), .Y(s[k + 1]));
            end else if (k % 3 == 1) begin : buffered
                isk_buf_4 u1 (.A(qk), .X(s[k + 1]));
            end else begin : inv_pair_rev
                wire n1;
                isk_inv_4 u1 (.A(qk), .Y(n1));
                isk_inv_1 u2 (.A(n1), .Y(s[k + 1]));
            end
        end
    endgenerate
endmodule
