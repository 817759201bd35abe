`timescale 1ps/1ps

// codes for each frame, read from codes.hex beside the deck, changed just after clk_div rises
module code_sequence (
    input  wire clk_div,
    output reg  c0, c1, c2, c3, c4, c5,
    output reg  f0, f1, f2, f3, f4,
    output reg  search,
    output reg  load,
    output reg  par
);
    // bit 12 of a word holds the codes without a load, so three-digit words load every frame
    reg [12:0] table_words [0:255];
    reg hold;
    integer index;

    initial begin
        $readmemh("codes.hex", table_words);
        index = 0;
        {hold, search, c5, c4, c3, c2, c1, c0, f4, f3, f2, f1, f0} = table_words[0];
        load = ~hold;
        par = 1'b0;
    end

    // parity of the lower of the last and the new coarse code, 0 in search, as the controller drives it
    function automatic parity(input [5:0] last, input [5:0] next, input next_search);
        parity = ~next_search & (next < last ? next[0] : last[0]);
    endfunction

    always @(posedge clk_div) begin
        index = index + 1;
        {hold, search, c5, c4, c3, c2, c1, c0, f4, f3, f2, f1, f0} <= #30 table_words[index];
        load <= #30 ~table_words[index][12];
        par <= #30 parity({c5, c4, c3, c2, c1, c0}, table_words[index][10:5], table_words[index][11]);
    end
endmodule
