// ============================================================================
// surlock_ctrl_tb.sv   Self-checking testbench of the control logic
// ============================================================================

`timescale 1ns/1fs

module surlock_ctrl_tb;

    import surlock_pkg::*;

    localparam int WINDOW = 64;

    // Results and hold time of the bring-up code (sw/bringup.h)
    localparam int  BRINGUP_OK          = 0;
    localparam int  BRINGUP_ERR_CAL     = -3;
    localparam int  BRINGUP_ERR_REF     = -4;
    localparam int  BRINGUP_ERR_TIMEOUT = -5;
    localparam int  BRINGUP_ERR_LOST    = -6;
    localparam real BRINGUP_HOLD_NS     = 10600.0;

    logic REF;
    logic FB;
    logic PRESETN = 1'b0;

    `include "surlock_ctrl_ports.svh"

    loop_model model (
        .REF    (REF),
        .FB     (FB),
        .ENABLE (ENABLE),
        .PRESET (PRESET),
        .BAND   (BAND),
        .NSEL   (NSEL)
    );

    // ------------------------------------------------------------------------
    // Bus clock
    // ------------------------------------------------------------------------

    real pclk_mhz   = 50.0;
    real pclk_delay = 0.0;

    // A case moves PCLK against REF by setting pclk_delay, which stretches
    // the next high phase once.
    initial begin
        #3.7;
        forever begin
            #(500.0 / pclk_mhz) PCLK = ~PCLK;
            if (PCLK && pclk_delay > 0.0) begin
                #(pclk_delay);
                pclk_delay = 0.0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int    failures      = 0;
    int    cases         = 0;
    int    case_failures = 0;
    string case_name     = "reset";

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_failures++;
            $display("FAIL %s: %s at %0.3f us", case_name, what, $realtime / 1000.0);
        end
    endtask

    task automatic start_case(input string name);
        case_name     = name;
        case_failures = 0;
        cases++;
    endtask

    task automatic end_case(input string detail);
        $display("case %-34s %s  %s", case_name, case_failures == 0 ? "pass" : "FAIL", detail);
    endtask

    // ------------------------------------------------------------------------
    // APB master
    // ------------------------------------------------------------------------

    logic bus_error;

    task automatic apb_transfer(input logic write, input logic [3:0] addr, input logic [15:0] write_data,
                                output logic [15:0] read_data);
        @(posedge PCLK);
        PSEL    <= 1'b1;
        PWRITE  <= write;
        PADDR   <= addr;
        if (write)
            PWDATA <= write_data;
        PENABLE <= 1'b0;
        @(posedge PCLK);
        PENABLE <= 1'b1;
        @(posedge PCLK);
        check(PREADY === 1'b1, write ? "PREADY not high on a write" : "PREADY not high on a read");
        if (!write)
            check(!$isunknown(PRDATA), "PRDATA unknown");
        check(!$isunknown(PSLVERR), write ? "PSLVERR unknown on a write" : "PSLVERR unknown on a read");
        read_data = PRDATA;
        bus_error = PSLVERR;
        PSEL    <= 1'b0;
        PENABLE <= 1'b0;
        PWRITE  <= 1'b0;
    endtask

    task automatic apb_write(input logic [3:0] addr, input logic [15:0] data);
        logic [15:0] ignored;
        apb_transfer(1'b1, addr, data, ignored);
    endtask

    task automatic apb_read(input logic [3:0] addr, output logic [15:0] data);
        apb_transfer(1'b0, addr, '0, data);
    endtask

    // A write whose setup phase starts at once, so a call right after
    // another write follows it at the shortest spacing. apb_idle ends a run.
    task automatic apb_write_next(input logic [3:0] addr, input logic [15:0] data);
        PSEL    <= 1'b1;
        PWRITE  <= 1'b1;
        PADDR   <= addr;
        PWDATA  <= data;
        PENABLE <= 1'b0;
        @(posedge PCLK);
        PENABLE <= 1'b1;
        @(posedge PCLK);
        check(PSLVERR === 1'b0, "write of a run refused");
    endtask

    task automatic apb_idle(input int cycles);
        PSEL    <= 1'b0;
        PENABLE <= 1'b0;
        PWRITE  <= 1'b0;
        repeat (cycles) @(posedge PCLK);
    endtask

    // Two writes with the given number of idle cycles between them
    task automatic apb_write_pair(input logic [3:0] first_addr, input logic [15:0] first_data,
                                  input logic [3:0] second_addr, input logic [15:0] second_data,
                                  input int idle);
        @(posedge PCLK);
        apb_write_next(first_addr, first_data);
        if (idle > 0)
            apb_idle(idle);
        apb_write_next(second_addr, second_data);
        apb_idle(0);
    endtask

    // Polls STATUS until the given bit is set or the time runs out
    task automatic poll(input int bit_index, input real limit_us, output logic [15:0] status,
                        output real waited_us);
        real start;
        start = $realtime;
        do
            apb_read(ADDR_STATUS, status);
        while (!status[bit_index] && $realtime - start < limit_us * 1000.0);
        waited_us = ($realtime - start) / 1000.0;
    endtask

    // STATUS polled by the rule of the bring-up code: success once LOCKED
    // has been read for the hold time without LOST, an error on REF_LOST,
    // CAL_FAIL or LOST, and a time-out at the limit.
    task automatic bringup_poll(input real limit_us, output int code, output real waited_us);
        logic [15:0] status;
        real         start;
        real         held;
        bit          seen;
        bit          decided;
        start   = $realtime;
        seen    = 1'b0;
        decided = 1'b0;
        held    = 0.0;
        code    = BRINGUP_ERR_TIMEOUT;
        while (!decided && $realtime - start < limit_us * 1000.0) begin
            apb_read(ADDR_STATUS, status);
            decided = 1'b1;
            if (status[STATUS_REF_LOST])
                code = BRINGUP_ERR_REF;
            else if (status[STATUS_CAL_FAIL])
                code = BRINGUP_ERR_CAL;
            else if (status[STATUS_LOST])
                code = BRINGUP_ERR_LOST;
            else if (!status[STATUS_LOCKED]) begin
                seen    = 1'b0;
                decided = 1'b0;
            end else if (!seen) begin
                seen    = 1'b1;
                held    = $realtime;
                decided = 1'b0;
            end else if ($realtime - held >= BRINGUP_HOLD_NS)
                code = BRINGUP_OK;
            else
                decided = 1'b0;
        end
        waited_us = ($realtime - start) / 1000.0;
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    task automatic reset_all(input real bus_mhz);
        PRESETN            = 1'b0;
        pclk_mhz           = bus_mhz;
        model.scale        = 1.0;
        model.ref_ppm      = 0.0;
        model.ref_running  = 1'b1;
        model.fb_running   = 1'b1;
        model.slipping     = 1'b0;
        model.slip_per_256 = 2.1;
        #100;
        PRESETN = 1'b1;
        #200;
    endtask

    // Writes DIVIDE and CAL, then waits for LOCKED or CAL_FAIL
    task automatic calibrate(input logic [1:0] nsel, input real limit_us,
                             output logic [15:0] status, output real lock_us);
        real start;
        real waited;
        apb_write(ADDR_DIVIDE, {14'd0, nsel});
        start = $realtime;
        apb_write(ADDR_CTRL, 16'h0003);
        poll(STATUS_CAL_DONE, 10.0, status, waited);
        if (!status[STATUS_CAL_FAIL])
            poll(STATUS_LOCKED, limit_us - waited, status, waited);
        lock_us = ($realtime - start) / 1000.0;
    endtask

    function automatic int ratio(input logic [1:0] nsel);
        return nsel == 2'd0 ? 24 : nsel == 2'd1 ? 28 : 32;
    endfunction

    function automatic real band_error(input int b, input real target_ghz);
        real f;
        f = model.scale * model.band_ghz[b];
        return f > target_ghz ? f / target_ghz - 1.0 : 1.0 - f / target_ghz;
    endfunction

    // The search may choose either of two bands that count within one of
    // each other, so the chosen band's error may exceed the best by 1.5 counts.
    task automatic check_band(input real target_ghz);
        real best;
        best = 1.0;
        for (int b = 0; b < 16; b++)
            if (band_error(b, target_ghz) < best)
                best = band_error(b, target_ghz);
        check(band_error(BAND, target_ghz) <= best + 1.5 / WINDOW,
              $sformatf("band %0d chosen, not the nearest", BAND));
    endtask

    // Searches for 2.8 GHz on a scaled band table and expects one of two bands
    task automatic band_case(input string name, input real scale, input logic [3:0] first,
                             input logic [3:0] second);
        logic [15:0] status;
        logic [15:0] count;
        real         lock_us;
        string       expected;
        start_case(name);
        reset_all(50.0);
        model.scale = scale;
        calibrate(2'd1, 20.0, status, lock_us);
        check(status[STATUS_LOCKED] && !status[STATUS_CAL_FAIL], "no lock");
        if (first == second)
            expected = $sformatf("%0d", first);
        else
            expected = $sformatf("%0d or %0d", first, second);
        check(BAND === first || BAND === second, $sformatf("band %0d chosen, not %s", BAND, expected));
        apb_read(ADDR_COUNT, count);
        end_case($sformatf("band %0d  count %0d  lock after %0.2f us", BAND, count, lock_us));
    endtask

    task automatic check_locked_pins(input logic [1:0] nsel);
        logic [15:0] data;
        check(LOCK === 1'b1, "LOCK pin low while locked");
        check(ENABLE === 1'b1 && PRESET === 1'b0, "loop not released");
        check(NSEL === nsel, "NSEL pin differs from DIVIDE");
        apb_read(ADDR_BAND, data);
        check(data[3:0] === BAND, "BAND register differs from the pin");
    endtask

    // Returns 1 ns after the REF edge that closes a window. The sequencer is
    // sampled on the falling edge, where nothing moves.
    task automatic window_boundary();
        do
            @(negedge REF);
        while (!dut.u_search.window_end);
        @(posedge REF);
        #1;
    endtask

    // Stops REF low just after a window has closed, so the window that spans
    // the stop still has most of its cycles to run when REF returns.
    task automatic stop_reference();
        window_boundary();
        model.ref_running = 1'b0;
    endtask

    // A write of 1 clears REF_LOST only once REF toggles again
    task automatic clear_ref_lost(output logic [15:0] status);
        real begun;
        begun = $realtime;
        do begin
            apb_write(ADDR_STATUS, 16'h0010);
            apb_read(ADDR_STATUS, status);
        end while (status[STATUS_REF_LOST] && $realtime - begun < 2000.0);
        check(!status[STATUS_REF_LOST], "REF_LOST not cleared after REF returned");
    endtask

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    logic       enable_last  = 1'b0;
    logic [1:0] nsel_last    = 2'd0;
    logic [2:0] trim_last    = 3'b100;
    logic [3:0] band_last    = 4'd8;
    int         lock_rises   = 0;
    int         lock_falls   = 0;
    int         nsel_changes = 0;

    // Values read here are those of the cycle before the edge. The checks
    // are called only on a miss, to keep the long runs fast.
    always @(posedge REF) begin
        if (PRESETN) begin
            if (PRESET !== ~ENABLE)
                check(1'b0, "PRESET is not the complement of ENABLE");
            if (NSEL === 2'd3)
                check(1'b0, "NSEL pin at 3");
            if (NSEL !== nsel_last && (enable_last || ENABLE))
                check(1'b0, "NSEL changed while ENABLE was high");
            if (TRIM !== trim_last && (enable_last || ENABLE))
                check(1'b0, "TRIM changed while ENABLE was high");
            if (BAND !== band_last && enable_last)
                check(1'b0, "BAND changed under the running loop");
            if (NSEL !== nsel_last)
                nsel_changes++;
        end
        enable_last = ENABLE;
        nsel_last   = NSEL;
        trim_last   = TRIM;
        band_last   = BAND;
    end

    // Where each CAL meets the sequencer, and whether each CAL write came
    // before the previous one was echoed
    search_state_t cal_state;
    int            cal_arrivals      = 0;
    int            cal_writes        = 0;
    int            cal_writes_early  = 0;
    real           cal_write_ns;

    always @(posedge REF) begin
        if (dut.u_search.new_cal) begin
            cal_arrivals++;
            cal_state = dut.u_search.state;
        end
    end

    always @(posedge PCLK) begin
        if (dut.u_regs.cal_write) begin
            cal_writes++;
            cal_write_ns = $realtime;
            if (dut.u_regs.cal_unechoed)
                cal_writes_early++;
        end
    end

    always @(posedge LOCK) lock_rises++;
    always @(negedge LOCK) lock_falls++;

    always @(PREADY) if (PRESETN && PREADY !== 1'b1) check(1'b0, "PREADY fell");

    // LOCK against the loop: never with PRESET high, never while REF is
    // stopped past the watchdog's 64 PCLK cycles, and never before four
    // windows have passed since the loop was released, REF returned or the
    // case restarted the loop.
    real restart_ns     = 0.0;
    real ref_stopped_ns = 0.0;
    int  preset_rises   = 0;
    bit  lock_without_reference;

    always @(LOCK or PRESET)
        if (PRESETN && LOCK === 1'b1 && PRESET === 1'b1)
            check(1'b0, "LOCK high while PRESET is high");

    always @(posedge ENABLE) restart_ns = $realtime;
    always @(posedge PRESET) preset_rises++;

    always @(model.ref_running) begin
        if (model.ref_running)
            restart_ns = $realtime;
        else
            ref_stopped_ns = $realtime;
        lock_without_reference = 1'b0;
    end

    always @(posedge LOCK) begin
        if (!model.ref_running)
            check(1'b0, "LOCK rose while REF is stopped");
        if ($realtime - restart_ns < 4 * WINDOW * 10.0 * 0.999)
            check(1'b0, $sformatf("LOCK rose %0.0f ns after the loop restarted, before a new lock",
                                  $realtime - restart_ns));
    end

    always @(posedge PCLK)
        if (!model.ref_running && LOCK === 1'b1 && !lock_without_reference
            && $realtime - ref_stopped_ns > 68 * 1000.0 / pclk_mhz) begin
            lock_without_reference = 1'b1;
            check(1'b0, "LOCK high without a reference");
        end

    // Settings carried by each CAL's arrival and loaded by each LOAD cycle
    int arrival_nsel [$];
    int load_nsel    [$];

    always @(posedge REF) begin
        if (dut.u_search.new_cal)
            arrival_nsel.push_back(int'(dut.u_search.cfg_nsel));
        else if (dut.u_search.state == LOAD)
            load_nsel.push_back(int'(dut.u_search.cfg_nsel));
    end

    // Whether each DIVIDE write came after a CAL had reached the sequencer
    // and before its echo
    int  divide_writes_early = 0;
    real divide_write_ns;

    always @(posedge PCLK) begin
        if (dut.u_regs.write && PADDR == ADDR_DIVIDE)
            divide_write_ns = $realtime;
        if (dut.u_regs.write && PADDR == ADDR_DIVIDE && dut.u_regs.cal_unechoed
            && dut.u_search.cal_id == dut.u_regs.word_cal_id)
            divide_writes_early++;
    end

    // Largest slip count seen while locked, and the time of the last loss
    int  slip_largest = 0;
    real lost_ns      = 0.0;

    always @(posedge REF)
        if (dut.u_search.locked && (dut.u_search.slip > slip_largest || -dut.u_search.slip > slip_largest))
            slip_largest = dut.u_search.slip > 0 ? int'(dut.u_search.slip) : -int'(dut.u_search.slip);

    always @(posedge dut.u_search.lost) lost_ns = $realtime;

    // The whole bench takes about 5.4 ms of simulated time
    initial begin
        #8.0e6;
        $fatal(1, "bench still running after 8 ms");
    end

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    logic [15:0] status;
    logic [15:0] data;
    real         lock_us;
    real         waited_us;
    real         start;
    real         cycles;
    int          rises;
    int          falls;
    int          writes;
    int          reads;
    real         writes_ns;
    real         watchdog_mhz [3] = '{25.0, 50.0, 100.0};
    real         watchdog_ppm [3] = '{200.0, -200.0, 200.0};
    real         poll_mhz     [2] = '{25.0, 100.0};
    real         slip_rates   [2] = '{2.1, 2.5};
    real         slow_slips   [2] = '{1.0, 0.25};
    real         slip_cycles;
    real         lost_us;
    int          code;
    int          changes;
    int          arrivals;
    int          loads;
    int          divides;
    int          presets;
    int          reads_locked;
    int          offsets_lost;
    real         window_ns;
    real         offset_first;
    real         offset_last;
    logic [2:0]  trim_new;
    int          toggle_gaps  [7] = '{0, 1, 2, 3, 4, 6, 8};
    real         pclk_sweep   [3] = '{25.0, 50.0, 100.0};
    int          early;
    logic [3:0]  found;

    initial begin
        // Registers and error responses
        start_case("registers");
        reset_all(50.0);
        check(BAND === 4'd8 && TRIM === 3'b100 && NSEL === 2'd0, "pins not at reset values");
        check(ENABLE === 1'b0 && PRESET === 1'b1 && LOCK === 1'b0, "loop pins not at reset values");
        apb_read(ADDR_CTRL, data);   check(data === 16'h0000, "CTRL reset value");
        apb_read(ADDR_DIVIDE, data); check(data === 16'h0000, "DIVIDE reset value");
        apb_read(ADDR_BAND, data);  check(data === 16'h0008, "BAND reset value");
        apb_read(ADDR_TRIM, data);  check(data === 16'h0004, "TRIM reset value");
        apb_read(ADDR_STATUS, data); check(data === 16'h0000, "STATUS reset value");
        apb_read(ADDR_COUNT, data);  check(data === 16'h0000 && !bus_error, "COUNT reset value");
        apb_write(ADDR_TRIM, 16'hffff);
        check(!bus_error, "TRIM write refused");
        apb_read(ADDR_TRIM, data);  check(data === 16'h0007, "TRIM reads other than its three bits");
        apb_write(ADDR_DIVIDE, 16'h0002);
        check(!bus_error, "DIVIDE = 2 refused");
        apb_write(ADDR_DIVIDE, 16'h0003);
        check(bus_error, "DIVIDE = 3 not refused");
        apb_read(ADDR_DIVIDE, data); check(data === 16'h0002, "DIVIDE changed by a refused write");
        for (int a = 6; a < 16; a++) begin
            apb_read(4'(a), data);
            check(bus_error && data === 16'h0000, $sformatf("read of address %0d not refused", a));
            apb_write(4'(a), 16'hffff);
            check(bus_error, $sformatf("write of address %0d not refused", a));
        end
        repeat (20) @(posedge REF);
        check(NSEL === 2'd2 && TRIM === 3'd7, "NSEL or TRIM not applied while the loop is disabled");
        apb_write(ADDR_CTRL, 16'h0002);
        repeat (40) @(posedge REF);
        apb_read(ADDR_CTRL, data);
        check(data === 16'h0000, "CAL without ENABLE still pending");
        apb_read(ADDR_STATUS, data);
        check(data === 16'h0000 && ENABLE === 1'b0 && PRESET === 1'b1, "CAL without ENABLE ran");
        end_case("");

        // Lock at each ratio
        for (int n = 0; n < 3; n++) begin
            start_case($sformatf("lock_n%0d", ratio(2'(n))));
            reset_all(50.0);
            calibrate(2'(n), 20.0, status, lock_us);
            check(status[STATUS_CAL_DONE] && !status[STATUS_CAL_FAIL], "calibration failed");
            check(status[STATUS_LOCKED], "no lock within 20 us");
            check_locked_pins(2'(n));
            check_band(ratio(2'(n)) * 0.1);
            apb_read(ADDR_COUNT, data);
            check(data >= WINDOW - 4 && data <= WINDOW + 4, $sformatf("count %0d off the window", data));
            end_case($sformatf("band %0d  count %0d  lock after %0.2f us", BAND, data, lock_us));
        end

        // Relock from 2.4 to 3.2 GHz
        start_case("relock_2g4_3g2");
        reset_all(50.0);
        calibrate(2'd0, 20.0, status, lock_us);
        check(status[STATUS_LOCKED], "no lock at 2.4 GHz");
        calibrate(2'd2, 20.0, status, lock_us);
        check(status[STATUS_LOCKED] && !status[STATUS_CAL_FAIL], "no relock at 3.2 GHz");
        check(lock_us <= 10.0, "relock over 10 us");
        check_locked_pins(2'd2);
        check_band(3.2);
        end_case($sformatf("band %0d  relock after %0.2f us", BAND, lock_us));

        // Target outside every band
        start_case("outside_every_band");
        reset_all(50.0);
        model.scale = 0.6;
        rises = lock_rises;
        calibrate(2'd1, 20.0, status, lock_us);
        check(status[STATUS_CAL_DONE] && status[STATUS_CAL_FAIL], "CAL_FAIL not set");
        apb_read(ADDR_COUNT, data);
        check(BAND === 4'd15, "search did not end at the top band");
        check(data < WINDOW - 4, $sformatf("count %0d within the bound", data));
        repeat (2000) @(posedge REF);
        apb_read(ADDR_STATUS, status);
        check(!status[STATUS_LOCKED] && lock_rises == rises, "locked outside every band");
        end_case($sformatf("band %0d  count %0d", BAND, data));

        // Feedback dead from reset on
        start_case("feedback_stopped");
        reset_all(50.0);
        model.fb_running = 1'b0;
        calibrate(2'd1, 20.0, status, lock_us);
        apb_read(ADDR_COUNT, data);
        check(status[STATUS_CAL_DONE] && status[STATUS_CAL_FAIL], "CAL_FAIL not set without feedback");
        check(data === 16'h0000 && BAND === 4'd15, "search without feedback not at band 15, count 0");
        check(lock_us < 6.0, $sformatf("search without feedback took %0.2f us", lock_us));
        end_case($sformatf("band %0d  count %0d  CAL_FAIL after %0.2f us", BAND, data, lock_us));

        // Target just below a band, between the widest-spaced bands, above the top band
        band_case("just_below_band", 2.8 * 1.005 / model.band_ghz[7], 4'd7, 4'd7);
        band_case("between_bands", 2.8 / $sqrt(model.band_ghz[0] * model.band_ghz[1]), 4'd0, 4'd1);
        band_case("top_band", 2.8 * 0.98 / model.band_ghz[15], 4'd15, 4'd15);

        // Manual band
        start_case("manual_band");
        reset_all(50.0);
        apb_write(ADDR_DIVIDE, 16'h0001);
        apb_write(ADDR_BAND, 16'h0006);
        apb_write(ADDR_CTRL, 16'h0005);
        poll(STATUS_LOCKED, 20.0, status, lock_us);
        check(status[STATUS_LOCKED] && !status[STATUS_CAL_DONE], "no lock in manual mode");
        check(BAND === 4'd6, "BAND pin differs from the written band");
        apb_read(ADDR_CTRL, data);
        check(data === 16'h0005, "CTRL readback in manual mode");
        apb_write(ADDR_TRIM, 16'h0002);
        repeat (50) @(posedge REF);
        check(TRIM === 3'b100, "TRIM applied while ENABLE high");
        apb_write(ADDR_CTRL, 16'h0000);
        repeat (20) @(posedge REF);
        check(TRIM === 3'b010 && ENABLE === 1'b0, "TRIM not applied after ENABLE fell");
        end_case($sformatf("lock after %0.2f us", lock_us));

        // Slipping loop: never locked, CAL_FAIL after 256 windows. Its four-window
        // sums fall 2 or 3 counts short of 4W, so the loss bound of 4W +-2 holds
        // some of them and only the lock bound of 4W +-1 refuses them.
        foreach (slip_rates[i]) begin
            start_case($sformatf("slipping_loop_%0.0f_%0.0f", $floor(slip_rates[i]), 10.0 * (slip_rates[i] - $floor(slip_rates[i]))));
            reset_all(50.0);
            model.slipping     = 1'b1;
            model.slip_per_256 = slip_rates[i];
            rises = lock_rises;
            apb_write(ADDR_DIVIDE, 16'h0001);
            apb_write(ADDR_CTRL, 16'h0003);
            poll(STATUS_CAL_FAIL, 200.0, status, lock_us);
            check(status[STATUS_CAL_FAIL], "CAL_FAIL not set after 256 windows");
            check(lock_us > 256 * 0.64, $sformatf("CAL_FAIL early, %0.1f us", lock_us));
            repeat (1000) @(posedge REF);
            apb_read(ADDR_STATUS, status);
            check(!status[STATUS_LOCKED] && lock_rises == rises, "slipping loop read as locked");
            check(!status[STATUS_LOST], "LOST set for a loop that never locked");
            end_case($sformatf("%0.1f slips in 256 cycles, CAL_FAIL after %0.1f us", slip_rates[i], lock_us));
        end

        // Loss of lock
        start_case("loss_of_lock");
        reset_all(50.0);
        calibrate(2'd1, 20.0, status, lock_us);
        check(status[STATUS_LOCKED], "no lock");
        model.slip_per_256 = 6.0;
        model.slipping     = 1'b1;
        poll(STATUS_LOST, 20.0, status, waited_us);
        check(status[STATUS_LOST] && !status[STATUS_LOCKED] && LOCK === 1'b0, "loss not flagged");
        model.slipping = 1'b0;
        apb_write(ADDR_STATUS, 16'h0008);
        apb_read(ADDR_STATUS, status);
        check(!status[STATUS_LOST], "LOST not cleared by writing 1");
        end_case($sformatf("LOST after %0.2f us", waited_us));

        // Reference removed during a bus access
        start_case("reference_loss");
        reset_all(50.0);
        calibrate(2'd1, 20.0, status, lock_us);
        check(status[STATUS_LOCKED], "no lock");
        @(posedge PCLK);
        PSEL    <= 1'b1;
        PWRITE  <= 1'b0;
        PADDR   <= ADDR_STATUS;
        @(posedge PCLK);
        model.ref_running = 1'b0;
        start = $realtime;
        PENABLE <= 1'b1;
        @(posedge PCLK);
        check(PREADY === 1'b1 && !$isunknown(PRDATA) && PRDATA[STATUS_LOCKED], "access during the loss");
        PSEL    <= 1'b0;
        PENABLE <= 1'b0;
        falls = lock_falls;
        fork
            wait (lock_falls != falls);
            #(80 * 1000.0 / pclk_mhz);
        join_any
        disable fork;
        cycles = ($realtime - start) * pclk_mhz / 1000.0;
        check(LOCK === 1'b0, "LOCK still high 80 PCLK cycles after the loss");
        check(cycles <= 68.0, $sformatf("loss flagged after %0.1f PCLK cycles", cycles));
        apb_read(ADDR_STATUS, status);
        check(status[STATUS_REF_LOST] && !status[STATUS_LOCKED], "REF_LOST not set");
        for (int a = 0; a < 6; a++)
            apb_read(4'(a), data);
        apb_write(ADDR_CTRL, 16'h0003);
        apb_read(ADDR_STATUS, status);
        check(!status[STATUS_REF_LOST] && !status[STATUS_LOCKED], "CAL did not clear the status");
        apb_read(ADDR_CTRL, data);
        check(data[1], "CAL not pending while REF is stopped");
        repeat (80) @(posedge PCLK);
        apb_read(ADDR_STATUS, status);
        check(status[STATUS_REF_LOST], "REF_LOST not set again after CAL");
        model.ref_running = 1'b1;
        poll(STATUS_CAL_DONE, 10.0, status, lock_us);
        apb_write(ADDR_STATUS, 16'h0010);
        poll(STATUS_LOCKED, 20.0, status, lock_us);
        check(status[STATUS_LOCKED] && !status[STATUS_REF_LOST] && LOCK === 1'b1, "no lock after REF returned");
        end_case($sformatf("flagged after %0.1f PCLK cycles", cycles));

        // Watchdog at three bus clocks, REF 200 ppm off
        foreach (watchdog_mhz[i]) begin
            start_case($sformatf("watchdog_pclk%0.0f", watchdog_mhz[i]));
            reset_all(watchdog_mhz[i]);
            model.ref_ppm = watchdog_ppm[i];
            calibrate(2'd1, 20.0, status, lock_us);
            check(status[STATUS_LOCKED], "no lock");
            falls = lock_falls;
            repeat (100000) @(posedge REF);
            apb_read(ADDR_STATUS, status);
            check(!status[STATUS_REF_LOST], "false REF_LOST");
            check(status[STATUS_LOCKED] && !status[STATUS_LOST] && lock_falls == falls, "lock lost");
            end_case($sformatf("REF %+0.0f ppm, 100000 cycles", watchdog_ppm[i]));
        end

        // Poll right after CAL
        foreach (poll_mhz[i]) begin
            start_case($sformatf("poll_after_cal_pclk%0.0f", poll_mhz[i]));
            reset_all(poll_mhz[i]);
            calibrate(2'd1, 20.0, status, lock_us);
            check(status[STATUS_LOCKED] && status[STATUS_CAL_DONE], "no lock");
            apb_write(ADDR_CTRL, 16'h0003);
            start = $realtime;
            apb_read(ADDR_CTRL, data);
            check(data[1], "CAL not read back after the write");
            fork
                begin
                    #1000;
                    check(ENABLE === 1'b0 && PRESET === 1'b1, "loop not held in preset during the search");
                end
            join_none
            do begin
                apb_read(ADDR_STATUS, status);
                check(!status[STATUS_LOCKED], "old LOCKED seen after CAL");
                check(!status[STATUS_LOST] && !status[STATUS_CAL_FAIL], "old status seen after CAL");
                if ($realtime - start < 3000.0)
                    check(!status[STATUS_CAL_DONE], "CAL_DONE before the search could end");
            end while (!status[STATUS_CAL_DONE] && $realtime - start < 10000.0);
            poll(STATUS_LOCKED, 20.0, status, lock_us);
            check(status[STATUS_LOCKED], "no lock after the second CAL");
            end_case("");
        end

        // DIVIDE written while locked
        start_case("divide_while_locked");
        reset_all(25.0);
        calibrate(2'd0, 20.0, status, lock_us);
        check(status[STATUS_LOCKED], "no lock");
        apb_write(ADDR_DIVIDE, 16'h0002);
        #0.001;
        check(LOCK === 1'b0, "LOCK still high after the DIVIDE write");
        @(posedge REF);
        check(LOCK === 1'b0, "LOCK high at the next REF edge");
        apb_read(ADDR_STATUS, status);
        check(!status[STATUS_LOCKED], "LOCKED still set after the DIVIDE write");
        repeat (300) @(posedge REF);
        check(NSEL === 2'd0 && ENABLE === 1'b1, "NSEL changed while the loop runs");
        apb_write(ADDR_CTRL, 16'h0003);
        poll(STATUS_LOCKED, 20.0, status, lock_us);
        check(status[STATUS_LOCKED] && NSEL === 2'd2, "no lock at the new ratio");
        end_case("");

        // Slow slips after lock: LOST within three slips and held
        foreach (slow_slips[i]) begin
            slip_cycles = 256.0 / slow_slips[i];
            start_case($sformatf("slip_per_%0.0f_after_lock", slip_cycles));
            reset_all(50.0);
            calibrate(2'd1, 20.0, status, lock_us);
            check(status[STATUS_LOCKED], "no lock");
            model.slip_per_256 = slow_slips[i];
            model.slipping     = 1'b1;
            falls = lock_falls;
            start = $realtime;
            poll(STATUS_LOST, 4.0 * slip_cycles / 100.0, status, lost_us);
            check(status[STATUS_LOST] && !status[STATUS_LOCKED] && LOCK === 1'b0, "loss not flagged");
            check(lost_us <= (3.0 * slip_cycles + WINDOW) / 100.0 + 0.5,
                  $sformatf("LOST after %0.2f us, later than three slips", lost_us));
            check(lost_us >= (2.0 * slip_cycles - WINDOW) / 100.0,
                  $sformatf("LOST after %0.2f us, before two slips", lost_us));

            // Every STATUS read from the loss on gives the bring-up code its LOST
            // error. At one slip in 256 cycles the loss also comes inside the
            // hold, so a bring-up polling from the lock returns the error.
            bringup_poll(1.0, code, waited_us);
            check(code == BRINGUP_ERR_LOST, $sformatf("bring-up rule returned %0d after the loss", code));
            if (slip_cycles < 400.0)
                check((lost_us + 0.2) * 1000.0 < BRINGUP_HOLD_NS, "loss after the bring-up hold");

            // Lock held low after the loop recovers, and LOST cleared
            model.slipping = 1'b0;
            rises = lock_rises;
            repeat (40 * WINDOW) @(posedge REF);
            apb_read(ADDR_STATUS, status);
            check(status[STATUS_LOST] && !status[STATUS_LOCKED], "LOST not held after the loop recovered");
            apb_write(ADDR_STATUS, 16'h0008);
            repeat (8 * WINDOW) @(posedge REF);
            apb_read(ADDR_STATUS, status);
            check(!status[STATUS_LOST] && !status[STATUS_LOCKED], "LOCKED back after LOST was cleared");
            check(LOCK === 1'b0 && lock_rises == rises && lock_falls == falls + 1, "LOCK rose again after the loss");

            // The next enable or CAL locks again, judged by the bring-up rule
            if (i == 0) begin
                apb_write(ADDR_CTRL, 16'h0000);
                repeat (10) @(posedge REF);
                apb_write(ADDR_CTRL, 16'h0001);
            end else
                apb_write(ADDR_CTRL, 16'h0003);
            bringup_poll(30.0, code, waited_us);
            if (i == 0)
                check(code == BRINGUP_OK && LOCK === 1'b1, $sformatf("bring-up rule returned %0d after the next enable", code));
            else
                check(code == BRINGUP_OK && LOCK === 1'b1, $sformatf("bring-up rule returned %0d after the next CAL", code));
            end_case($sformatf("LOST after %0.2f us, %0.1f slip periods, relock held after %0.2f us",
                               lost_us, lost_us * 100.0 / slip_cycles, waited_us));
        end

        // TRIM written while locked waits for the next CAL
        start_case("trim_while_locked");
        reset_all(50.0);
        calibrate(2'd1, 20.0, status, lock_us);
        check(status[STATUS_LOCKED] && !status[STATUS_PENDING], "no lock");
        falls = lock_falls;
        apb_write(ADDR_TRIM, 16'h0002);
        repeat (5 * WINDOW) @(posedge REF);
        apb_read(ADDR_STATUS, status);
        check(status[STATUS_LOCKED] && LOCK === 1'b1 && lock_falls == falls, "lock lost after a TRIM write");
        check(status[STATUS_PENDING], "PENDING not set for a waiting TRIM");
        check(TRIM === 3'b100, "TRIM applied while the loop runs");
        apb_write(ADDR_CTRL, 16'h0003);
        poll(STATUS_LOCKED, 20.0, status, lock_us);
        check(status[STATUS_LOCKED] && !status[STATUS_PENDING] && TRIM === 3'b010, "TRIM not applied by the next CAL");
        end_case($sformatf("lock after %0.2f us", lock_us));

        // DIVIDE, CAL, DIVIDE, CAL within 200 ns. The second pair starts when
        // the word with the first CAL leaves the REF side's synchroniser, two
        // REF cycles before the sequencer takes it. At 100 MHz its DIVIDE then
        // lands after that CAL has reached the sequencer (the first search
        // loads 28), and its CAL one PCLK cycle before the echo.
        start_case("divide_cal_divide_cal");
        reset_all(100.0);
        calibrate(2'd0, 20.0, status, lock_us);
        check(status[STATUS_LOCKED], "no lock at 2.4 GHz");
        writes   = cal_writes;
        early    = cal_writes_early;
        arrivals = cal_arrivals;
        loads    = load_nsel.size();
        divides  = divide_writes_early;
        apb_write_pair(ADDR_DIVIDE, 16'h0001, ADDR_CTRL, 16'h0003, 0);
        start = divide_write_ns;
        wait (dut.u_settings.hold[$bits(settings_t) - 1] == dut.u_regs.word_cal_id);
        @(dut.u_settings.request_seen);
        apb_write_pair(ADDR_DIVIDE, 16'h0002, ADDR_CTRL, 16'h0003, 0);
        writes_ns = cal_write_ns - start;
        check(writes_ns <= 200.0, $sformatf("four writes took %0.0f ns", writes_ns));
        check(divide_writes_early == divides + 1, "the second DIVIDE did not land between the first CAL's arrival and its echo");
        check(cal_writes == writes + 2 && cal_writes_early == early + 1,
              "the second CAL did not come before the first was echoed");
        poll(STATUS_CAL_DONE, 10.0, status, waited_us);
        poll(STATUS_LOCKED, 20.0, status, lock_us);
        check(arrival_nsel.size() == arrivals + 2, $sformatf("%0d CAL arrivals, not 2", arrival_nsel.size() - arrivals));
        if (arrival_nsel.size() >= arrivals + 2)
            check(arrival_nsel[arrivals] == 1 && arrival_nsel[arrivals + 1] == 2 && load_nsel.size() >= loads + 2
                  && load_nsel[loads] == 1 && load_nsel[loads + 1] == 2,
                  "the searches did not load 28, then 32");
        check(status[STATUS_LOCKED] && !status[STATUS_CAL_FAIL] && !status[STATUS_PENDING], "no lock after the second CAL");
        check_locked_pins(2'd2);
        check_band(3.2);
        end_case($sformatf("band %0d  four writes in %0.0f ns", BAND, writes_ns));

        // DIVIDE during acquisition, no CAL: never locked at the old ratio
        start_case("divide_in_acquisition");
        reset_all(50.0);
        apb_write(ADDR_DIVIDE, 16'h0000);
        apb_write(ADDR_CTRL, 16'h0003);
        poll(STATUS_CAL_DONE, 10.0, status, waited_us);
        check(status[STATUS_CAL_DONE] && !status[STATUS_LOCKED], "search not ended, or locked at once");
        rises = lock_rises;
        apb_write(ADDR_DIVIDE, 16'h0002);
        apb_read(ADDR_STATUS, status);
        check(status[STATUS_PENDING], "PENDING not set for a waiting DIVIDE");
        start = $realtime;
        reads = 0;
        do begin
            apb_read(ADDR_STATUS, status);
            reads += status[STATUS_LOCKED];
        end while ($realtime - start < 30000.0);
        check(reads == 0, $sformatf("LOCKED read %0d times at the old ratio", reads));
        check(LOCK === 1'b0 && lock_rises == rises, "LOCK rose at the old ratio");
        check(NSEL === 2'd0 && ENABLE === 1'b1 && status[STATUS_PENDING], "DIVIDE applied while the loop runs");
        apb_write(ADDR_CTRL, 16'h0003);
        poll(STATUS_LOCKED, 20.0, status, lock_us);
        check(status[STATUS_LOCKED] && !status[STATUS_PENDING], "no lock at the new ratio");
        check_locked_pins(2'd2);
        end_case($sformatf("lock at 3.2 GHz after %0.2f us", lock_us));

        // DIVIDE during a search: the search ends at the old ratio, no lock
        start_case("divide_in_search");
        reset_all(50.0);
        apb_write(ADDR_DIVIDE, 16'h0000);
        apb_write(ADDR_CTRL, 16'h0003);
        #1000;
        apb_read(ADDR_CTRL, data);
        check(data[CTRL_CAL] && PRESET === 1'b1, "search not running 1 us after CAL");
        rises   = lock_rises;
        changes = nsel_changes;
        apb_write(ADDR_DIVIDE, 16'h0002);
        poll(STATUS_CAL_DONE, 10.0, status, waited_us);
        check(status[STATUS_CAL_DONE] && !status[STATUS_CAL_FAIL], "search at the old ratio failed");
        check_band(2.4);
        found = BAND;
        repeat (20 * WINDOW) @(posedge REF);
        apb_read(ADDR_STATUS, status);
        check(!status[STATUS_LOCKED] && status[STATUS_PENDING] && LOCK === 1'b0 && lock_rises == rises,
              "locked at the old ratio");
        check(nsel_changes == changes && NSEL === 2'd0, "ratio changed during the search");
        apb_write(ADDR_CTRL, 16'h0003);
        poll(STATUS_LOCKED, 20.0, status, lock_us);
        check(status[STATUS_LOCKED], "no lock at the new ratio");
        check_locked_pins(2'd2);
        check_band(3.2);
        end_case($sformatf("band %0d at 2.4 GHz, band %0d at 3.2 GHz", found, BAND));

        // The same DIVIDE rewritten while locked
        start_case("divide_rewritten_locked");
        reset_all(50.0);
        calibrate(2'd1, 20.0, status, lock_us);
        check(status[STATUS_LOCKED], "no lock");
        falls = lock_falls;
        apb_write(ADDR_DIVIDE, 16'h0001);
        #0.001;
        check(LOCK === 1'b1, "LOCK fell on rewriting DIVIDE");
        repeat (5 * WINDOW) @(posedge REF);
        apb_read(ADDR_STATUS, status);
        check(status[STATUS_LOCKED] && !status[STATUS_PENDING] && lock_falls == falls, "lock lost on rewriting DIVIDE");
        end_case("");

        // CAL inside the settling step that follows ENABLE, at each ratio. The
        // loop is enabled at a ratio that takes the other decision on bit 3
        // (band 8 counts below W only at 32), so a count at the enabled ratio
        // ends in the wrong half of the bands.
        for (int n = 0; n < 3; n++) begin
            start_case($sformatf("cal_in_settle_n%0d", ratio(2'(n))));
            reset_all(100.0);
            apb_write(ADDR_DIVIDE, n == 2 ? 16'h0000 : 16'h0002);
            apb_write(ADDR_CTRL, 16'h0001);
            fork
                wait (dut.u_search.state == SETTLE_STEP);
                #1000;
            join_any
            disable fork;
            repeat (2) @(posedge REF);
            arrivals = cal_arrivals;
            apb_write(ADDR_DIVIDE, 16'(n));
            apb_write(ADDR_CTRL, 16'h0003);
            poll(STATUS_CAL_DONE, 10.0, status, waited_us);
            check(cal_arrivals == arrivals + 1 && cal_state == SETTLE_STEP, "CAL did not arrive in a settling step");
            check(status[STATUS_CAL_DONE] && !status[STATUS_CAL_FAIL], "calibration failed");
            poll(STATUS_LOCKED, 20.0, status, lock_us);
            check(status[STATUS_LOCKED], "no lock");
            check_locked_pins(2'(n));
            check_band(ratio(2'(n)) * 0.1);
            end_case($sformatf("band %0d  lock after %0.2f us", BAND, waited_us + lock_us));
        end

        // MANUAL written while locked: the band stays until the next CAL
        start_case("manual_while_locked");
        reset_all(50.0);
        calibrate(2'd1, 20.0, status, lock_us);
        check(status[STATUS_LOCKED], "no lock");
        found = BAND;
        falls = lock_falls;
        apb_write(ADDR_BAND, {12'd0, found - 4'd1});
        repeat (2 * WINDOW) @(posedge REF);
        apb_read(ADDR_STATUS, status);
        check(status[STATUS_LOCKED] && !status[STATUS_PENDING] && lock_falls == falls, "BAND write unlocked in search mode");
        apb_write(ADDR_CTRL, 16'h0005);
        #0.001;
        check(LOCK === 1'b0, "LOCK still high after the MANUAL write");
        repeat (5 * WINDOW) @(posedge REF);
        apb_read(ADDR_STATUS, status);
        check(!status[STATUS_LOCKED] && status[STATUS_PENDING] && LOCK === 1'b0, "locked at a band other than the written one");
        check(BAND === found && ENABLE === 1'b1, "band moved under the running loop");
        apb_write(ADDR_CTRL, 16'h0007);
        poll(STATUS_LOCKED, 20.0, status, lock_us);
        check(status[STATUS_LOCKED] && !status[STATUS_PENDING] && BAND === found - 4'd1, "no lock at the written band");
        end_case($sformatf("band %0d, then band %0d", found, BAND));

        // CTRL written 0 then 1 while locked, at the shortest APB spacing and
        // with idle cycles between. Each pair restarts the loop and applies a
        // TRIM written before it.
        foreach (pclk_sweep[i]) begin
            start_case($sformatf("enable_toggle_pclk%0.0f", pclk_sweep[i]));
            reset_all(pclk_sweep[i]);
            calibrate(2'd1, 20.0, status, lock_us);
            check(status[STATUS_LOCKED], "no lock");
            foreach (toggle_gaps[g]) begin
                trim_new = 3'(g + 5);
                apb_write(ADDR_TRIM, {13'd0, trim_new});
                presets = preset_rises;
                apb_write_pair(ADDR_CTRL, 16'h0000, ADDR_CTRL, 16'h0001, toggle_gaps[g]);
                restart_ns = $realtime;
                check(LOCK === 1'b0, $sformatf("LOCK high after CTRL 0 then 1, %0d idle cycles", toggle_gaps[g]));
                poll(STATUS_LOCKED, 10.0, status, lock_us);
                check(status[STATUS_LOCKED] && !status[STATUS_PENDING] && LOCK === 1'b1,
                      $sformatf("no lock after CTRL 0 then 1, %0d idle cycles", toggle_gaps[g]));
                check(preset_rises == presets + 1 && TRIM === trim_new,
                      $sformatf("CTRL 0 then 1 did not restart the loop, %0d idle cycles", toggle_gaps[g]));
            end

            // MANUAL set with the band in use, then CTRL 0 and 1, back to
            // back: the second and third writes come while the first crosses
            found = BAND;
            apb_write(ADDR_BAND, {12'd0, found});
            apb_write(ADDR_TRIM, 16'h0004);
            presets = preset_rises;
            @(posedge PCLK);
            apb_write_next(ADDR_CTRL, 16'h0005);
            apb_write_next(ADDR_CTRL, 16'h0004);
            apb_write_next(ADDR_CTRL, 16'h0005);
            apb_idle(0);
            restart_ns = $realtime;
            check(LOCK === 1'b0, "LOCK high after MANUAL, then CTRL 0 and 1");
            poll(STATUS_LOCKED, 10.0, status, lock_us);
            check(status[STATUS_LOCKED] && !status[STATUS_PENDING] && LOCK === 1'b1 && BAND === found,
                  "no lock in manual mode after MANUAL, then CTRL 0 and 1");
            check(preset_rises == presets + 1 && TRIM === 3'b100, "MANUAL, then CTRL 0 and 1 did not restart the loop");
            end_case($sformatf("%0d pairs, 0 to %0d idle cycles, and a run of three", $size(toggle_gaps),
                               toggle_gaps[$size(toggle_gaps) - 1]));
        end

        // REF stopped for 3 us while locked, then REF_LOST cleared: LOCK stays
        // low until the next CAL
        foreach (pclk_sweep[i]) begin
            start_case($sformatf("reference_stop_pclk%0.0f", pclk_sweep[i]));
            reset_all(pclk_sweep[i]);
            calibrate(2'd1, 20.0, status, lock_us);
            check(status[STATUS_LOCKED], "no lock");
            rises = lock_rises;
            stop_reference();
            #3000;
            apb_read(ADDR_STATUS, status);
            check(status[STATUS_REF_LOST] && !status[STATUS_LOCKED], "REF_LOST not set after 3 us");
            model.ref_running = 1'b1;
            clear_ref_lost(status);
            start        = $realtime;
            reads_locked = 0;
            do begin
                apb_read(ADDR_STATUS, status);
                reads_locked += status[STATUS_LOCKED];
            end while ($realtime - start < 8 * WINDOW * 10.0);
            check(reads_locked == 0 && lock_rises == rises, "LOCKED back after REF_LOST was cleared");
            check(status[STATUS_LOST], "LOST not set for the window that spans the stop");
            apb_write(ADDR_CTRL, 16'h0003);
            poll(STATUS_LOCKED, 20.0, status, lock_us);
            check(status[STATUS_LOCKED] && LOCK === 1'b1, "no lock after the next CAL");
            end_case($sformatf("lock %0.2f us after the CAL", lock_us));
        end

        // REF stopped, and CTRL written 0 then 1 before it returns: LOCK stays
        // low, and the loop restarts once REF is back
        foreach (pclk_sweep[i]) begin
            start_case($sformatf("enable_without_reference_pclk%0.0f", pclk_sweep[i]));
            reset_all(pclk_sweep[i]);
            calibrate(2'd1, 20.0, status, lock_us);
            check(status[STATUS_LOCKED], "no lock");
            stop_reference();
            start = $realtime;
            repeat (70) @(posedge PCLK);
            apb_write_pair(ADDR_CTRL, 16'h0000, ADDR_CTRL, 16'h0001, 0);
            #($realtime - start < 2500.0 ? 3000.0 - ($realtime - start) : 500.0);
            presets = preset_rises;
            model.ref_running = 1'b1;
            clear_ref_lost(status);
            poll(STATUS_LOCKED, 10.0, status, lock_us);
            check(status[STATUS_LOCKED] && LOCK === 1'b1, "no lock after REF returned");
            check(preset_rises == presets + 1, "loop not restarted after REF returned");
            end_case($sformatf("lock %0.2f us after REF returned", lock_us));
        end

        // REF stopped, and MANUAL set with the band in use before it returns.
        // The sequencer keeps running on the same band, so only the settings
        // echo tells the PCLK domain that its lock flag is stale.
        foreach (pclk_sweep[i]) begin
            start_case($sformatf("manual_without_reference_pclk%0.0f", pclk_sweep[i]));
            reset_all(pclk_sweep[i]);
            calibrate(2'd1, 20.0, status, lock_us);
            check(status[STATUS_LOCKED], "no lock");
            found = BAND;
            apb_write(ADDR_BAND, {12'd0, found});
            stop_reference();
            start = $realtime;
            repeat (70) @(posedge PCLK);
            apb_write(ADDR_CTRL, 16'h0005);
            #($realtime - start < 2500.0 ? 3000.0 - ($realtime - start) : 500.0);
            presets = preset_rises;
            model.ref_running = 1'b1;
            clear_ref_lost(status);
            poll(STATUS_LOCKED, 10.0, status, lock_us);
            check(status[STATUS_LOCKED] && LOCK === 1'b1 && BAND === found, "no lock in the band in use");
            check(preset_rises == presets, "loop restarted by MANUAL");
            end_case($sformatf("band %0d", BAND));
        end

        // CAL written against a loss at 50 MHz PCLK: the loop slips 32 cycles
        // in 256 from a window boundary, so the sequencer flags LOST when that
        // window's count arrives, about 70 ns after the window. The CAL is
        // swept in steps of one PCLK cycle from about four cycles before the
        // window end to five after it, eight times over, and the bring-up rule
        // polls each new search. PCLK is moved 7 ns against REF before each
        // CAL, so the clocks and both crossings meet at a new phase each time.
        start_case("cal_against_lost");
        reset_all(50.0);
        calibrate(2'd1, 20.0, status, lock_us);
        check(status[STATUS_LOCKED], "no lock");
        offsets_lost = 0;
        offset_first = 1.0e9;
        offset_last  = -1.0e9;
        for (int k = 0; k < 72; k++) begin
            pclk_delay = 7.0;
            window_boundary();
            model.slip_per_256 = 32.0;
            model.slipping     = 1'b1;
            lost_ns            = 0.0;
            window_ns = $realtime + WINDOW * 10.0;
            #(window_ns + (k % 9 - 6) * 1000.0 / pclk_mhz - $realtime);
            apb_write(ADDR_CTRL, 16'h0003);
            model.slipping = 1'b0;
            bringup_poll(30.0, code, waited_us);
            check(code == BRINGUP_OK, $sformatf("bring-up rule returned %0d, CAL %0.0f ns after the window end",
                                                code, cal_write_ns - window_ns));
            if (lost_ns > 0.0) begin
                offsets_lost++;
                offset_first = $min(offset_first, cal_write_ns - lost_ns);
                offset_last  = $max(offset_last, cal_write_ns - lost_ns);
            end
        end
        end_case($sformatf("72 CALs, %0d against a loss, from %0.0f to %0.0f ns after it",
                           offsets_lost, offset_first, offset_last));

        // Phase swing of 3.6 cycles peak to peak, one ramp every four windows
        // from a window boundary. The slip count stays inside +-2, and the
        // four-window sums leave 4W +-2.
        start_case("phase_swing");
        reset_all(50.0);
        calibrate(2'd1, 20.0, status, lock_us);
        check(status[STATUS_LOCKED], "no lock");
        window_boundary();
        slip_largest       = 0;
        model.swing_ns     = 4 * WINDOW * 10.0;
        model.swing_cycles = 3.6;
        poll(STATUS_LOST, 20.0, status, lost_us);
        check(status[STATUS_LOST], "phase swing not flagged as LOST");
        check(!status[STATUS_LOCKED] && LOCK === 1'b0, "LOCK high through the phase swing");
        check(slip_largest <= 2, $sformatf("slip count reached %0d", slip_largest));
        model.swing_cycles = 0.0;
        end_case($sformatf("LOST after %0.2f us, slip count within %0d", lost_us, slip_largest));

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
