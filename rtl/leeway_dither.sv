// leeway_dither: the TDC start's dither code. Every block of 8 REF cycles runs
// all 8 codes once, in bit-reversed order XORed with 3 fresh bits of a 15-bit
// LFSR (fixed seed), so the quantizer's error sums to under Δt/8 over a block
// and its noise sits near REF/2, outside the loop's band, with no fixed
// pattern. d_applied is the code that delayed the REF edge whose TDC sample
// is read now.
`timescale 1ps/1ps
module leeway_dither #(
    parameter logic [14:0] SEED = 15'h2A5B
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    output logic [2:0] d,
    output logic [2:0] d_applied
);
    logic [14:0] lfsr, next;
    logic [2:0]  slot, mask;

    // x^15 + x^14 + 1, three steps a block
    always_comb begin
        next = lfsr;
        for (int i = 0; i < 3; i++) next = {next[13:0], next[14] ^ next[13]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr <= SEED; slot <= '0; mask <= '0; d <= '0; d_applied <= '0;
        end else begin
            d_applied <= d;
            if (enable) begin
                slot <= slot + 3'd1;
                if (slot == 3'd0) begin
                    lfsr <= next;
                    mask <= next[2:0];
                    d    <= next[2:0];
                end else begin
                    d <= {slot[0], slot[1], slot[2]} ^ mask;
                end
            end else begin
                slot <= '0;
                d    <= '0;
            end
        end
    end
endmodule
