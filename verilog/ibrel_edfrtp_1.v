// ibrel_edfrtp_1: rising-edge flip-flop with enable and asynchronous reset

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module ibrel_edfrtp_1 (
    output wire Q,
    input  wire CLK,
    input  wire D,
    input  wire DE,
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

    // An unknown DE keeps the state only where D equals it.
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            state <= 1'b0;
        else
            state <= DE ? D : state;

`ifdef USE_POWER_PINS
    assign Q = (VPWR === 1'b1 && VGND === 1'b0) ? state : 1'bx;
`else
    assign Q = state;
`endif

endmodule
`endcelldefine

`default_nettype wire
