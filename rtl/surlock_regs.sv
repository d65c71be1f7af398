// ============================================================================
// surlock_regs.sv   APB registers, status masking and reference watchdog
// ============================================================================

`timescale 1ns/1ps

module surlock_regs
    import surlock_pkg::*;
#(
    parameter int WATCHDOG_LIMIT = 64
) (
    input  logic                  PCLK,
    input  logic                  PRESETN,
    input  logic                  PSEL,
    input  logic                  PENABLE,
    input  logic                  PWRITE,
    input  logic [3:0]            PADDR,
    input  logic [15:0]           PWDATA,
    output logic [15:0]           PRDATA,
    output logic                  PSLVERR,
    output logic                  LOCK,

    output logic                  cfg_enable,
    output logic                  cfg_manual,
    output logic                  cfg_cal_id,
    output logic [3:0]            cfg_band,
    output logic [1:0]            cfg_nsel,
    output logic [2:0]            cfg_trim,

    input  logic                  ref_cal_id,
    input  logic                  ref_searching,
    input  logic                  ref_cal_done,
    input  logic                  ref_cal_fail,
    input  logic                  ref_locked,
    input  logic                  ref_lost_toggle,
    input  logic [3:0]            ref_band,
    input  logic [COUNT_BITS-1:0] ref_count,
    input  logic                  ref_toggle
);

    logic       access;
    logic       write;
    logic       unmapped;
    logic       bad_divide;
    logic       cal_write;
    logic       divide_write;
    logic       pending;
    logic       lock_hold;
    logic       lost;
    logic       lost_seen;
    logic       ref_lost;
    logic       toggle_seen;
    logic       toggle_last;
    logic [6:0] watchdog;
    logic       watchdog_out;
    logic       locked;

    // ------------------------------------------------------------------------
    // Bus decode
    // ------------------------------------------------------------------------

    assign access       = PSEL && PENABLE;
    assign write        = access && PWRITE;
    assign unmapped     = PADDR > ADDR_COUNT;
    assign bad_divide   = PWRITE && PADDR == ADDR_DIVIDE && PWDATA[1:0] == 2'd3;
    assign PSLVERR      = access && (unmapped || bad_divide);
    assign cal_write    = write && PADDR == ADDR_CTRL && PWDATA[CTRL_CAL];
    assign divide_write = write && PADDR == ADDR_DIVIDE && !bad_divide;

    // Status from the REF domain is stale until it echoes the latest CAL
    assign pending      = cfg_cal_id != ref_cal_id;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    // A CAL written while the previous one is still unacknowledged joins it,
    // so the echoed identifier always names the newest request.
    always_ff @(posedge PCLK or negedge PRESETN) begin
        if (!PRESETN) begin
            cfg_enable <= 1'b0;
            cfg_manual <= 1'b0;
            cfg_cal_id <= 1'b0;
            cfg_band   <= BAND_RESET;
            cfg_nsel   <= NSEL_RESET;
            cfg_trim   <= TRIM_RESET;
        end else if (write) begin
            case (PADDR)
                ADDR_CTRL: begin
                    cfg_enable <= PWDATA[CTRL_ENABLE];
                    cfg_manual <= PWDATA[CTRL_MANUAL];
                    if (PWDATA[CTRL_CAL] && !pending)
                        cfg_cal_id <= ~cfg_cal_id;
                end
                ADDR_DIVIDE: if (!bad_divide) cfg_nsel <= PWDATA[1:0];
                ADDR_BAND:   cfg_band <= PWDATA[3:0];
                ADDR_TRIM:   cfg_trim <= PWDATA[2:0];
                default:     ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Reference watchdog
    // ------------------------------------------------------------------------

    surlock_sync u_toggle (
        .clk   (PCLK),
        .rst_n (PRESETN),
        .d     (ref_toggle),
        .q     (toggle_seen)
    );

    assign watchdog_out = watchdog == 7'(WATCHDOG_LIMIT);

    always_ff @(posedge PCLK or negedge PRESETN) begin
        if (!PRESETN) begin
            toggle_last <= 1'b0;
            watchdog    <= '0;
        end else begin
            toggle_last <= toggle_seen;
            if (cal_write || toggle_seen != toggle_last)
                watchdog <= '0;
            else if (!watchdog_out)
                watchdog <= watchdog + 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Status
    // ------------------------------------------------------------------------

    always_ff @(posedge PCLK or negedge PRESETN) begin
        if (!PRESETN) begin
            lock_hold <= 1'b0;
            lost      <= 1'b0;
            lost_seen <= 1'b0;
            ref_lost  <= 1'b0;
            locked    <= 1'b0;
        end else begin
            if (divide_write)
                lock_hold <= 1'b1;
            else if (!ref_locked)
                lock_hold <= 1'b0;

            lost_seen <= ref_lost_toggle;
            if (cal_write)
                lost <= 1'b0;
            else if (!pending && ref_lost_toggle != lost_seen)
                lost <= 1'b1;
            else if (write && PADDR == ADDR_STATUS && PWDATA[STATUS_LOST])
                lost <= 1'b0;

            if (cal_write)
                ref_lost <= 1'b0;
            else if (watchdog_out)
                ref_lost <= 1'b1;
            else if (write && PADDR == ADDR_STATUS && PWDATA[STATUS_REF_LOST])
                ref_lost <= 1'b0;

            // LOCK falls on the edge that takes a CAL or DIVIDE write
            locked <= ref_locked && !pending && !lock_hold && !ref_lost && !watchdog_out
                   && !cal_write && !divide_write;
        end
    end

    assign LOCK = locked;

    // ------------------------------------------------------------------------
    // Read data
    // ------------------------------------------------------------------------

    always_comb begin
        PRDATA = '0;
        if (PSEL && !PWRITE) begin
            case (PADDR)
                ADDR_CTRL: begin
                    PRDATA[CTRL_ENABLE]     = cfg_enable;
                    PRDATA[CTRL_CAL]        = pending || ref_searching;
                    PRDATA[CTRL_MANUAL]     = cfg_manual;
                end
                ADDR_DIVIDE: PRDATA[1:0] = cfg_nsel;
                ADDR_BAND:   PRDATA[3:0] = ref_band;
                ADDR_TRIM:   PRDATA[2:0] = cfg_trim;
                ADDR_STATUS: begin
                    PRDATA[STATUS_LOCKED]   = locked;
                    PRDATA[STATUS_CAL_DONE] = ref_cal_done && !pending;
                    PRDATA[STATUS_CAL_FAIL] = ref_cal_fail && !pending;
                    PRDATA[STATUS_LOST]     = lost;
                    PRDATA[STATUS_REF_LOST] = ref_lost;
                end
                ADDR_COUNT:  PRDATA[COUNT_BITS-1:0] = ref_count;
                default:     ;
            endcase
        end
    end

    logic unused;
    assign unused = ^{PWDATA[15:5]};

endmodule
