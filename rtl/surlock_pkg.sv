// ============================================================================
// surlock_pkg.sv   Register map, reset values and crossing words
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
    localparam int STATUS_PENDING  = 5;

    // ------------------------------------------------------------------------
    // Reset values
    // ------------------------------------------------------------------------

    localparam logic [3:0] BAND_RESET = 4'd8;
    localparam logic [1:0] NSEL_RESET = 2'd0;
    localparam logic [2:0] TRIM_RESET = 3'b100;

    // ------------------------------------------------------------------------
    // Sequencer states
    // ------------------------------------------------------------------------

    // LOAD is the first settling cycle of a search, on which the written
    // ratio, trim and manual band reach the pins.
    typedef enum logic [2:0] {IDLE, LOAD, SETTLE_STEP, COUNT_STEP, WAIT_STEP, RUN} search_state_t;

    // ------------------------------------------------------------------------
    // Words crossing between PCLK and REF
    // ------------------------------------------------------------------------

    // Feedback count width, saturating at 255
    localparam int COUNT_BITS = 8;

    typedef struct packed {
        logic       cal_id;
        logic       settings_id;
        logic       enable;
        logic       manual;
        logic [3:0] band;
        logic [1:0] nsel;
        logic [2:0] trim;
    } settings_t;

    typedef struct packed {
        logic                  cal_id;
        logic                  settings_id;
        logic                  searching;
        logic                  cal_done;
        logic                  cal_fail;
        logic                  locked;
        logic                  lost;
        logic [3:0]            band;
        logic [1:0]            nsel;
        logic [2:0]            trim;
        logic [COUNT_BITS-1:0] count;
    } status_t;

    localparam settings_t SETTINGS_RESET = {4'b0000, BAND_RESET, NSEL_RESET, TRIM_RESET};
    localparam status_t   STATUS_RESET   = {7'b0000000, BAND_RESET, NSEL_RESET, TRIM_RESET, COUNT_BITS'(0)};

endpackage
