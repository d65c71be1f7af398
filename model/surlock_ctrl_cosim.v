// ============================================================================
// surlock_ctrl_cosim.v   Control logic with vector ports for d_cosim
// ============================================================================

`timescale 1ns/1ps

// vlnggen reorders scalar ports, so the logic is seen through one input and
// one output vector, most significant bit first in the d_cosim port lists.
module surlock_ctrl_cosim (
    input  wire [26:0] d_in,
    output wire [29:0] d_out
);
    wire        ref_clock, fb_clock, pclk, presetn, psel, penable, pwrite;
    wire [3:0]  paddr;
    wire [15:0] pwdata, prdata;
    wire        pready, pslverr, lock, enable, preset;
    wire [3:0]  band;
    wire [1:0]  nsel;
    wire [2:0]  trim;

    assign {ref_clock, fb_clock, pclk, presetn, psel, penable, pwrite, paddr, pwdata} = d_in;
    assign d_out = {prdata, pready, pslverr, lock, enable, preset, band, nsel, trim};

    surlock_ctrl ctrl (
        .REF(ref_clock), .FB(fb_clock), .PCLK(pclk), .PRESETN(presetn),
        .PSEL(psel), .PENABLE(penable), .PWRITE(pwrite), .PADDR(paddr), .PWDATA(pwdata),
        .PRDATA(prdata), .PREADY(pready), .PSLVERR(pslverr), .LOCK(lock),
        .ENABLE(enable), .PRESET(preset), .BAND(band), .NSEL(nsel), .TRIM(trim)
    );
endmodule
