module kitonly_edfrtp (input CLK, input D, input DE, input RESET_B, output reg Q);
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            Q <= 1'b0;
        else if (DE)
            Q <= D;
endmodule
