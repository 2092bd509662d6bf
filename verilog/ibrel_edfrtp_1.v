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

    // clocked load while RESET_B is high; an unknown DE keeps the state
    // only where D equals it
    always @(posedge CLK)
        if (RESET_B)
            state <= DE ? D : state;

    // Q takes a held RESET_B from the pin itself, since a pin held from
    // time zero makes no event, and its release leaves the state cleared.
    always @(posedge RESET_B)
        state <= 1'b0;

    wire level = !RESET_B ? 1'b0 : state;

`ifdef USE_POWER_PINS
    assign Q = (VPWR === 1'b1 && VGND === 1'b0) ? level : 1'bx;
`else
    assign Q = level;
`endif

endmodule
`endcelldefine

`default_nettype wire
