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
    input  logic                  rst_n,
    input  logic                  PSEL,
    input  logic                  PENABLE,
    input  logic                  PWRITE,
    input  logic [3:0]            PADDR,
    input  logic [15:0]           PWDATA,
    output logic [15:0]           PRDATA,
    output logic                  PSLVERR,
    output logic                  LOCK,

    output logic                  word_cal_id,
    output logic                  word_settings_id,
    output logic                  word_enable,
    output logic                  word_manual,
    output logic [3:0]            word_band,
    output logic [1:0]            word_nsel,
    output logic [2:0]            word_trim,

    input  logic                  ref_cal_id,
    input  logic                  ref_settings_id,
    input  logic                  ref_searching,
    input  logic                  ref_cal_done,
    input  logic                  ref_cal_fail,
    input  logic                  ref_locked,
    input  logic                  ref_lost_level,
    input  logic [3:0]            ref_band,
    input  logic [1:0]            ref_nsel,
    input  logic [2:0]            ref_trim,
    input  logic [COUNT_BITS-1:0] ref_count,
    input  logic                  ref_toggle
);

    logic       access;
    logic       write;
    logic       unmapped;
    logic       bad_divide;
    logic       cal_write;
    logic       status_write;
    logic       cal_unechoed;
    logic       settings_unechoed;
    logic       change;
    logic       settings_request;
    logic       cal_request;
    logic       settings_send;
    logic       cal_send;
    logic       settings_pending;
    logic       disable_pending;
    logic       disable_request;
    logic       cal_again;
    logic       masked;
    logic       unsettled;
    logic       echo;
    logic       cal_echo_last;
    logic       settings_echo_last;
    logic       applied;
    logic       pending;
    logic       lost;
    logic       lost_seen;
    logic       ref_lost;
    logic       ref_lost_hold;
    logic       toggle_seen;
    logic       toggle_last;
    logic [6:0] watchdog;
    logic       watchdog_out;
    logic       locked;

    logic       cfg_enable;
    logic       cfg_manual;
    logic [3:0] cfg_band;
    logic [1:0] cfg_nsel;
    logic [2:0] cfg_trim;

    logic       data_enable;
    logic       data_manual;
    logic [3:0] data_band;
    logic [1:0] data_nsel;
    logic [2:0] data_trim;

    logic       enable_next;
    logic       manual_next;
    logic [3:0] band_next;
    logic [1:0] nsel_next;
    logic [2:0] trim_next;

    // ------------------------------------------------------------------------
    // Bus decode
    // ------------------------------------------------------------------------

    assign access       = PSEL && PENABLE;
    assign write        = access && PWRITE;
    assign unmapped     = PADDR > ADDR_COUNT;
    assign bad_divide   = PWRITE && PADDR == ADDR_DIVIDE && PWDATA[1:0] == 2'd3;
    assign PSLVERR      = access && (unmapped || bad_divide);
    assign cal_write    = write && PADDR == ADDR_CTRL && PWDATA[CTRL_CAL];
    assign status_write = write && PADDR == ADDR_STATUS;

    // Fields are sliced outside the process, since Icarus makes a process
    // that selects bits of a vector sensitive to all of it, with a warning.
    assign data_enable  = PWDATA[CTRL_ENABLE];
    assign data_manual  = PWDATA[CTRL_MANUAL];
    assign data_band    = PWDATA[3:0];
    assign data_nsel    = PWDATA[1:0];
    assign data_trim    = PWDATA[2:0];

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    always_comb begin
        enable_next = cfg_enable;
        manual_next = cfg_manual;
        band_next   = cfg_band;
        nsel_next   = cfg_nsel;
        trim_next   = cfg_trim;
        if (write) begin
            case (PADDR)
                ADDR_CTRL: begin
                    enable_next = data_enable;
                    manual_next = data_manual;
                end
                ADDR_DIVIDE: if (!bad_divide) nsel_next = data_nsel;
                ADDR_BAND:   band_next = data_band;
                ADDR_TRIM:   trim_next = data_trim;
                default:     ;
            endcase
        end
    end

    always_ff @(posedge PCLK or negedge rst_n) begin
        if (!rst_n) begin
            cfg_enable <= 1'b0;
            cfg_manual <= 1'b0;
            cfg_band   <= BAND_RESET;
            cfg_nsel   <= NSEL_RESET;
            cfg_trim   <= TRIM_RESET;
        end else begin
            cfg_enable <= enable_next;
            cfg_manual <= manual_next;
            cfg_band   <= band_next;
            cfg_nsel   <= nsel_next;
            cfg_trim   <= trim_next;
        end
    end

    // ------------------------------------------------------------------------
    // Settings word
    // ------------------------------------------------------------------------

    // Each identifier flips only once the REF domain has echoed its last
    // flip, and the word keeps the settings taken at the last flip. A write
    // that clears ENABLE is kept until a flip carries ENABLE low, so ENABLE
    // written 0 then 1 reaches the sequencer as two words, however close the
    // writes. A CAL restarts the loop anyway, so its flip ends that wait.
    assign cal_unechoed      = word_cal_id != ref_cal_id;
    assign settings_unechoed = word_settings_id != ref_settings_id;

    assign change           = enable_next != cfg_enable || nsel_next != cfg_nsel || manual_next != cfg_manual
                           || (manual_next && band_next != cfg_band);
    assign settings_request = settings_pending || change;
    assign disable_request  = disable_pending || (cfg_enable && !enable_next);
    assign cal_request      = cal_again || cal_write;
    assign settings_send    = settings_request && !settings_unechoed;
    assign cal_send         = cal_request && !cal_unechoed;

    // TRIM crosses as written, since it neither restarts the loop nor drops LOCK
    assign word_trim = cfg_trim;

    always_ff @(posedge PCLK or negedge rst_n) begin
        if (!rst_n) begin
            word_cal_id      <= 1'b0;
            word_settings_id <= 1'b0;
            word_enable      <= 1'b0;
            word_manual      <= 1'b0;
            word_band        <= BAND_RESET;
            word_nsel        <= NSEL_RESET;
            settings_pending <= 1'b0;
            disable_pending  <= 1'b0;
            cal_again        <= 1'b0;
        end else begin
            if (cal_send)
                word_enable <= enable_next;
            else if (settings_send)
                word_enable <= enable_next && !disable_request;
            if (settings_send || cal_send) begin
                word_manual <= manual_next;
                word_band   <= band_next;
                word_nsel   <= nsel_next;
            end
            if (settings_send)
                word_settings_id <= ~word_settings_id;
            if (cal_send)
                word_cal_id <= ~word_cal_id;
            // A flip that carries ENABLE low, written 1 again since, leaves
            // the change pending for the next flip.
            settings_pending <= settings_request && (!settings_send || (disable_request && enable_next && !cal_send));
            disable_pending  <= disable_request && !settings_send && !cal_send;
            cal_again        <= cal_request && !cal_send;
        end
    end

    // The REF-domain status is masked from a CAL write until its echo, and
    // the lock flag from a settings change until its echo.
    assign masked    = cal_unechoed || cal_again;
    assign unsettled = settings_unechoed || settings_request;

    // The loop runs at the written ratio and, in manual mode, the written
    // band. TRIM is left out, since a trim still waiting does not unlock.
    assign applied = ref_nsel == nsel_next && (!manual_next || ref_band == band_next);
    assign pending = ref_nsel != cfg_nsel || ref_trim != cfg_trim || (cfg_manual && ref_band != cfg_band);

    // ------------------------------------------------------------------------
    // Reference watchdog
    // ------------------------------------------------------------------------

    surlock_sync u_toggle (
        .clk   (PCLK),
        .rst_n (rst_n),
        .d     (ref_toggle),
        .q     (toggle_seen)
    );

    assign watchdog_out = watchdog == 7'(WATCHDOG_LIMIT);

    always_ff @(posedge PCLK or negedge rst_n) begin
        if (!rst_n) begin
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

    // After REF_LOST the REF domain's lock flag may be frozen, so LOCK waits
    // for the next echo, which only a running REF domain can send.
    assign echo = ref_cal_id != cal_echo_last || ref_settings_id != settings_echo_last;

    always_ff @(posedge PCLK or negedge rst_n) begin
        if (!rst_n) begin
            lost               <= 1'b0;
            lost_seen          <= 1'b0;
            ref_lost           <= 1'b0;
            ref_lost_hold      <= 1'b0;
            cal_echo_last      <= 1'b0;
            settings_echo_last <= 1'b0;
            locked             <= 1'b0;
        end else begin
            cal_echo_last      <= ref_cal_id;
            settings_echo_last <= ref_settings_id;

            // The new search clears the REF domain's level, so a level that
            // rises under the mask belongs to the old lock.
            lost_seen <= ref_lost_level;
            if (cal_write)
                lost <= 1'b0;
            else if (!masked && ref_lost_level && !lost_seen)
                lost <= 1'b1;
            else if (status_write && PWDATA[STATUS_LOST])
                lost <= 1'b0;

            if (cal_write)
                ref_lost <= 1'b0;
            else if (watchdog_out)
                ref_lost <= 1'b1;
            else if (status_write && PWDATA[STATUS_REF_LOST])
                ref_lost <= 1'b0;

            if (watchdog_out)
                ref_lost_hold <= 1'b1;
            else if (echo)
                ref_lost_hold <= 1'b0;

            // LOCK falls on the edge that takes a CAL or a write changing
            // the ratio, the manual band or ENABLE.
            locked <= ref_locked && applied && enable_next && !masked && !cal_write && !unsettled
                   && !ref_lost && !ref_lost_hold && !watchdog_out;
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
                    PRDATA[CTRL_CAL]        = masked || ref_searching;
                    PRDATA[CTRL_MANUAL]     = cfg_manual;
                end
                ADDR_DIVIDE: PRDATA[1:0] = cfg_nsel;
                ADDR_BAND:   PRDATA[3:0] = ref_band;
                ADDR_TRIM:   PRDATA[2:0] = cfg_trim;
                ADDR_STATUS: begin
                    PRDATA[STATUS_LOCKED]   = locked;
                    PRDATA[STATUS_CAL_DONE] = ref_cal_done && !masked;
                    PRDATA[STATUS_CAL_FAIL] = ref_cal_fail && !masked;
                    PRDATA[STATUS_LOST]     = lost;
                    PRDATA[STATUS_REF_LOST] = ref_lost;
                    PRDATA[STATUS_PENDING]  = pending;
                end
                ADDR_COUNT:  PRDATA[COUNT_BITS-1:0] = ref_count;
                default:     ;
            endcase
        end
    end

    logic unused;
    assign unused = ^{PWDATA[15:5]};

endmodule
