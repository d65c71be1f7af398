// ============================================================================
// surlock_fbcount.sv   Feedback edge counter between window marks
// ============================================================================

`timescale 1ns/1ps

module surlock_fbcount #(
    parameter int COUNT_BITS = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  mark,
    output logic                  send,
    output logic [COUNT_BITS-1:0] count
);

    logic mark_last;

    assign send = mark ^ mark_last;

    // Windows are contiguous: the edge that sees a new mark opens the next
    // window, so a sum of windows is off by one count at most.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mark_last <= 1'b0;
            count     <= '0;
        end else begin
            mark_last <= mark;
            if (send)
                count <= COUNT_BITS'(1);
            else if (count != '1)
                count <= count + 1'b1;
        end
    end

endmodule
