// ============================================================================
// vco.va   Behavioural ring oscillator with band tables
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module surlock_vco(vctrl, vz, b0, b1, b2, b3, drift, outp, outn);
    inout vctrl, vz, b0, b1, b2, b3, drift, outp, outn;
    electrical vctrl, vz, b0, b1, b2, b3, drift, outp, outn;
    electrical freq, x, y;

    // ring frequency at VMID by band (Hz)
    parameter real f0  = 1.5e9;   parameter real f1  = 1.6e9;   parameter real f2  = 1.7e9;   parameter real f3  = 1.8e9;
    parameter real f4  = 1.9e9;   parameter real f5  = 2.0e9;   parameter real f6  = 2.1e9;   parameter real f7  = 2.2e9;
    parameter real f8  = 2.3e9;   parameter real f9  = 2.4e9;   parameter real f10 = 2.5e9;   parameter real f11 = 2.6e9;
    parameter real f12 = 2.7e9;   parameter real f13 = 2.8e9;   parameter real f14 = 2.9e9;   parameter real f15 = 3.0e9;

    // VCTRL gain by band (Hz/V)
    parameter real kv0  = 300e6;  parameter real kv1  = 300e6;  parameter real kv2  = 300e6;  parameter real kv3  = 300e6;
    parameter real kv4  = 300e6;  parameter real kv5  = 300e6;  parameter real kv6  = 300e6;  parameter real kv7  = 300e6;
    parameter real kv8  = 300e6;  parameter real kv9  = 300e6;  parameter real kv10 = 300e6;  parameter real kv11 = 300e6;
    parameter real kv12 = 300e6;  parameter real kv13 = 300e6;  parameter real kv14 = 300e6;  parameter real kv15 = 300e6;

    // VZ gain by band (Hz/V)
    parameter real kz0  = 300e6;  parameter real kz1  = 300e6;  parameter real kz2  = 300e6;  parameter real kz3  = 300e6;
    parameter real kz4  = 300e6;  parameter real kz5  = 300e6;  parameter real kz6  = 300e6;  parameter real kz7  = 300e6;
    parameter real kz8  = 300e6;  parameter real kz9  = 300e6;  parameter real kz10 = 300e6;  parameter real kz11 = 300e6;
    parameter real kz12 = 300e6;  parameter real kz13 = 300e6;  parameter real kz14 = 300e6;  parameter real kz15 = 300e6;

    // band frequency change at a drift input of 1 V (Hz)
    parameter real df0  = 0;      parameter real df1  = 0;      parameter real df2  = 0;      parameter real df3  = 0;
    parameter real df4  = 0;      parameter real df5  = 0;      parameter real df6  = 0;      parameter real df7  = 0;
    parameter real df8  = 0;      parameter real df9  = 0;      parameter real df10 = 0;      parameter real df11 = 0;
    parameter real df12 = 0;      parameter real df13 = 0;      parameter real df14 = 0;      parameter real df15 = 0;

    parameter real vmid       = 1.6     from (0:inf);    // V
    parameter real vth        = 0.6     from (0:inf);    // band bit threshold (V)
    parameter real tau        = 2e-9    from (0:inf);    // replica pole (s)
    parameter real divide     = 4       from [1:inf);    // ring cycles per output cycle
    parameter real swing      = 0.35    from (0:inf);    // output amplitude (V)
    parameter real resolution = 0.2e-12 from (0:inf);    // time step at an output edge (s)
    parameter real steps      = 50      from [8:inf);    // time steps a cycle away from the edges
    parameter real tkick      = 50e-12  from (0:inf);    // start-up kick (s)

    integer band;
    real fband, kv, kz, shift, target, omega, radius, ahead, level;

    analog begin
        band = (V(b0) > vth) + 2 * (V(b1) > vth) + 4 * (V(b2) > vth) + 8 * (V(b3) > vth);
        case (band)
             0: begin fband = f0;  kv = kv0;  kz = kz0;  shift = df0;  end
             1: begin fband = f1;  kv = kv1;  kz = kz1;  shift = df1;  end
             2: begin fband = f2;  kv = kv2;  kz = kz2;  shift = df2;  end
             3: begin fband = f3;  kv = kv3;  kz = kz3;  shift = df3;  end
             4: begin fband = f4;  kv = kv4;  kz = kz4;  shift = df4;  end
             5: begin fband = f5;  kv = kv5;  kz = kz5;  shift = df5;  end
             6: begin fband = f6;  kv = kv6;  kz = kz6;  shift = df6;  end
             7: begin fband = f7;  kv = kv7;  kz = kz7;  shift = df7;  end
             8: begin fband = f8;  kv = kv8;  kz = kz8;  shift = df8;  end
             9: begin fband = f9;  kv = kv9;  kz = kz9;  shift = df9;  end
            10: begin fband = f10; kv = kv10; kz = kz10; shift = df10; end
            11: begin fband = f11; kv = kv11; kz = kz11; shift = df11; end
            12: begin fband = f12; kv = kv12; kz = kz12; shift = df12; end
            13: begin fband = f13; kv = kv13; kz = kz13; shift = df13; end
            14: begin fband = f14; kv = kv14; kz = kz14; shift = df14; end
            default: begin fband = f15; kv = kv15; kz = kz15; shift = df15; end
        endcase

        // tuning law through the replica pole, frequency node in GHz
        target = fband + shift * V(drift) + kv * (V(vctrl) - vmid) + kz * (V(vz) - vmid);
        I(freq) <+ 1e-3 * (tau * ddt(V(freq)) + V(freq) - 1e-9 * target);

        // Phase is integrated as a quadrature pair turning at the divided
        // frequency and held to the unit circle. The kick moves the operating
        // point off the origin, where the pair would otherwise rest, to x = -1.
        // A kick on x would leave x at 0, where the output sits on the
        // bridge's threshold and the operating point alternates without end.
        omega  = `M_TWO_PI * 1e9 * max(V(freq), 0.1) / divide;
        radius = V(x) * V(x) + V(y) * V(y);
        I(x) <+ 1e-12 * (ddt(V(x)) + omega * V(y) - 0.05 * omega * (1 - radius) * V(x));
        I(y) <+ 1e-12 * (ddt(V(y)) - omega * V(x) - 0.05 * omega * (1 - radius) * V(y) - omega * exp(-$abstime / tkick));

        // Steps halve towards each crossing of x, so the bridge reads
        // the edge within resolution; elsewhere they stay at 1/steps
        // of an output cycle.
        ahead = `M_PI / 2 - atan2(V(y), V(x));
        ahead = ahead - `M_PI * floor(ahead / `M_PI);
        $bound_step(max(resolution, min(0.5 * ahead / omega, `M_TWO_PI / (steps * omega))));

        level = 0.5 * swing * tanh(V(x) / 0.05);
        I(outp) <+ 1e-3 * (V(outp) - level);
        I(outn) <+ 1e-3 * (V(outn) + level);
    end
endmodule
