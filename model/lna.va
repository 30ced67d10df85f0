// Behavioural model of the sarwi LNA at 2.44 GHz, with the ports of the lna subcircuit
`include "constants.vams"
`include "disciplines.vams"

module lna_va(RFIN, RFOUT, VDD, VSS);
    inout RFIN, RFOUT, VDD, VSS;
    electrical RFIN, RFOUT, VDD, VSS;
    electrical LG, G, GI, S, LS, P, LD, D, CD1, SHUNT, BANK;

    // PADS
    parameter real cpad_in = 150e-15 from [0:inf);      // pad at RFIN
    parameter real cpad_out = 170e-15 from [0:inf);     // pad and wire at RFOUT

    // INPUT MATCH
    parameter real lg = 10.35e-9 from (0:inf);
    parameter real rlg = 15.87 from (0:inf);
    parameter real ls = 1.1e-9 from (0:inf);
    parameter real rls = 1.687 from (0:inf);
    parameter real rg = 8 from (0:inf);                 // gate-side loss of the core
    parameter real cgs = 400e-15 from (0:inf);          // capacitance across the controlling voltage

    // TRANSCONDUCTANCE
    parameter real g1 = 10e-3 from (0:inf);
    parameter real g2 = 0 from (-inf:inf);
    parameter real g3 = 0 from (-inf:inf);
    parameter real fp = 1e12 from (0:inf);              // pole of the drain current
    parameter real imax = 0.7e-3 from (0:inf);          // bias current
    parameter real vlim = 0.2 from (0:inf);             // controlling swing where the polynomial stops
    parameter real vknee = 0.13 from (0:inf);           // drain knee, current as tanh(V(D) / vknee)
    parameter real gnd = 10e-3 from [0:inf);            // noise conductance of the drain current
    parameter real cgd = 0 from [0:inf);                // drain to gate, the reverse transfer

    // OUTPUT TANK
    parameter real ld = 11.6e-9 from (0:inf);
    parameter real rld = 17.78 from (0:inf);
    parameter real cout = 100e-15 from [0:inf);
    parameter real gout = 1e-5 from [0:inf);

    // OUTPUT MATCH
    parameter real cd1 = 283e-15 from (0:inf);
    parameter real rd1 = 0.055 from (0:inf);
    parameter real cd2 = 266e-15 from (0:inf);
    parameter real rsil = 11 from (0:inf);

    // SUPPLY BANK
    parameter real cbank = 34e-12 from (0:inf);
    parameter real rbank = 1 from (0:inf);

    // The gate has no DC path but this leak, which holds the node for the operating point.
    parameter real rleak = 1e9 from (0:inf);

    real kt4, vc, vnl, idrain, ratio, vdrain, headroom;
    real swing;

    branch (RFIN, LG) lg_branch;
    branch (S, LS) ls_branch;
    branch (VDD, LD) ld_branch;

    analog begin
        kt4 = 4 * `P_K * $temperature;

        // PADS
        I(RFIN, VSS) <+ cpad_in * ddt(V(RFIN, VSS));
        I(RFOUT, VSS) <+ cpad_out * ddt(V(RFOUT, VSS));

        // INPUT MATCH
        // Each inductor's loss is a conductance with its noise on an inner node. Written as
        // V(branch) <+ r*I(branch) plus white_noise on the branch, the compiled model lost Lg's noise
        // and moved S21 by 0.3 dB.
        V(lg_branch) <+ lg * ddt(I(lg_branch));
        I(LG, G) <+ V(LG, G) / rlg;
        I(LG, G) <+ white_noise(kt4 / rlg, "lg");
        I(G, VSS) <+ V(G, VSS) / rleak;
        I(G, GI) <+ V(G, GI) / rg;
        I(G, GI) <+ white_noise(kt4 / rg, "rg");
        I(GI, S) <+ cgs * ddt(V(GI, S));
        V(ls_branch) <+ ls * ddt(I(ls_branch));
        I(LS, VSS) <+ V(LS, VSS) / rls;
        I(LS, VSS) <+ white_noise(kt4 / rls, "ls");

        // TRANSCONDUCTANCE
        // P holds the controlling voltage with its square and cubic terms, through the drain current's pole.
        // The fitted terms hold for small swings only. Past vlim the positive cubic term would raise
        // gm without bound and the model would oscillate, so the swing is bounded through an eighth-order knee.
        vc = V(GI, S);
        swing = vc / vlim;
        vc = vc / pow(1 + swing * swing * swing * swing * swing * swing * swing * swing, 0.125);
        vnl = vc + (g2 / g1) * vc * vc + (g3 / g1) * vc * vc * vc;
        I(P, VSS) <+ V(P, VSS) - vnl;
        I(P, VSS) <+ ddt(V(P, VSS)) / (2 * `M_PI * fp);

        // LARGE-SIGNAL LIMITS
        // The drain current cannot fall below zero, so the signal current stops at the bias current
        // on its falling side, through a knee of eighth order that leaves the fitted terms as they are.
        // On its rising side the drain swings down into the knee where M2 and M1 leave saturation.
        idrain = g1 * V(P, VSS);
        ratio = idrain / imax;
        if (idrain < 0)
            idrain = idrain / pow(1 + ratio * ratio * ratio * ratio * ratio * ratio * ratio * ratio, 0.125);
        // A drain below ground stops the current; the soft floor keeps the knee smooth there.
        vdrain = 0.1 * vknee * ln(1 + exp(V(D, VSS) / (0.1 * vknee)));
        headroom = tanh(vdrain / vknee);
        I(D, S) <+ (imax + idrain) * headroom - imax;
        I(D, S) <+ white_noise(kt4 * gnd, "drain");

        // REVERSE TRANSFER
        I(D, G) <+ cgd * ddt(V(D, G));

        // OUTPUT TANK
        V(ld_branch) <+ ld * ddt(I(ld_branch));
        I(LD, D) <+ V(LD, D) / rld;
        I(LD, D) <+ white_noise(kt4 / rld, "ld");
        I(D, VSS) <+ gout * V(D, VSS) + cout * ddt(V(D, VSS));

        // OUTPUT MATCH
        I(D, CD1) <+ V(D, CD1) / rd1;
        I(CD1, RFOUT) <+ cd1 * ddt(V(CD1, RFOUT));
        I(RFOUT, SHUNT) <+ V(RFOUT, SHUNT) / rsil;
        I(RFOUT, SHUNT) <+ white_noise(kt4 / rsil, "rsil");
        I(SHUNT, VSS) <+ cd2 * ddt(V(SHUNT, VSS));

        // SUPPLY BANK
        I(VDD, BANK) <+ V(VDD, BANK) / rbank;
        I(BANK, VSS) <+ cbank * ddt(V(BANK, VSS));
    end
endmodule
