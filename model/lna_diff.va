// Behavioural model of the sarwi_diff LNA at 2.44 GHz, with the ports of the lna_diff subcircuit
`include "constants.vams"
`include "disciplines.vams"

module lna_diff_va(RFINP, RFINN, RFOUTP, RFOUTN, VDD, VSS, IREF);
    inout RFINP, RFINN, RFOUTP, RFOUTN, VDD, VSS, IREF;
    electrical RFINP, RFINN, RFOUTP, RFOUTN, VDD, VSS, IREF;
    electrical LGP, GP, GIP, SP, LSP, PP, LDP, DP, CD1P, SHUNTP;
    electrical LGN, GN, GIN, SN, LSN, PN, LDN, DN, CD1N, SHUNTN;
    electrical TAP, BANK;

    // Each half has sarwi's parameters, _p and _n. The centre-tapped Ls and Ld are two halves of
    // self-inductance ls and ld, coupled by kls and kld, so a differential current sees l (1 + k)
    // a half and a common-mode current l (1 - k).

    // PADS
    parameter real cpad_in_p = 150e-15 from [0:inf);
    parameter real cpad_in_n = 150e-15 from [0:inf);
    parameter real cpad_out_p = 170e-15 from [0:inf);
    parameter real cpad_out_n = 170e-15 from [0:inf);

    // INPUT MATCH
    parameter real lg_p = 10.65e-9 from (0:inf);
    parameter real lg_n = 10.65e-9 from (0:inf);
    parameter real rlg_p = 16.33 from (0:inf);
    parameter real rlg_n = 16.33 from (0:inf);
    parameter real rg_p = 8 from (0:inf);
    parameter real rg_n = 8 from (0:inf);
    parameter real cgs_p = 400e-15 from (0:inf);
    parameter real cgs_n = 400e-15 from (0:inf);

    // SOURCE INDUCTOR
    parameter real ls = 0.733e-9 from (0:inf);         // a half
    parameter real rls = 1.687 from (0:inf);            // a half
    parameter real kls = 0.5 from [0:1);
    parameter real lret = 0 from [0:inf);               // centre tap to VSS

    // TRANSCONDUCTANCE
    parameter real g1_p = 10e-3 from (0:inf);
    parameter real g1_n = 10e-3 from (0:inf);
    parameter real g2_p = 0 from (-inf:inf);
    parameter real g2_n = 0 from (-inf:inf);
    parameter real g3_p = 0 from (-inf:inf);
    parameter real g3_n = 0 from (-inf:inf);
    parameter real fp_p = 1e12 from (0:inf);
    parameter real fp_n = 1e12 from (0:inf);
    parameter real imax_p = 0.7e-3 from (0:inf);
    parameter real imax_n = 0.7e-3 from (0:inf);
    parameter real vlim = 0.2 from (0:inf);
    parameter real vknee_p = 0.13 from (0:inf);
    parameter real vknee_n = 0.13 from (0:inf);
    parameter real gnd_p = 10e-3 from [0:inf);
    parameter real gnd_n = 10e-3 from [0:inf);
    parameter real cgd_p = 0 from [0:inf);
    parameter real cgd_n = 0 from [0:inf);

    // OUTPUT TANK
    parameter real ld = 7.73e-9 from (0:inf);           // a half
    parameter real rld = 17.78 from (0:inf);            // a half
    parameter real kld = 0.5 from [0:1);
    parameter real cout_p = 100e-15 from [0:inf);
    parameter real cout_n = 100e-15 from [0:inf);
    parameter real gout_p = 1e-5 from [0:inf);
    parameter real gout_n = 1e-5 from [0:inf);

    // OUTPUT MATCH
    parameter real cd1_p = 283e-15 from (0:inf);
    parameter real cd1_n = 283e-15 from (0:inf);
    parameter real rd1_p = 0.055 from (0:inf);
    parameter real rd1_n = 0.055 from (0:inf);
    parameter real cd2_p = 266e-15 from (0:inf);
    parameter real cd2_n = 266e-15 from (0:inf);
    parameter real rsil_p = 11 from (0:inf);
    parameter real rsil_n = 11 from (0:inf);

    // SUPPLY BANK AND REFERENCE PIN
    parameter real cbank = 34e-12 from (0:inf);
    parameter real rbank = 1 from (0:inf);
    parameter real rref = 5e3 from (0:inf);             // the pin's DC voltage over the reference current

    // The gates have no DC path but this leak, which holds them for the operating point.
    parameter real rleak = 1e9 from (0:inf);

    real kt4;
    real vc_p, vc_n, swing_p, swing_n, vnl_p, vnl_n;
    real idrain_p, idrain_n, ratio_p, ratio_n, vdrain_p, vdrain_n;

    branch (RFINP, LGP) lg_p_branch;
    branch (RFINN, LGN) lg_n_branch;
    branch (SP, LSP) ls_p_branch;
    branch (SN, LSN) ls_n_branch;
    branch (TAP, VSS) return_branch;
    branch (VDD, LDP) ld_p_branch;
    branch (VDD, LDN) ld_n_branch;

    analog begin
        kt4 = 4 * `P_K * $temperature;

        // PADS
        I(RFINP, VSS) <+ cpad_in_p * ddt(V(RFINP, VSS));
        I(RFINN, VSS) <+ cpad_in_n * ddt(V(RFINN, VSS));
        I(RFOUTP, VSS) <+ cpad_out_p * ddt(V(RFOUTP, VSS));
        I(RFOUTN, VSS) <+ cpad_out_n * ddt(V(RFOUTN, VSS));

        // INPUT MATCH, P
        V(lg_p_branch) <+ lg_p * ddt(I(lg_p_branch));
        I(LGP, GP) <+ V(LGP, GP) / rlg_p;
        I(LGP, GP) <+ white_noise(kt4 / rlg_p, "lg_p");
        I(GP, VSS) <+ V(GP, VSS) / rleak;
        I(GP, GIP) <+ V(GP, GIP) / rg_p;
        I(GP, GIP) <+ white_noise(kt4 / rg_p, "rg_p");
        I(GIP, SP) <+ cgs_p * ddt(V(GIP, SP));

        // INPUT MATCH, N
        V(lg_n_branch) <+ lg_n * ddt(I(lg_n_branch));
        I(LGN, GN) <+ V(LGN, GN) / rlg_n;
        I(LGN, GN) <+ white_noise(kt4 / rlg_n, "lg_n");
        I(GN, VSS) <+ V(GN, VSS) / rleak;
        I(GN, GIN) <+ V(GN, GIN) / rg_n;
        I(GN, GIN) <+ white_noise(kt4 / rg_n, "rg_n");
        I(GIN, SN) <+ cgs_n * ddt(V(GIN, SN));

        // SOURCE INDUCTOR
        // Both halves run from a source to the tap, so the mutual term enters with a minus sign.
        V(ls_p_branch) <+ ls * ddt(I(ls_p_branch)) - kls * ls * ddt(I(ls_n_branch));
        V(ls_n_branch) <+ ls * ddt(I(ls_n_branch)) - kls * ls * ddt(I(ls_p_branch));
        I(LSP, TAP) <+ V(LSP, TAP) / rls;
        I(LSP, TAP) <+ white_noise(kt4 / rls, "ls_p");
        I(LSN, TAP) <+ V(LSN, TAP) / rls;
        I(LSN, TAP) <+ white_noise(kt4 / rls, "ls_n");
        V(return_branch) <+ lret * ddt(I(return_branch));

        // TRANSCONDUCTANCE, P
        // As in sarwi's model: the cubic polynomial through the pole fp, bounded past vlim.
        vc_p = V(GIP, SP);
        swing_p = vc_p / vlim;
        vc_p = vc_p / pow(1 + swing_p * swing_p * swing_p * swing_p * swing_p * swing_p * swing_p * swing_p, 0.125);
        vnl_p = vc_p + (g2_p / g1_p) * vc_p * vc_p + (g3_p / g1_p) * vc_p * vc_p * vc_p;
        I(PP, VSS) <+ V(PP, VSS) - vnl_p;
        I(PP, VSS) <+ ddt(V(PP, VSS)) / (2 * `M_PI * fp_p);

        // TRANSCONDUCTANCE, N
        vc_n = V(GIN, SN);
        swing_n = vc_n / vlim;
        vc_n = vc_n / pow(1 + swing_n * swing_n * swing_n * swing_n * swing_n * swing_n * swing_n * swing_n, 0.125);
        vnl_n = vc_n + (g2_n / g1_n) * vc_n * vc_n + (g3_n / g1_n) * vc_n * vc_n * vc_n;
        I(PN, VSS) <+ V(PN, VSS) - vnl_n;
        I(PN, VSS) <+ ddt(V(PN, VSS)) / (2 * `M_PI * fp_n);

        // LARGE-SIGNAL LIMITS
        // The drain current stops at zero and at the knee where M2 and M1 leave saturation.
        idrain_p = g1_p * V(PP, VSS);
        ratio_p = idrain_p / imax_p;
        if (idrain_p < 0)
            idrain_p = idrain_p / pow(1 + ratio_p * ratio_p * ratio_p * ratio_p * ratio_p * ratio_p * ratio_p * ratio_p, 0.125);
        vdrain_p = 0.1 * vknee_p * ln(1 + exp(V(DP, VSS) / (0.1 * vknee_p)));
        I(DP, SP) <+ (imax_p + idrain_p) * tanh(vdrain_p / vknee_p) - imax_p;
        I(DP, SP) <+ white_noise(kt4 * gnd_p, "drain_p");

        idrain_n = g1_n * V(PN, VSS);
        ratio_n = idrain_n / imax_n;
        if (idrain_n < 0)
            idrain_n = idrain_n / pow(1 + ratio_n * ratio_n * ratio_n * ratio_n * ratio_n * ratio_n * ratio_n * ratio_n, 0.125);
        vdrain_n = 0.1 * vknee_n * ln(1 + exp(V(DN, VSS) / (0.1 * vknee_n)));
        I(DN, SN) <+ (imax_n + idrain_n) * tanh(vdrain_n / vknee_n) - imax_n;
        I(DN, SN) <+ white_noise(kt4 * gnd_n, "drain_n");

        // REVERSE TRANSFER
        I(DP, GP) <+ cgd_p * ddt(V(DP, GP));
        I(DN, GN) <+ cgd_n * ddt(V(DN, GN));

        // OUTPUT TANK
        // Both halves run from VDD, the centre tap, to a drain.
        V(ld_p_branch) <+ ld * ddt(I(ld_p_branch)) - kld * ld * ddt(I(ld_n_branch));
        V(ld_n_branch) <+ ld * ddt(I(ld_n_branch)) - kld * ld * ddt(I(ld_p_branch));
        I(LDP, DP) <+ V(LDP, DP) / rld;
        I(LDP, DP) <+ white_noise(kt4 / rld, "ld_p");
        I(LDN, DN) <+ V(LDN, DN) / rld;
        I(LDN, DN) <+ white_noise(kt4 / rld, "ld_n");
        I(DP, VSS) <+ gout_p * V(DP, VSS) + cout_p * ddt(V(DP, VSS));
        I(DN, VSS) <+ gout_n * V(DN, VSS) + cout_n * ddt(V(DN, VSS));

        // OUTPUT MATCH
        I(DP, CD1P) <+ V(DP, CD1P) / rd1_p;
        I(CD1P, RFOUTP) <+ cd1_p * ddt(V(CD1P, RFOUTP));
        I(RFOUTP, SHUNTP) <+ V(RFOUTP, SHUNTP) / rsil_p;
        I(RFOUTP, SHUNTP) <+ white_noise(kt4 / rsil_p, "rsil_p");
        I(SHUNTP, VSS) <+ cd2_p * ddt(V(SHUNTP, VSS));

        I(DN, CD1N) <+ V(DN, CD1N) / rd1_n;
        I(CD1N, RFOUTN) <+ cd1_n * ddt(V(CD1N, RFOUTN));
        I(RFOUTN, SHUNTN) <+ V(RFOUTN, SHUNTN) / rsil_n;
        I(RFOUTN, SHUNTN) <+ white_noise(kt4 / rsil_n, "rsil_n");
        I(SHUNTN, VSS) <+ cd2_n * ddt(V(SHUNTN, VSS));

        // SUPPLY BANK AND REFERENCE PIN
        I(VDD, BANK) <+ V(VDD, BANK) / rbank;
        I(BANK, VSS) <+ cbank * ddt(V(BANK, VSS));
        I(IREF, VSS) <+ V(IREF, VSS) / rref;
    end
endmodule
