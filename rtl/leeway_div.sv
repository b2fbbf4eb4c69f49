// leeway_div: unsigned restoring division, BITS quotient bits a REF cycle; the
// quotient saturates at its all-ones value.
`timescale 1ps/1ps
module leeway_div #(
    parameter int NW   = 40,   // dividend
    parameter int DW   = 24,   // divisor
    parameter int QW   = 17,   // quotient
    parameter int BITS = 1     // quotient bits a cycle
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic [NW-1:0] dividend,
    input  logic [DW-1:0] divisor,
    output logic          done,
    output logic [QW-1:0] quotient
);
    localparam int RW = NW + 1;
    logic [RW-1:0] rem;
    logic [DW-1:0] den;
    logic [5:0]    bitpos;
    logic          busy;

    // this cycle's quotient bits, from bitpos down
    logic [RW-1:0] rem_next;
    logic [QW-1:0] q_next;
    logic          last;
    logic [RW+QW-1:0] trial;
    always_comb begin
        trial    = '0;
        rem_next = rem;
        q_next   = quotient;
        last     = 1'b0;
        for (int i = 0; i < BITS; i++) begin
            if (int'(bitpos) - i >= 0) begin
                trial = (RW+QW)'(den) << (int'(bitpos) - i);
                if ((RW+QW)'(rem_next) >= trial) begin
                    rem_next = RW'((RW+QW)'(rem_next) - trial);
                    q_next[int'(bitpos) - i] = 1'b1;
                end
                if (int'(bitpos) - i == 0) last = 1'b1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rem <= '0; den <= '0; bitpos <= '0; busy <= 1'b0; done <= 1'b0; quotient <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                rem <= RW'(dividend); den <= divisor; bitpos <= 6'(QW - 1);
                quotient <= '0;
                // overflow or a zero divisor: saturate at once
                if (divisor == '0 || (RW+QW)'(dividend) >= ((RW+QW)'(divisor) << QW)) begin
                    quotient <= '1; busy <= 1'b0; done <= 1'b1;
                end else begin
                    busy <= 1'b1;
                end
            end else if (busy) begin
                rem <= rem_next;
                quotient <= q_next;
                if (last) begin busy <= 1'b0; done <= 1'b1; end
                else bitpos <= bitpos - 6'(BITS);
            end
        end
    end
endmodule
