`timescale 1ns/1ps
// tx_word: the 32-bit word path at the word clock: PRBS7, PRBS31, the user word or idle (all
// zero), chosen by the data select register. word[0] is the first bit in time. The user word is
// taken at each rising word-clock edge into a register, so that both of its halves on d come
// from the same word whenever the input changes within the word clock.
module tx_word (
    input  logic        clk,        // word clock
    input  logic        rst,        // synchronous reset
    input  logic        reseed,     // reload both PRBS registers with all ones
    input  logic [1:0]  data_sel,   // 0 PRBS7, 1 PRBS31, 2 user word, 3 idle
    input  logic [31:0] user_word,  // taken at the rising word-clock edge
    output logic [31:0] word
);
    logic [31:0] w7, w31;
    logic [31:0] user_q;

    always_ff @(posedge clk) begin
        if (rst) user_q <= '0;
        else     user_q <= user_word;
    end

    tx_prbs #(.ORDER(7),  .TAP(6))  u_prbs7  (.clk(clk), .rst(rst), .reseed(reseed), .word(w7));
    tx_prbs #(.ORDER(31), .TAP(28)) u_prbs31 (.clk(clk), .rst(rst), .reseed(reseed), .word(w31));

    always_comb begin
        case (data_sel)
            2'd0:    word = w7;
            2'd1:    word = w31;
            2'd2:    word = user_q;
            default: word = 32'd0;
        endcase
    end
endmodule
