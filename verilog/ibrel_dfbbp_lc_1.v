// ibrel_dfbbp_lc_1: rising-edge flip-flop with asynchronous set and reset,
// set dominant as the kit's dfbbp_1

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module ibrel_dfbbp_lc_1 (
    output wire Q,
    output wire Q_N,
    input  wire CLK,
    input  wire D,
    input  wire SET_B,
    input  wire RESET_B
`ifdef USE_POWER_PINS
    ,
    input  wire VPWR,
    input  wire VGND,
    input  wire VPB,
    input  wire VNB
`endif
);

    reg state;

    // clocked load
    always @(posedge CLK)
        if (RESET_B && SET_B)
            state <= D;

    // asynchronous levels, set over reset
    always @(RESET_B or SET_B)
        if (!SET_B)
            state <= 1'b1;
        else if (!RESET_B)
            state <= 1'b0;

`ifdef USE_POWER_PINS
    assign Q = (VPWR === 1'b1 && VGND === 1'b0) ? state : 1'bx;
`else
    assign Q = state;
`endif
    assign Q_N = ~Q;

endmodule
`endcelldefine

`default_nettype wire
