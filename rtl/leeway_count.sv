// The frequency count reads the ÷16's Johnson state at every REF edge and adds
// up its advance, 16 + ((P[k] - P[k-1] + 8) mod 16 - 8) CK2 cycles a REF cycle,
// over a window of wlen REF cycles. j is asynchronous to REF, so it passes two
// flops first; a word that is no Johnson state (two bits caught changing) keeps
// the previous position, and the next cycle's advance makes up for it.
`timescale 1ps/1ps
module leeway_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  j,
    input  logic        start,      // codes changed on the edge before this one
    input  logic        abort,
    input  logic [7:0]  wlen,       // window, REF cycles (8, 64 or 128)
    output logic        done,       // one cycle: count holds the new window
    output logic [14:0] count,
    output logic [4:0]  adv         // this edge's advance, for the cycle that ended two edges back
);
    // synchroniser
    logic [7:0] j_meta, j_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin j_meta <= '0; j_sync <= '0; end
        else        begin j_meta <= j; j_sync <= j_meta; end

    // Johnson state to position
    logic [3:0] ones, pos_raw, pos, pos_prev;
    logic       valid;
    always_comb begin
        ones = '0;
        for (int i = 0; i < 8; i++) ones = ones + 4'(j_sync[i]);
        if (j_sync[0] || j_sync == 8'h00) begin
            pos_raw = ones;
            valid   = (j_sync == 8'((9'd1 << ones) - 9'd1));
        end else begin
            pos_raw = 4'(5'd16 - 5'(ones));
            valid   = (j_sync == 8'(8'hFF << (4'd8 - ones)));
        end
        pos = valid ? pos_raw : pos_prev;
    end

    // advance over the last REF cycle, 8 ... 23
    logic [3:0] diff, wrapped;
    logic [4:0] advance;
    assign diff    = pos - pos_prev;
    assign wrapped = diff + 4'd8;
    assign advance = 5'd8 + {1'b0, wrapped};
    assign adv     = advance;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pos_prev <= '0;
        else        pos_prev <= pos;

    // window: the advance read at an edge covers the cycle that ended two
    // edges before it, so the first two after the start are skipped
    logic [8:0]  n;
    logic [14:0] acc;
    logic        busy;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0; done <= 1'b0; n <= '0; acc <= '0; count <= '0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                busy <= 1'b0;
            end else if (start) begin
                busy <= 1'b1; n <= '0; acc <= '0;
            end else if (busy) begin
                n <= n + 9'd1;
                if (n >= 9'd2) begin
                    acc <= acc + 15'(advance);
                    if (n == 9'(wlen) + 9'd1) begin
                        count <= acc + 15'(advance);
                        done  <= 1'b1;
                        busy  <= 1'b0;
                    end
                end
            end
        end
    end
endmodule
