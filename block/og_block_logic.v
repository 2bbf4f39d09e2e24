// Functional logic of the test block: all of it between the scan flops, so every
// flop output (q) is used and every flop input (d) is driven. Four 16-bit words:
// an LFSR, an accumulator, a mixing word and a rotating checksum; dout reads them.
module og_block_logic (
    input  wire [63:0] q,
    input  wire [7:0]  din,
    input  wire        en,
    output wire [63:0] d,
    output wire [7:0]  dout
);
    wire [15:0] lfsr = q[15:0];
    wire [15:0] acc  = q[31:16];
    wire [15:0] mix  = q[47:32];
    wire [15:0] sum  = q[63:48];

    // x^16 + x^14 + x^13 + x^11 + 1
    wire fb = lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10];
    wire [15:0] lfsr_n = en ? {lfsr[14:0], fb} : lfsr;
    wire [15:0] acc_n  = en ? acc + {din, lfsr[7:0]} : acc;
    wire [15:0] mix_n  = mix ^ {acc[12:0], acc[15:13]} ^ lfsr;
    wire [15:0] sum_n  = {sum[14:0], ^sum} ^ (mix & ~acc);

    assign d    = {sum_n, mix_n, acc_n, lfsr_n};
    assign dout = acc[15:8] ^ sum[7:0] ^ sum[15:8] ^ mix[7:0];
endmodule
