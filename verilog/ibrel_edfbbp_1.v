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

    // clocked load
    always @(posedge CLK)
        if (RESET_B && SET_B)
            state <= DE ? D : state;

    // asynchronous levels, reset over set
    always @(RESET_B or SET_B)
        if (!RESET_B)
            state <= 1'b0;
        else if (!SET_B)
            state <= 1'b1;

`ifdef USE_POWER_PINS
    assign Q = (VPWR === 1'b1 && VGND === 1'b0) ? state : 1'bx;
`else
    assign Q = state;
`endif
    assign Q_N = ~Q;

endmodule
`endcelldefine

`default_nettype wire
