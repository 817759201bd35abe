`timescale 1ps/1ps

// codes for each frame, read from codes.hex beside the deck, changed just after clk_div rises
module code_sequence (
    input  wire clk_div,
    output reg  c0, c1, c2, c3, c4, c5,
    output reg  f0, f1, f2, f3, f4,
    output reg  search
);
    reg [11:0] table_words [0:255];
    integer index;

    initial begin
        $readmemh("codes.hex", table_words);
        index = 0;
        {search, c5, c4, c3, c2, c1, c0, f4, f3, f2, f1, f0} = table_words[0];
    end

    always @(posedge clk_div) begin
        index = index + 1;
        {search, c5, c4, c3, c2, c1, c0, f4, f3, f2, f1, f0} <= #30 table_words[index];
    end
endmodule
