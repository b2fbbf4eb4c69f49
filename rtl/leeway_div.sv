// leeway_div: unsigned restoring division, one quotient bit a REF cycle; the
// quotient saturates at its all-ones value.
`timescale 1ps/1ps
module leeway_div #(
    parameter int NW = 40,   // dividend
    parameter int DW = 24,   // divisor
    parameter int QW = 17    // quotient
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

    logic [RW+QW-1:0] trial;
    assign trial = (RW+QW)'(den) << bitpos;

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
                if ((RW+QW)'(rem) >= trial) begin
                    rem <= RW'((RW+QW)'(rem) - trial);
                    quotient[bitpos[4:0]] <= 1'b1;
                end
                if (bitpos == '0) begin busy <= 1'b0; done <= 1'b1; end
                else bitpos <= bitpos - 6'd1;
            end
        end
    end
endmodule
