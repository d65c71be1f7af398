// ============================================================================
// pump.va   Behavioural charge pump
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module surlock_pump(up, dn, out, vdd);
    inout up, dn, out, vdd;
    electrical up, dn, out, vdd;

    parameter real icp   = 50e-6 from (0:inf);
    parameter real width = 0.05  from (0:inf);

    real on_up, on_dn;

    analog begin
        on_up = 0.5 * (1 + tanh((V(up) - V(vdd) / 2) / width));
        on_dn = 0.5 * (1 + tanh((V(dn) - V(vdd) / 2) / width));
        I(out) <+ icp * (on_dn - on_up);
    end
endmodule
