// Loadable counter and match capture on ibrel_edfrtp_1, a flag register on
// ibrel_edfbbp_1 and a trace register on ibrel_dfbbp_lc_1, with kit logic
// between.

`default_nettype none

module ibrel_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire       en,
    input  wire [7:0] din,
    input  wire [7:0] cmp,
    input  wire       set_en,
    input  wire [2:0] set_sel,
    input  wire       clear,
    output wire [7:0] count,
    output wire [7:0] held,
    output reg        hit,
    output wire [7:0] flags,
    output wire       empty,
    output wire [7:0] trace,
    output wire       odd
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

    // flags gather the count bits at each match
    // The set and clear strobes reach SET_B and RESET_B through gates alone, so
    // set_sel and din must be steady while set_en or clear is high.
    wire [7:0] flags_n;
    wire [7:0] set_b = ~({7'd0, set_en} << set_sel);
    wire [7:0] reset_b = {8{rst_n}} & ~({8{clear}} & din);
    generate
        for (i = 0; i < 8; i = i + 1) begin : flag
            ibrel_edfbbp_1 bit_ (
                .CLK(clk), .D(count[i] | flags[i]), .DE(match),
                .SET_B(set_b[i]), .RESET_B(reset_b[i]), .Q(flags[i]), .Q_N(flags_n[i])
            );
        end
    endgenerate

    assign empty = &flags_n;

    // trace samples count ^ flags at every edge; the set strobe sets a bit
    // with its flag, and rst_n clears them all
    wire [7:0] trace_n;
    generate
        for (i = 0; i < 8; i = i + 1) begin : tracer
            ibrel_dfbbp_lc_1 bit_ (
                .CLK(clk), .D(count[i] ^ flags[i]), .SET_B(set_b[i]), .RESET_B(rst_n),
                .Q(trace[i]), .Q_N(trace_n[i])
            );
        end
    endgenerate

    assign odd = ^trace_n;

    // match flag on a kit flop
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            hit <= 1'b0;
        else
            hit <= match;

endmodule

`default_nettype wire
