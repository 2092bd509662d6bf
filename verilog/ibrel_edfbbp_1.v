// ibrel_edfbbp_1: rising-edge flip-flop with enable and asynchronous set and reset

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module ibrel_edfbbp_1 (
    output wire Q,
    output wire Q_N,
    input  wire CLK,
    input  wire D,
    input  wire DE,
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

    // clocked load while neither pin is low
    always @(posedge CLK)
        if (RESET_B && SET_B)
            state <= DE ? D : state;

    // A released pin leaves the other pin's level while that one is still
    // low, and its own otherwise. Q takes a held level from the pins
    // themselves, since a pin held from time zero makes no event.
    always @(posedge RESET_B)
        state <= !SET_B;
    always @(posedge SET_B)
        state <= RESET_B;

    // reset over set
    wire level = !RESET_B ? 1'b0 : !SET_B ? 1'b1 : state;

`ifdef USE_POWER_PINS
    assign Q = (VPWR === 1'b1 && VGND === 1'b0) ? level : 1'bx;
`else
    assign Q = level;
`endif
    assign Q_N = ~Q;

endmodule
`endcelldefine

`default_nettype wire
