// ------------------------------------------------------------------------------
// bucina.va  Behavioural model of the Bucina filter macro
// ------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module bucina(rfin, rfout, iref, en, qon, qcode4, qcode3, qcode2, qcode1, qcode0,
              bank4, bank3, bank2, bank1, bank0, vdd, vss);

    inout rfin, rfout, iref, en, qon, qcode4, qcode3, qcode2, qcode1, qcode0;
    inout bank4, bank3, bank2, bank1, bank0, vdd, vss;
    electrical rfin, rfout, iref, en, qon, qcode4, qcode3, qcode2, qcode1, qcode0;
    electrical bank4, bank3, bank2, bank1, bank0, vdd, vss;

    // LNA gate and source, drain node and its series node, tank, bank bits, tail current
    electrical gate, source, p, pseries, tp, tn, bit0, bit1, bit2, bit3, bit4, tail;

    branch (rfin, gate)   gate_coil;
    branch (source, vss)  source_coil;
    branch (p, vdd)       primary;
    branch (tp, vdd)      half_a;
    branch (vdd, tn)      half_b;

    // ------------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------------
    // coils, Q at a frequency with the metal's temperature coefficient
    parameter real coil_q          = 10;
    parameter real coil_frequency  = 5.25e9;
    parameter real tc1             = 3.9e-3;
    parameter real tnom            = 27;
    parameter real lg              = 3.76e-9;
    parameter real ls              = 2.04e-9;

    // LNA input and transconductance
    parameter real cgs             = 161e-15;
    parameter real rin             = 43.0;      // real part, omega_T times Ls
    parameter real gm              = 3.46e-3;

    // admittance at P, a capacitance through its series resistance and a conductance
    parameter real cp              = 106e-15;
    parameter real rp              = 20.2;
    parameter real gp              = 182e-6;

    // transformer, halves of the secondary coupled to each other
    parameter real l1              = 2e-9;
    parameter real l2              = 0.5e-9;
    parameter real k               = 0.7;
    parameter real khalves         = 0.5;

    // tank capacitance and loss, bank bit k adds dck through its switch resistance rbk
    parameter real c0              = 1.35e-12;
    parameter real gt              = 146e-6;
    parameter real dc0             = 17e-15;
    parameter real dc1             = 35e-15;
    parameter real dc2             = 71e-15;
    parameter real dc3             = 142e-15;
    parameter real dc4             = 285e-15;
    parameter real rb0             = 95;
    parameter real rb1             = 52;
    parameter real rb2             = 27;
    parameter real rb3             = 14;
    parameter real rb4             = 7;

    // tail current of the fixed leg and of each trim bit at the nominal reference
    parameter real itail_fixed     = 1.221e-3;
    parameter real itail0          = 0.1467e-3;
    parameter real itail1          = 0.2934e-3;
    parameter real itail2          = 0.5868e-3;
    parameter real itail3          = 1.171e-3;
    parameter real itail4          = 2.343e-3;
    parameter real tau_tail        = 88e-12;

    // pair conductance against tail current, a*sqrt(I) + b*I + c*I^1.5
    parameter real gpair_root      = 0.0418;
    parameter real gpair_linear    = 1.962;
    parameter real gpair_power     = -10.67;

    // pair limit and cubic residual, both per ampere of tail current
    parameter real apair           = 0.634;
    parameter real g3pair          = 1.196;

    // buffer
    parameter real av              = 1.87;
    parameter real rout            = 158.5;
    parameter real cout            = 33.7e-15;
    parameter real vout            = 0.83;
    parameter real swing           = 0.88;

    // reference input
    parameter real iref_nominal    = 50e-6;
    parameter real rref            = 14.3e3;

    // code inputs
    parameter real code_width      = 0.03;

    // leak on the nodes that only coils reach
    parameter real gleak           = 1e-9;

    // test current into the tank
    parameter real kick_current    = 0;
    parameter real kick_start      = 0;
    parameter real kick_stop       = 0;
    parameter real kick_period     = 50e-9;
    parameter real kick_width      = 100e-12;
    parameter real kick_edge       = 10e-12;

    // ------------------------------------------------------------------------------
    // Smooth step of a code input about half supply
    // ------------------------------------------------------------------------------
    analog function real level;
        input voltage, threshold, width;
        real voltage, threshold, width;
        begin
            level = 0.5 * (1 + tanh((voltage - threshold) / width));
        end
    endfunction

    real heat, omega_q, half_supply, enable, bias;
    real on_qon, on_q0, on_q1, on_q2, on_q3, on_q4;
    real on_b0, on_b1, on_b2, on_b3, on_b4;
    real rg, rs, r1, rhalf, lhalf, mhalves, mprimary;
    real target, itail, magnitude, gpair, limit, vtank;
    real drive, clipped, phase, shape, count;

    analog begin

        // ------------------------------------------------------------------------------
        // Node leaks
        // ------------------------------------------------------------------------------
        // Only coils reach these nodes, and a step of a few fs after a
        // breakpoint opens every coil, so each node holds a 1 nS leak.
        I(gate, vss)   <+ gleak * V(gate, vss);
        I(source, vss) <+ gleak * V(source, vss);
        I(tp, vdd)     <+ gleak * V(tp, vdd);
        I(tn, vdd)     <+ gleak * V(tn, vdd);

        // ------------------------------------------------------------------------------
        // Codes, enable and reference
        // ------------------------------------------------------------------------------
        half_supply = V(vdd, vss) / 2;
        enable = level(V(en, vss),     half_supply, code_width);
        on_qon = level(V(qon, vss),    half_supply, code_width);
        on_q0  = level(V(qcode0, vss), half_supply, code_width);
        on_q1  = level(V(qcode1, vss), half_supply, code_width);
        on_q2  = level(V(qcode2, vss), half_supply, code_width);
        on_q3  = level(V(qcode3, vss), half_supply, code_width);
        on_q4  = level(V(qcode4, vss), half_supply, code_width);
        on_b0  = level(V(bank0, vss),  half_supply, code_width);
        on_b1  = level(V(bank1, vss),  half_supply, code_width);
        on_b2  = level(V(bank2, vss),  half_supply, code_width);
        on_b3  = level(V(bank3, vss),  half_supply, code_width);
        on_b4  = level(V(bank4, vss),  half_supply, code_width);

        // Every bias follows the reference current, which EN low cuts off.
        I(iref, vss) <+ V(iref, vss) / rref;
        bias = enable * V(iref, vss) / (rref * iref_nominal);

        // ------------------------------------------------------------------------------
        // Coil losses
        // ------------------------------------------------------------------------------
        heat    = 1 + tc1 * ($temperature - `P_CELSIUS0 - tnom);
        omega_q = 2 * `M_PI * coil_frequency;
        rg      = omega_q * lg / coil_q * heat;
        rs      = omega_q * ls / coil_q * heat;
        r1      = omega_q * l1 / coil_q * heat;
        rhalf   = omega_q * l2 / (2 * coil_q) * heat;

        // ------------------------------------------------------------------------------
        // LNA
        // ------------------------------------------------------------------------------
        V(gate_coil)   <+ lg * ddt(I(gate_coil)) + rg * I(gate_coil);
        I(gate, source) <+ cgs * ddt(V(gate, source));
        V(source_coil) <+ ls * ddt(I(source_coil)) + (rs + rin) * I(source_coil);
        I(p, vss)      <+ bias * gm * V(gate, source);

        // admittance at P
        I(p, pseries)   <+ cp * ddt(V(p, pseries));
        I(pseries, vdd) <+ V(pseries, vdd) / rp;
        I(p, vdd)       <+ gp * V(p, vdd);

        // ------------------------------------------------------------------------------
        // Transformer, primary P to VDD, secondary TP to TN with its centre on VDD
        // ------------------------------------------------------------------------------
        lhalf    = l2 / (2 * (1 + khalves));
        mhalves  = khalves * lhalf;
        mprimary = k * sqrt((1 + khalves) / 2) * sqrt(l1 * lhalf);

        V(primary) <+ l1 * ddt(I(primary)) + mprimary * ddt(I(half_a) + I(half_b))
                      + r1 * I(primary);
        V(half_a)  <+ lhalf * ddt(I(half_a)) + mhalves * ddt(I(half_b))
                      + mprimary * ddt(I(primary)) + rhalf * I(half_a);
        V(half_b)  <+ lhalf * ddt(I(half_b)) + mhalves * ddt(I(half_a))
                      + mprimary * ddt(I(primary)) + rhalf * I(half_b);

        // ------------------------------------------------------------------------------
        // Tank
        // ------------------------------------------------------------------------------
        vtank = V(tp, tn);
        I(tp, tn) <+ c0 * ddt(vtank) + gt * vtank;

        // Each bit's strips through its switch, so that the switch loss grows
        // with frequency squared. EN low turns every switch off.
        I(tp, bit0) <+ ddt(enable * on_b0 * dc0 * V(tp, bit0));
        I(tp, bit1) <+ ddt(enable * on_b1 * dc1 * V(tp, bit1));
        I(tp, bit2) <+ ddt(enable * on_b2 * dc2 * V(tp, bit2));
        I(tp, bit3) <+ ddt(enable * on_b3 * dc3 * V(tp, bit3));
        I(tp, bit4) <+ ddt(enable * on_b4 * dc4 * V(tp, bit4));
        I(bit0, tn) <+ V(bit0, tn) / rb0;
        I(bit1, tn) <+ V(bit1, tn) / rb1;
        I(bit2, tn) <+ V(bit2, tn) / rb2;
        I(bit3, tn) <+ V(bit3, tn) / rb3;
        I(bit4, tn) <+ V(bit4, tn) / rb4;

        // ------------------------------------------------------------------------------
        // Tail current and pair
        // ------------------------------------------------------------------------------
        // The tail node holds the current at 1 V per mA, lagging the codes by
        // the tail DAC's time constant.
        target = bias * (on_qon * itail_fixed + on_q0 * itail0 + on_q1 * itail1
                         + on_q2 * itail2 + on_q3 * itail3 + on_q4 * itail4);
        I(tail, vss) <+ V(tail, vss) - 1e3 * target;
        I(tail, vss) <+ tau_tail * ddt(V(tail, vss));
        itail = 1e-3 * V(tail, vss);

        // The magnitude rests at 1 uA with no tail current, which keeps the
        // root real and its slope bounded as QON lifts the tail from 0.
        magnitude = sqrt(itail * itail + 1e-12);
        gpair = gpair_root * sqrt(magnitude) + gpair_linear * magnitude
                + gpair_power * magnitude * sqrt(magnitude);
        limit = apair * magnitude;
        I(tp, tn) <+ -limit * tanh(gpair * vtank / limit) + g3pair * magnitude * vtank * vtank * vtank;

        // ------------------------------------------------------------------------------
        // Test current into the tank
        // ------------------------------------------------------------------------------
        // A train of trapezoids from kick_start to kick_stop, each a rise, a
        // flat top of kick_width and a fall, as from a bench's PWL source.
        shape = 0;
        if (kick_current != 0 && $abstime >= kick_start && $abstime < kick_stop) begin
            count = floor(($abstime - kick_start) / kick_period);
            phase = $abstime - kick_start - count * kick_period;
            if (phase < kick_edge)
                shape = phase / kick_edge;
            else if (phase < kick_edge + kick_width)
                shape = 1;
            else if (phase < 2 * kick_edge + kick_width)
                shape = (2 * kick_edge + kick_width - phase) / kick_edge;
        end
        I(tn, tp) <+ kick_current * shape;

        // ------------------------------------------------------------------------------
        // Buffer
        // ------------------------------------------------------------------------------
        // Common source, so the output falls as P rises. The swing is fitted to
        // the buffer's own compression, since a clip at its headroom
        // compressed far sooner than the buffer does.
        drive   = -av * bias * V(p, vdd);
        clipped = swing * tanh(drive / swing);
        I(rfout, vss) <+ (V(rfout, vss) - vout - clipped) / rout + cout * ddt(V(rfout, vss));

    end

endmodule
