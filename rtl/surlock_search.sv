// ============================================================================
// surlock_search.sv   Band search, release and lock detection
// ============================================================================

`timescale 1ns/1ps

module surlock_search
    import surlock_pkg::*;
#(
    parameter int WINDOW       = 64,
    parameter int SETTLE       = 20,
    parameter int BAND_STEP    = 5,
    parameter int LOCK_WINDOWS = 256,
    parameter int WAIT_LIMIT   = 32
) (
    input  logic                  clk,
    input  logic                  rst_n,

    input  logic                  cfg_enable,
    input  logic                  cfg_manual,
    input  logic                  cfg_cal_id,
    input  logic                  cfg_settings_id,
    input  logic [3:0]            cfg_band,
    input  logic [1:0]            cfg_nsel,
    input  logic [2:0]            cfg_trim,

    output logic                  mark,
    input  logic                  count_valid,
    input  logic [COUNT_BITS-1:0] count,

    output logic                  enable,
    output logic                  preset,
    output logic [3:0]            band,
    output logic [1:0]            nsel,
    output logic [2:0]            trim,

    output logic                  cal_id,
    output logic                  settings_id,
    output logic                  searching,
    output logic                  cal_done,
    output logic                  cal_fail,
    output logic                  locked,
    output logic                  lost,
    output logic [COUNT_BITS-1:0] chosen_count,
    output logic                  ref_toggle
);

    localparam int SUM_BITS  = COUNT_BITS + 2;
    localparam int SLIP_BITS = COUNT_BITS + 2;
    localparam int TIME_BITS = 7;

    search_state_t         state;
    search_state_t         state_next;
    logic [TIME_BITS-1:0]  timer;
    logic [TIME_BITS-1:0]  await_timer;
    logic                  awaiting;
    logic                  release_only;
    logic                  floor_step;
    logic [1:0]            bit_index;
    logic                  lo_valid;
    logic                  hi_valid;
    logic [COUNT_BITS-1:0] count_lo;
    logic [COUNT_BITS-1:0] count_hi;
    logic [COUNT_BITS-1:0] history [3];
    logic [2:0]            filled;
    logic [8:0]            lock_windows;
    logic                  watch_lock;
    logic signed [SLIP_BITS-1:0] slip;
    logic [2:0]            ref_divider;

    // ------------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------------

    logic                  new_cal;
    logic                  new_settings;
    logic                  settle_end;
    logic                  window_end;
    logic                  arrived;
    logic [COUNT_BITS-1:0] value;
    logic                  step_done;
    logic                  final_step;
    logic                  need_floor;
    logic                  search_release;
    logic                  entering_run;

    assign new_cal      = cfg_cal_id != cal_id;
    assign new_settings = cfg_settings_id != settings_id;
    assign settle_end   = state == SETTLE_STEP && timer == TIME_BITS'(SETTLE - 1);
    assign window_end   = (state == COUNT_STEP || state == RUN) && timer == TIME_BITS'(WINDOW - 1);

    // A missing count (feedback stopped) reads as zero after WAIT_LIMIT cycles.
    assign arrived      = awaiting && (count_valid || await_timer == TIME_BITS'(WAIT_LIMIT - 1));
    assign value        = count_valid ? count : '0;
    assign step_done    = state == WAIT_STEP && arrived;

    // ------------------------------------------------------------------------
    // Search step
    // ------------------------------------------------------------------------

    logic                  keep;
    logic [3:0]            band_step;
    logic                  lo_now_valid;
    logic                  hi_now_valid;
    logic [COUNT_BITS-1:0] lo_now;
    logic [COUNT_BITS-1:0] hi_now;
    logic [COUNT_BITS-1:0] error_lo;
    logic [COUNT_BITS-1:0] error_hi;
    logic                  pick_hi;
    logic [3:0]            band_lo;
    logic [COUNT_BITS-1:0] chosen_now;
    logic [COUNT_BITS:0]   chosen_error;
    logic                  count_fail;

    assign keep = floor_step || value < COUNT_BITS'(WINDOW);

    always_comb begin
        band_step = band;
        if (!keep)
            band_step[bit_index] = 1'b0;
        if (bit_index != 2'd0 && !floor_step)
            band_step[bit_index - 2'd1] = 1'b1;
    end

    // The binary search has counted b + 1 by the time it ends (the lowest
    // refused code), unless b is 15. Band 0 alone may still need its count.
    assign lo_now_valid = lo_valid || keep;
    assign hi_now_valid = hi_valid || !keep;
    assign lo_now       = keep ? value : count_lo;
    assign hi_now       = keep ? count_hi : value;
    assign final_step   = step_done && (floor_step || bit_index == 2'd0);
    assign need_floor   = final_step && !lo_now_valid;

    function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] n);
        return n < COUNT_BITS'(WINDOW) ? COUNT_BITS'(WINDOW) - n : n - COUNT_BITS'(WINDOW);
    endfunction

    assign error_lo     = distance(lo_now);
    assign error_hi     = distance(hi_now);
    assign pick_hi      = hi_now_valid && error_hi < error_lo;
    assign band_lo      = floor_step ? 4'd0 : band_step;
    assign chosen_now   = pick_hi ? hi_now : lo_now;
    assign chosen_error = {(pick_hi ? error_hi : error_lo), 1'b0};
    assign count_fail   = chosen_error > (COUNT_BITS + 1)'(BAND_STEP + 4);

    assign search_release = final_step && !need_floor;
    assign entering_run   = state != RUN && state_next == RUN;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    // A CAL restarts the search from LOAD in every state, so the newest
    // settings are loaded and the settling step runs whole before a count.
    always_comb begin
        state_next = state;
        if (new_cal && cfg_enable)
            state_next = LOAD;
        else if (new_cal || !cfg_enable)
            state_next = IDLE;
        else begin
            case (state)
                IDLE:
                    state_next = LOAD;
                LOAD:
                    state_next = SETTLE_STEP;
                SETTLE_STEP:
                    if (settle_end && release_only)
                        state_next = RUN;
                    else if (settle_end)
                        state_next = COUNT_STEP;
                COUNT_STEP:
                    if (window_end)
                        state_next = WAIT_STEP;
                WAIT_STEP:
                    if (step_done && search_release)
                        state_next = RUN;
                    else if (step_done)
                        state_next = SETTLE_STEP;
                default:
                    state_next = RUN;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            timer  <= '0;
            enable <= 1'b0;
            preset <= 1'b1;
            mark   <= 1'b0;
        end else begin
            state <= state_next;

            if (state_next != state || window_end)
                timer <= '0;
            else
                timer <= timer + 1'b1;

            // ENABLE and PRESET switch on the same edge
            enable <= state_next == RUN;
            preset <= state_next != RUN;

            // Each mark closes one window and opens the next
            if (settle_end || window_end || (step_done && search_release))
                mark <= ~mark;
        end
    end

    // ------------------------------------------------------------------------
    // Count arrival
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            awaiting    <= 1'b0;
            await_timer <= '0;
        end else begin
            if (new_cal || !cfg_enable)
                awaiting <= 1'b0;
            else if (window_end)
                awaiting <= 1'b1;
            else if (arrived)
                awaiting <= 1'b0;

            if (!awaiting || window_end)
                await_timer <= '0;
            else
                await_timer <= await_timer + 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Band, divide ratio and trim
    // ------------------------------------------------------------------------

    // Settings load only with ENABLE low, in IDLE and at the end of LOAD, one
    // cycle after ENABLE has fallen. A write while the loop runs waits for the
    // next CAL or enable.
    logic loading;

    assign loading = (state == IDLE || state == LOAD) && !new_cal;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band <= BAND_RESET;
            nsel <= NSEL_RESET;
            trim <= TRIM_RESET;
        end else begin
            if (loading) begin
                nsel <= cfg_nsel;
                trim <= cfg_trim;
            end

            if (loading && cfg_manual)
                band <= cfg_band;
            else if (state == LOAD && !new_cal && !release_only)
                band <= 4'd8;
            else if (step_done && !new_cal) begin
                if (need_floor)
                    band <= 4'd0;
                else if (final_step)
                    band <= band_lo + {3'd0, pick_hi};
                else
                    band <= band_step;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Search registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_only <= 1'b0;
            floor_step   <= 1'b0;
            bit_index    <= 2'd3;
            lo_valid     <= 1'b0;
            hi_valid     <= 1'b0;
            count_lo     <= '0;
            count_hi     <= '0;
            chosen_count <= '0;
        end else begin
            if (new_cal) begin
                release_only <= cfg_manual;
                floor_step   <= 1'b0;
                bit_index    <= 2'd3;
                lo_valid     <= 1'b0;
                hi_valid     <= 1'b0;
            end else if (state == IDLE) begin
                release_only <= 1'b1;
            end else if (step_done) begin
                lo_valid <= lo_now_valid;
                hi_valid <= hi_now_valid;
                count_lo <= lo_now;
                count_hi <= hi_now;
                if (need_floor)
                    floor_step <= 1'b1;
                else if (!final_step)
                    bit_index <= bit_index - 2'd1;
                if (search_release)
                    chosen_count <= chosen_now;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Lock detection
    // ------------------------------------------------------------------------

    logic [SUM_BITS-1:0]         sum;
    logic                        sum_tight;
    logic                        sum_loose;
    logic                        run_count;
    logic                        settings_match;
    logic                        lock_now;
    logic signed [SLIP_BITS-1:0] slip_next;
    logic                        slip_out;

    assign sum = SUM_BITS'(value) + SUM_BITS'(history[0]) + SUM_BITS'(history[1])
               + SUM_BITS'(history[2]);
    assign sum_tight = sum >= SUM_BITS'(4 * WINDOW - 1) && sum <= SUM_BITS'(4 * WINDOW + 1);
    assign sum_loose = sum >= SUM_BITS'(4 * WINDOW - 2) && sum <= SUM_BITS'(4 * WINDOW + 2);
    assign run_count = state == RUN && state_next == RUN && arrived && !new_settings;

    // Lock is judged only at the settings written
    assign settings_match = nsel == cfg_nsel && (!cfg_manual || band == cfg_band);
    assign lock_now       = filled == 3'd3 && sum_tight && settings_match && !lost;

    // The windows are contiguous, so the running sum of count minus W stays
    // within one of the cycles slipped since the first locked window.
    assign slip_next = slip + SLIP_BITS'(signed'({1'b0, value})) - SLIP_BITS'(WINDOW);
    assign slip_out  = slip_next > SLIP_BITS'(2) || slip_next < -SLIP_BITS'(2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history[0]   <= '0;
            history[1]   <= '0;
            history[2]   <= '0;
            filled       <= '0;
            lock_windows <= '0;
            watch_lock   <= 1'b0;
            searching    <= 1'b0;
            cal_id       <= 1'b0;
            settings_id  <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
            locked       <= 1'b0;
            lost         <= 1'b0;
            slip         <= '0;
        end else begin
            settings_id <= cfg_settings_id;

            if (new_cal) begin
                cal_id     <= cfg_cal_id;
                searching  <= cfg_enable;
                cal_done   <= 1'b0;
                cal_fail   <= 1'b0;
                watch_lock <= 1'b0;
            end else if (!cfg_enable) begin
                searching  <= 1'b0;
                watch_lock <= 1'b0;
            end else if (entering_run) begin
                searching    <= 1'b0;
                watch_lock   <= searching;
                lock_windows <= '0;
                if (searching)
                    cal_done <= 1'b1;
                if (search_release && count_fail)
                    cal_fail <= 1'b1;
            end

            // LOST holds LOCKED low until the next CAL or enable
            if (new_cal || !cfg_enable)
                lost <= 1'b0;

            // The echo of a settings change leaves with the lock judged
            // afresh, so no flag from before the change reaches LOCK.
            if (state_next != RUN || new_settings) begin
                locked <= 1'b0;
                filled <= '0;
            end else if (!settings_match) begin
                locked <= 1'b0;
            end

            if (run_count) begin
                history[2] <= history[1];
                history[1] <= history[0];
                history[0] <= value;
                if (filled != 3'd3)
                    filled <= filled + 1'b1;

                if (!locked && lock_now) begin
                    locked     <= 1'b1;
                    slip       <= '0;
                    watch_lock <= 1'b0;
                end else if (locked && settings_match) begin
                    slip <= slip_next;
                    if (!sum_loose || slip_out) begin
                        locked <= 1'b0;
                        lost   <= 1'b1;
                    end
                end

                if (watch_lock && !lock_now) begin
                    lock_windows <= lock_windows + 1'b1;
                    if (lock_windows == 9'(LOCK_WINDOWS - 1)) begin
                        cal_fail   <= 1'b1;
                        watch_lock <= 1'b0;
                    end
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Reference watchdog toggle
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_divider <= '0;
            ref_toggle  <= 1'b0;
        end else begin
            ref_divider <= ref_divider + 1'b1;
            if (ref_divider == 3'd7)
                ref_toggle <= ~ref_toggle;
        end
    end

endmodule
