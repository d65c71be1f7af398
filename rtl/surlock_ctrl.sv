// ============================================================================
// surlock_ctrl.sv   Control logic of the surlock clock PLL
// ============================================================================

`timescale 1ns/1ps

module surlock_ctrl (
    input  logic        REF,
    input  logic        FB,
    input  logic        PCLK,
    input  logic        PRESETN,
    input  logic        PSEL,
    input  logic        PENABLE,
    input  logic        PWRITE,
    input  logic [3:0]  PADDR,
    input  logic [15:0] PWDATA,
    output logic [15:0] PRDATA,
    output logic        PREADY,
    output logic        PSLVERR,
    output logic        LOCK,
    output logic        ENABLE,
    output logic        PRESET,
    output logic [3:0]  BAND,
    output logic [1:0]  NSEL,
    output logic [2:0]  TRIM
);

    import surlock_pkg::*;

    logic                  pclk_rst_n;
    logic                  ref_rst_n;
    logic                  fb_rst_n;

    settings_t             settings_pclk;
    settings_t             settings_ref;
    status_t               status_ref;
    status_t               status_pclk;

    logic                  mark_ref;
    logic                  mark_fb;
    logic                  count_send;
    logic [COUNT_BITS-1:0] count_fb;
    logic                  count_valid;
    logic [COUNT_BITS-1:0] count_ref;
    logic                  ref_toggle;

    logic                  settings_busy;
    logic                  settings_valid;
    logic                  status_busy;
    logic                  status_valid;
    logic                  count_busy;

    assign PREADY = 1'b1;

    // ------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------

    surlock_sync u_pclk_reset (
        .clk   (PCLK),
        .rst_n (PRESETN),
        .d     (1'b1),
        .q     (pclk_rst_n)
    );

    surlock_sync u_ref_reset (
        .clk   (REF),
        .rst_n (PRESETN),
        .d     (1'b1),
        .q     (ref_rst_n)
    );

    surlock_sync u_fb_reset (
        .clk   (FB),
        .rst_n (PRESETN),
        .d     (1'b1),
        .q     (fb_rst_n)
    );

    // ------------------------------------------------------------------------
    // PCLK domain
    // ------------------------------------------------------------------------

    surlock_regs u_regs (
        .PCLK             (PCLK),
        .rst_n            (pclk_rst_n),
        .PSEL             (PSEL),
        .PENABLE          (PENABLE),
        .PWRITE           (PWRITE),
        .PADDR            (PADDR),
        .PWDATA           (PWDATA),
        .PRDATA           (PRDATA),
        .PSLVERR          (PSLVERR),
        .LOCK             (LOCK),
        .word_cal_id      (settings_pclk.cal_id),
        .word_settings_id (settings_pclk.settings_id),
        .word_enable      (settings_pclk.enable),
        .word_manual      (settings_pclk.manual),
        .word_band        (settings_pclk.band),
        .word_nsel        (settings_pclk.nsel),
        .word_trim        (settings_pclk.trim),
        .ref_cal_id       (status_pclk.cal_id),
        .ref_settings_id  (status_pclk.settings_id),
        .ref_searching    (status_pclk.searching),
        .ref_cal_done     (status_pclk.cal_done),
        .ref_cal_fail     (status_pclk.cal_fail),
        .ref_locked       (status_pclk.locked),
        .ref_lost_level   (status_pclk.lost),
        .ref_band         (status_pclk.band),
        .ref_nsel         (status_pclk.nsel),
        .ref_trim         (status_pclk.trim),
        .ref_count        (status_pclk.count),
        .ref_toggle       (ref_toggle)
    );

    // ------------------------------------------------------------------------
    // Crossings
    // ------------------------------------------------------------------------

    surlock_handshake #(
        .WIDTH       ($bits(settings_t)),
        .RESET_VALUE (SETTINGS_RESET)
    ) u_settings (
        .src_clk   (PCLK),
        .src_rst_n (pclk_rst_n),
        .src_send  (1'b1),
        .src_data  (settings_pclk),
        .src_busy  (settings_busy),
        .dst_clk   (REF),
        .dst_rst_n (ref_rst_n),
        .dst_valid (settings_valid),
        .dst_data  (settings_ref)
    );

    surlock_handshake #(
        .WIDTH       ($bits(status_t)),
        .RESET_VALUE (STATUS_RESET)
    ) u_status (
        .src_clk   (REF),
        .src_rst_n (ref_rst_n),
        .src_send  (1'b1),
        .src_data  (status_ref),
        .src_busy  (status_busy),
        .dst_clk   (PCLK),
        .dst_rst_n (pclk_rst_n),
        .dst_valid (status_valid),
        .dst_data  (status_pclk)
    );

    surlock_sync u_mark (
        .clk   (FB),
        .rst_n (fb_rst_n),
        .d     (mark_ref),
        .q     (mark_fb)
    );

    surlock_handshake #(
        .WIDTH (COUNT_BITS)
    ) u_count (
        .src_clk   (FB),
        .src_rst_n (fb_rst_n),
        .src_send  (count_send),
        .src_data  (count_fb),
        .src_busy  (count_busy),
        .dst_clk   (REF),
        .dst_rst_n (ref_rst_n),
        .dst_valid (count_valid),
        .dst_data  (count_ref)
    );

    // ------------------------------------------------------------------------
    // FB domain
    // ------------------------------------------------------------------------

    surlock_fbcount #(
        .COUNT_BITS (COUNT_BITS)
    ) u_fbcount (
        .clk   (FB),
        .rst_n (fb_rst_n),
        .mark  (mark_fb),
        .send  (count_send),
        .count (count_fb)
    );

    // ------------------------------------------------------------------------
    // REF domain
    // ------------------------------------------------------------------------

    surlock_search u_search (
        .clk             (REF),
        .rst_n           (ref_rst_n),
        .cfg_cal_id      (settings_ref.cal_id),
        .cfg_settings_id (settings_ref.settings_id),
        .cfg_enable      (settings_ref.enable),
        .cfg_manual      (settings_ref.manual),
        .cfg_band        (settings_ref.band),
        .cfg_nsel        (settings_ref.nsel),
        .cfg_trim        (settings_ref.trim),
        .mark            (mark_ref),
        .count_valid     (count_valid),
        .count           (count_ref),
        .enable          (ENABLE),
        .preset          (PRESET),
        .band            (BAND),
        .nsel            (NSEL),
        .trim            (TRIM),
        .cal_id          (status_ref.cal_id),
        .settings_id     (status_ref.settings_id),
        .searching       (status_ref.searching),
        .cal_done        (status_ref.cal_done),
        .cal_fail        (status_ref.cal_fail),
        .locked          (status_ref.locked),
        .lost            (status_ref.lost),
        .chosen_count    (status_ref.count),
        .ref_toggle      (ref_toggle)
    );

    assign status_ref.band = BAND;
    assign status_ref.nsel = NSEL;
    assign status_ref.trim = TRIM;

    logic unused;
    assign unused = ^{settings_busy, settings_valid, status_busy, status_valid, count_busy};

endmodule
