// ============================================================================
// reset_test.sv   Unknown outputs of the control logic after reset
// ============================================================================

`timescale 1ns/1ps

module reset_test;

    logic REF     = 1'b0;
    logic FB      = 1'b0;
    logic PRESETN = 1'b1;

    `include "surlock_ctrl_ports.svh"

    bit ref_on  = 1'b0;
    bit fb_on   = 1'b0;
    bit pclk_on = 1'b0;

    always #5.0  if (ref_on)  REF  = ~REF;
    always #4.1  if (fb_on)   FB   = ~FB;
    always #10.0 if (pclk_on) PCLK = ~PCLK;

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------

    bit [10:0] unknown = '0;

    task automatic sample(input string phase);
        logic [10:0] now;
        now = {$isunknown(PRDATA), $isunknown(PREADY), $isunknown(PSLVERR), $isunknown(LOCK),
               $isunknown(ENABLE), $isunknown(PRESET), $isunknown(BAND), $isunknown(NSEL),
               $isunknown(TRIM), 2'b00};
        if (now != '0)
            $display("unknown outputs %b %s", now, phase);
        unknown = unknown | now;
    endtask

    task automatic read_all(input string phase);
        for (int a = 0; a < 16; a++) begin
            @(posedge PCLK);
            PSEL    <= 1'b1;
            PADDR   <= 4'(a);
            PENABLE <= 1'b0;
            @(posedge PCLK);
            PENABLE <= 1'b1;
            @(posedge PCLK);
            sample(phase);
            PSEL    <= 1'b0;
            PENABLE <= 1'b0;
        end
    endtask

    initial begin
        // Reset with every clock held
        #5  PRESETN = 1'b0;
        #15 sample("in reset, no clock edges");

        // Bus clock alone, REF and FB stopped
        pclk_on = 1'b1;
        #100 sample("in reset, PCLK running");
        PRESETN = 1'b1;
        #200 sample("after reset, REF and FB stopped");
        read_all("reads with REF and FB stopped");

        // All clocks
        ref_on = 1'b1;
        fb_on  = 1'b1;
        #500 sample("after reset, all clocks");
        read_all("reads with all clocks");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
