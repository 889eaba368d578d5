module counter_reset (
    input  wire       clk,
    input  wire       reset_n,
    output reg  [3:0] count
);

    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            count <= 4'd0;
        else
            count <= count + 4'd1;

endmodule
