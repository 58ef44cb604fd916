// Reset release of the controller. PD or RST_N resets at once; the release follows two CLK
// edges after both are inactive. These two flip-flops sit on the always-on supply, beside the
// drivers, so the switched controller rail is up and held in reset before its state machine runs.

module daesense_reset_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic reset_n
);

    logic request_n;
    logic meta;
    logic release_clk;

    assign request_n = rst_n && !pd;

    // PD holds this clock high. Clocked through power-down, the two flip-flops alone draw about
    // 80 nA at ff and 70 C. Held high rather than low, so the release of PD never makes an edge.
    assign release_clk = clk || pd;

    always_ff @(posedge release_clk or negedge request_n) begin
        if (!request_n) begin
            meta    <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            meta    <= 1'b1;
            reset_n <= meta;
        end
    end

endmodule
