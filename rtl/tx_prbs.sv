`timescale 1ns/1ps
// tx_prbs: a Fibonacci PRBS generator, 32 bits a word clock, polynomial x^ORDER + x^TAP + 1.
//
// The register s[0..ORDER-1] holds the last ORDER bits sent, s[0] the newest. Each bit is
//   b[k] = b[k-ORDER] XOR b[k-TAP]
// (equivalently new = s[ORDER-1] XOR s[TAP-1], shifted in at s[0]), so PRBS7 is ORDER = 7,
// TAP = 6 and PRBS31 is ORDER = 31, TAP = 28. The reset and reseed value is all ones. word[j] is
// the j-th bit of the word in time (word[0] first). The 32 bits of a word are formed at once by
// unrolling the recurrence (one XOR a bit, written as continuous assignments on one net a bit,
// which Icarus evaluates much faster than a procedural loop); the register then takes the
// word's last ORDER bits.
module tx_prbs #(
    parameter int unsigned ORDER = 7,
    parameter int unsigned TAP   = 6
) (
    input  logic        clk,     // word clock
    input  logic        rst,     // synchronous reset: all ones
    input  logic        reseed,  // synchronous reload of all ones
    output logic [31:0] word     // the present word, word[0] first in time
);
    logic [ORDER-1:0] s_q;       // s_q[i] = b[-1-i] relative to word[0]
    logic [ORDER-1:0] s_next;    // the register after this word
    wire              bit_w [32];   // bit_w[j] = b[j]; one net a bit (an unpacked array)

    // b[j] = b[j-ORDER] XOR b[j-TAP]; a bit before the word comes from the register.
    for (genvar j = 0; j < 32; j++) begin : g_bit
        wire old_o, old_t;       // b[j-ORDER], b[j-TAP]
        if (j < ORDER) begin : g_o
            assign old_o = s_q[ORDER-1-j];
        end else begin : g_o
            assign old_o = bit_w[j-ORDER];
        end
        if (j < TAP) begin : g_t
            assign old_t = s_q[TAP-1-j];
        end else begin : g_t
            assign old_t = bit_w[j-TAP];
        end
        assign bit_w[j] = old_o ^ old_t;
        assign word[j]  = bit_w[j];
    end
    for (genvar i = 0; i < ORDER; i++) begin : g_next
        assign s_next[i] = bit_w[31-i];
    end

    always_ff @(posedge clk) begin
        if (rst || reseed) s_q <= '1;
        else               s_q <= s_next;
    end
endmodule
