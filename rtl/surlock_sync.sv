// ============================================================================
// surlock_sync.sv   Two-flop synchroniser
// ============================================================================

`timescale 1ns/1ps

// With d tied high and the raw reset on rst_n, this is also the reset
// synchroniser: asserted at once, released on the second clock edge.
module surlock_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end

endmodule
