module counter_enable (
    input  wire       clk,
    input  wire       enable,
    output reg  [3:0] count
);

    always @(posedge clk)
        if (enable)
            count <= count + 4'd1;

endmodule
