// ============================================================================
// vco.va   Behavioural ring oscillator, quadrature form
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module surlock_vco(vctrl, vz, vmid, outp, outn, vcc);
    inout vctrl, vz, vmid, outp, outn, vcc;
    electrical vctrl, vz, vmid, outp, outn, vcc;
    electrical x, y;

    parameter real f0    = 2.8e9  from (0:inf);
    parameter real kvco  = 300e6;
    parameter real kz    = 300e6;
    parameter real swing = 0.35   from (0:inf);
    parameter real rout  = 400    from (0:inf);
    parameter real tkick = 20e-12 from (0:inf);

    real omega, radius, restore, level;

    analog begin
        // tuning law
        omega = `M_TWO_PI * (f0 + kvco * (V(vctrl) - V(vmid)) + kz * (V(vz) - V(vmid)));

        // State (x, y) turns at omega and is pulled to the unit circle. The
        // decaying kick moves the operating point off the origin, where the
        // oscillator would otherwise rest.
        radius  = V(x) * V(x) + V(y) * V(y);
        restore = 0.05 * omega * (1 - radius);
        I(x) <+ 1e-12 * (ddt(V(x)) + omega * V(y) - restore * V(x) - omega * exp(-$abstime / tkick));
        I(y) <+ 1e-12 * (ddt(V(y)) - omega * V(x) - restore * V(y));

        // CML outputs, high level at VCC
        level = tanh(4 * V(x));
        I(outp) <+ (V(outp) - V(vcc) + swing * (1 - level) / 2) / rout;
        I(outn) <+ (V(outn) - V(vcc) + swing * (1 + level) / 2) / rout;
    end
endmodule
