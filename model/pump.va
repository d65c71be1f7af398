// ============================================================================
// pump.va   Behavioural main and aux pumps with the loop filter
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module surlock_pump(up, dn, active, preset, b0, b1, b2, b3, vctrl, vz);
    inout up, dn, active, preset, b0, b1, b2, b3, vctrl, vz;
    electrical up, dn, active, preset, b0, b1, b2, b3, vctrl, vz;

    // main pump current by band (A)
    parameter real im0  = 50e-6;  parameter real im1  = 50e-6;  parameter real im2  = 50e-6;  parameter real im3  = 50e-6;
    parameter real im4  = 50e-6;  parameter real im5  = 50e-6;  parameter real im6  = 50e-6;  parameter real im7  = 50e-6;
    parameter real im8  = 50e-6;  parameter real im9  = 50e-6;  parameter real im10 = 50e-6;  parameter real im11 = 50e-6;
    parameter real im12 = 50e-6;  parameter real im13 = 50e-6;  parameter real im14 = 50e-6;  parameter real im15 = 50e-6;

    // aux pump current by band (A)
    parameter real ia0  = 50e-6;  parameter real ia1  = 50e-6;  parameter real ia2  = 50e-6;  parameter real ia3  = 50e-6;
    parameter real ia4  = 50e-6;  parameter real ia5  = 50e-6;  parameter real ia6  = 50e-6;  parameter real ia7  = 50e-6;
    parameter real ia8  = 50e-6;  parameter real ia9  = 50e-6;  parameter real ia10 = 50e-6;  parameter real ia11 = 50e-6;
    parameter real ia12 = 50e-6;  parameter real ia13 = 50e-6;  parameter real ia14 = 50e-6;  parameter real ia15 = 50e-6;

    parameter real gain    = 1.0    from (0:inf);    // pulse width to charge, over the pump current
    parameter real c1      = 20e-12 from (0:inf);
    parameter real c2      = 1e-12  from (0:inf);
    parameter real rz      = 20e3   from (0:inf);
    parameter real vmid    = 1.6    from (0:inf);
    parameter real low     = 0.8    from (0:inf);    // compliance window (V)
    parameter real high    = 2.4    from (0:inf);
    parameter real vth     = 0.6    from (0:inf);    // logic threshold (V)
    parameter real ron     = 1e3    from (0:inf);    // preset switch (Ohm)
    parameter real rleak   = 1e12   from (0:inf);    // keeps VCTRL defined at the operating point (Ohm)
    parameter real ramp    = 3e-12  from (0:inf);    // time step while the detector is active (s)

    integer band;
    real icp_main, icp_aux, on_up, on_dn, hold, pump;

    analog begin
        band = (V(b0) > vth) + 2 * (V(b1) > vth) + 4 * (V(b2) > vth) + 8 * (V(b3) > vth);
        case (band)
             0: begin icp_main = im0;  icp_aux = ia0;  end
             1: begin icp_main = im1;  icp_aux = ia1;  end
             2: begin icp_main = im2;  icp_aux = ia2;  end
             3: begin icp_main = im3;  icp_aux = ia3;  end
             4: begin icp_main = im4;  icp_aux = ia4;  end
             5: begin icp_main = im5;  icp_aux = ia5;  end
             6: begin icp_main = im6;  icp_aux = ia6;  end
             7: begin icp_main = im7;  icp_aux = ia7;  end
             8: begin icp_main = im8;  icp_aux = ia8;  end
             9: begin icp_main = im9;  icp_aux = ia9;  end
            10: begin icp_main = im10; icp_aux = ia10; end
            11: begin icp_main = im11; icp_aux = ia11; end
            12: begin icp_main = im12; icp_aux = ia12; end
            13: begin icp_main = im13; icp_aux = ia13; end
            14: begin icp_main = im14; icp_aux = ia14; end
            default: begin icp_main = im15; icp_aux = ia15; end
        endcase

        // UP and DN steer in proportion to the bridge's linear ramp, so a time
        // point inside a ramp costs no charge.
        on_up = min(max(V(up) / (2 * vth), 0), 1);
        on_dn = min(max(V(dn) / (2 * vth), 0), 1);

        // ngspice can step over the breakpoint that the bridge posts at the end
        // of each ramp, and the trapezoidal rule then misses part of the
        // pulse. The step is held short while the detector is active, from
        // before the first UP or DN edge to after the last.
        if (V(active) > 0.1 * vth)
            $bound_step(ramp);

        hold  = 0.5 * (1 + tanh((V(preset) - vth) / 0.02));

        // The source side leaves compliance at the top of the window and the
        // sink side at the bottom, so VCTRL and VZ clamp there.
        pump = gain * (on_up * 0.5 * (1 - tanh((V(vctrl) - high) / 0.02))
                     - on_dn * 0.5 * (1 + tanh((V(vctrl) - low) / 0.02)));
        I(vctrl) <+ -icp_main * pump + c1 * ddt(V(vctrl)) + hold * (V(vctrl) - vmid) / ron + (V(vctrl) - vmid) / rleak;

        pump = gain * (on_up * 0.5 * (1 - tanh((V(vz) - high) / 0.02))
                     - on_dn * 0.5 * (1 + tanh((V(vz) - low) / 0.02)));
        I(vz) <+ -icp_aux * pump + c2 * ddt(V(vz)) + (V(vz) - vmid) / rz + hold * (V(vz) - vmid) / ron;
    end
endmodule
