// ============================================================================
// surlock_pkg.sv   Register map and reset values of the control logic
// ============================================================================

`timescale 1ns/1ps

package surlock_pkg;

    // ------------------------------------------------------------------------
    // Register addresses
    // ------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CTRL   = 4'd0;
    localparam logic [3:0] ADDR_DIVIDE = 4'd1;
    localparam logic [3:0] ADDR_BAND   = 4'd2;
    localparam logic [3:0] ADDR_TRIM   = 4'd3;
    localparam logic [3:0] ADDR_STATUS = 4'd4;
    localparam logic [3:0] ADDR_COUNT  = 4'd5;

    // ------------------------------------------------------------------------
    // Field positions
    // ------------------------------------------------------------------------

    // CTRL
    localparam int CTRL_ENABLE     = 0;
    localparam int CTRL_CAL        = 1;
    localparam int CTRL_MANUAL     = 2;

    // STATUS
    localparam int STATUS_LOCKED   = 0;
    localparam int STATUS_CAL_DONE = 1;
    localparam int STATUS_CAL_FAIL = 2;
    localparam int STATUS_LOST     = 3;
    localparam int STATUS_REF_LOST = 4;

    // ------------------------------------------------------------------------
    // Reset values
    // ------------------------------------------------------------------------

    localparam logic [3:0] BAND_RESET = 4'd8;
    localparam logic [1:0] NSEL_RESET = 2'd0;
    localparam logic [2:0] TRIM_RESET = 3'b100;

endpackage
