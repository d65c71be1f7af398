// ============================================================================
// surlock_handshake.sv   Toggle handshake for a word between clocks
// ============================================================================

`timescale 1ns/1ps

module surlock_handshake #(
    parameter int               WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic             src_send,
    input  logic [WIDTH-1:0] src_data,
    output logic             src_busy,

    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic             dst_valid,
    output logic [WIDTH-1:0] dst_data
);

    logic             request;
    logic             acknowledge;
    logic [WIDTH-1:0] hold;
    logic             request_seen;
    logic             request_last;

    // Source side
    assign src_busy = request ^ acknowledge;

    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            request <= 1'b0;
            hold    <= RESET_VALUE;
        end else if (src_send && !src_busy) begin
            request <= ~request;
            hold    <= src_data;
        end
    end

    surlock_sync u_acknowledge (
        .clk   (src_clk),
        .rst_n (src_rst_n),
        .d     (request_last),
        .q     (acknowledge)
    );

    // Destination side
    surlock_sync u_request (
        .clk   (dst_clk),
        .rst_n (dst_rst_n),
        .d     (request),
        .q     (request_seen)
    );

    // hold is left alone until the acknowledge returns, so it is stable
    // here whenever the synchronised request has just changed.
    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            request_last <= 1'b0;
            dst_valid    <= 1'b0;
            dst_data     <= RESET_VALUE;
        end else begin
            request_last <= request_seen;
            dst_valid    <= request_seen ^ request_last;
            if (request_seen ^ request_last)
                dst_data <= hold;
        end
    end

endmodule
