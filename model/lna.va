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
    parameter real g3 = 0 from (-inf:inf);
    parameter real fp = 1e12 from (0:inf);              // pole of the drain current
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

    real kt4, vc, vnl;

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
        // P holds the controlling voltage with its cubic term, through the drain current's pole.
        vc = V(GI, S);
        vnl = vc + (g3 / g1) * vc * vc * vc;
        I(P, VSS) <+ V(P, VSS) - vnl;
        I(P, VSS) <+ ddt(V(P, VSS)) / (2 * `M_PI * fp);
        I(D, S) <+ g1 * V(P, VSS);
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
