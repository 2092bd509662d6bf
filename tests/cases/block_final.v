module ibrel_block (clk, d, q, r);
 input clk;
 input d;
 output [1:0] q;
 output r;

 ibrel_edfrtp_1 \bank[0].bit_  (.CLK(clk),
    .D(d),
    .DE(d),
    .RESET_B(d),
    .Q(q[0]));
 ibrel_edfrtp_1 \bank[1].bit_  (.CLK(clk),
    .D(d),
    .DE(d),
    .RESET_B(d),
    .Q(q[1]));
 ibrel_edfbbp_1 flag (.CLK(clk),
    .D(d),
    .DE(d),
    .SET_B(d),
    .RESET_B(d),
    .Q(r));
 sky130_fd_sc_hd__buf_1 input1 (.A(d),
    .X(n1));
endmodule
