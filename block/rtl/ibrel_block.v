// Loadable counter and match capture on ibrel_edfrtp_1, with kit logic between.

`default_nettype none

module ibrel_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire       en,
    input  wire [7:0] din,
    input  wire [7:0] cmp,
    output wire [7:0] count,
    output wire [7:0] held,
    output reg        hit
);

    wire [7:0] next = load ? din : count + 8'd1;
    wire       step = load | en;
    wire       match = count == cmp;

    // counter
    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : counter
            ibrel_edfrtp_1 bit_ (
                .CLK(clk), .D(next[i]), .DE(step), .RESET_B(rst_n), .Q(count[i])
            );
        end
    endgenerate

    // count held at the last match
    generate
        for (i = 0; i < 8; i = i + 1) begin : capture
            ibrel_edfrtp_1 bit_ (
                .CLK(clk), .D(count[i]), .DE(match), .RESET_B(rst_n), .Q(held[i])
            );
        end
    endgenerate

    // match flag on a kit flop
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            hit <= 1'b0;
        else
            hit <= match;

endmodule

`default_nettype wire
