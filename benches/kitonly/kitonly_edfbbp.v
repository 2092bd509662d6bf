module kitonly_edfbbp (input CLK, input D, input DE, input RESET_B, input SET_B, output reg Q, output Q_N);
    assign Q_N = !Q;

    // reset dominant
    always @(posedge CLK or negedge RESET_B or negedge SET_B)
        if (!RESET_B)
            Q <= 1'b0;
        else if (!SET_B)
            Q <= 1'b1;
        else if (DE)
            Q <= D;
endmodule
