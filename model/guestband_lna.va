`include "constants.vams"
`include "disciplines.vams"

module guestband_lna(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical na, nb, ng, ns, mid;
    electrical lg_x, l1_x, ls_x;

    // COILS, lumped with their series and parallel loss as outside the core
    parameter real lg = 9.9e-9 from (0:inf);
    parameter real l1 = 11.4e-9 from (0:inf);
    parameter real ls = 0.52e-9 from (0:inf);
    parameter real coil_a = 4.17e8 from (0:inf);   // series loss per henry, ohm/H
    parameter real coil_b = 4.74e-12 from (0:inf); // henry per parallel-loss ohm, H/ohm

    // MATCH CAPACITORS
    parameter real cc = 5.45e-12 from (0:inf);     // coupling capacitor, RFIN to NA
    parameter real c1 = 1.17e-12 from (0:inf);     // tank capacitor across L1

    // WIRING
    parameter real c_rfin = 0.3e-12 from [0:inf);  // Cc bottom plate and pad
    parameter real g_na = 3e-4 from [0:inf);       // bias feed at NA
    parameter real c_na = 0.1e-12 from [0:inf);
    parameter real c_nb = 0.1e-12 from [0:inf);    // C1 bottom plate
    parameter real c_ng = 0.5e-12 from [0:inf);    // gate wiring and pad
    parameter real c_ns = 0.1e-12 from [0:inf);    // source straps
    parameter real c_mid = 0.1e-12 from [0:inf);
    parameter real c_out = 0.2e-12 from [0:inf);
    parameter real c_rfin_na = 0.1e-12 from [0:inf); // across Cc
    parameter real c_nb_ng = 0.05e-12 from [0:inf);  // across C1
    parameter real c_ng_ns = 0.02e-12 from [0:inf);
    parameter real c_ng_mid = 0.02e-12 from [0:inf);
    parameter real c_ns_mid = 0.05e-12 from [0:inf);
    parameter real c_mid_rfout = 0.03e-12 from [0:inf);

    // INPUT DEVICE M1
    parameter real gm = 60e-3 from (0:inf);
    parameter real gmbs = 10e-3 from [0:inf);
    parameter real gds = 4e-3 from [0:inf);
    parameter real cgs = 0.5e-12 from [0:inf);     // intrinsic and overlap
    parameter real cgd = 0.17e-12 from [0:inf);
    parameter real cgb = 0.05e-12 from [0:inf);
    parameter real csb = 0.2e-12 from [0:inf);     // source junctions on NS
    parameter real cdb = 0.1e-12 from [0:inf);     // drain junctions on the cascode node
    parameter real g3 = 0 from (-inf:inf);         // cubic transconductance, A/V^3
    parameter real gamma = 1 from [0:inf);         // drain noise factor of M1 and M2

    // CASCODE DEVICE M2, gate on VCAS
    parameter real gm2 = 60e-3 from (0:inf);
    parameter real gmbs2 = 10e-3 from [0:inf);
    parameter real gds2 = 4e-3 from [0:inf);
    parameter real cgs2 = 0.25e-12 from [0:inf);
    parameter real cgd2 = 0.09e-12 from [0:inf);
    parameter real csb2 = 0.1e-12 from [0:inf);
    parameter real cdb2 = 0.1e-12 from [0:inf);

    // LOAD
    parameter real r_load = 150 from (0:inf);

    // OUTPUT LIMIT, the supply at the corner
    parameter real v_dd = 1.8 from (0:inf);

    real vgs, law, square, id, id2;

    analog begin
        // input network
        I(rfin, vss) <+ c_rfin*ddt(V(rfin, vss));
        I(rfin, na) <+ cc*ddt(V(rfin, na));
        I(na, vss) <+ g_na*V(na, vss) + white_noise(4*`P_K*$temperature*g_na, "feed");
        I(na, vss) <+ c_na*ddt(V(na, vss));
        I(nb, vss) <+ c_nb*ddt(V(nb, vss));
        I(nb, ng) <+ c1*ddt(V(nb, ng));
        I(ng, vss) <+ c_ng*ddt(V(ng, vss));
        I(ns, vss) <+ c_ns*ddt(V(ns, vss));
        I(rfin, na) <+ c_rfin_na*ddt(V(rfin, na));
        I(nb, ng) <+ c_nb_ng*ddt(V(nb, ng));
        I(ng, ns) <+ c_ng_ns*ddt(V(ng, ns));
        I(ng, mid) <+ c_ng_mid*ddt(V(ng, mid));
        I(ns, mid) <+ c_ns_mid*ddt(V(ns, mid));
        I(mid, rfout) <+ c_mid_rfout*ddt(V(mid, rfout));

        // coils: L in series with coil_a*L, shunted by L/coil_b
        V(na, lg_x) <+ lg*ddt(I(na, lg_x));
        I(lg_x, nb) <+ V(lg_x, nb)/(coil_a*lg) + white_noise(4*`P_K*$temperature/(coil_a*lg), "lg_series");
        I(na, nb) <+ V(na, nb)*coil_b/lg + white_noise(4*`P_K*$temperature*coil_b/lg, "lg_parallel");
        V(nb, l1_x) <+ l1*ddt(I(nb, l1_x));
        I(l1_x, ng) <+ V(l1_x, ng)/(coil_a*l1) + white_noise(4*`P_K*$temperature/(coil_a*l1), "l1_series");
        I(nb, ng) <+ V(nb, ng)*coil_b/l1 + white_noise(4*`P_K*$temperature*coil_b/l1, "l1_parallel");
        V(ns, ls_x) <+ ls*ddt(I(ns, ls_x));
        I(ls_x, vss) <+ V(ls_x, vss)/(coil_a*ls) + white_noise(4*`P_K*$temperature/(coil_a*ls), "ls_series");
        I(ns, vss) <+ V(ns, vss)*coil_b/ls + white_noise(4*`P_K*$temperature*coil_b/ls, "ls_parallel");

        // M1: drain current from the cascode node into NS
        // The law has exactly g3 as its third-order term and stays monotonic for either sign.
        vgs = V(ng, ns);
        if (g3 < 0)
            law = gm*vgs/sqrt(1 - 2*g3/gm*vgs*vgs);
        else
            law = gm*vgs + g3*vgs*vgs*vgs;

        // The signal current is held within VDD/(2 RL) either way. Under a large tone M1's
        // rectified current takes the mean of RFOUT to about mid-rail, and below the knee of
        // M2 the stack still conducts in triode, so the swing spans both rails.
        // x/(1 + (x/L)^8)^(1/8) has slope 1 and no term of order 2 to 8 at zero, so the cubic
        // stays the only third-order term. guestband/model.py limits the same way and must
        // follow any change here.
        square = law*law*(2*r_load/v_dd)*(2*r_load/v_dd);
        id = law/pow(1 + square*square*square*square, 0.125) + gmbs*V(vss, ns) + gds*V(mid, ns);
        I(mid, ns) <+ id + white_noise(4*`P_K*$temperature*gamma*gm, "drain");
        I(ng, ns) <+ cgs*ddt(V(ng, ns));
        I(ng, mid) <+ cgd*ddt(V(ng, mid));
        I(ng, vss) <+ cgb*ddt(V(ng, vss));
        I(ns, vss) <+ csb*ddt(V(ns, vss));
        I(mid, vss) <+ cdb*ddt(V(mid, vss));

        // M2: common gate, VCAS is AC ground
        id2 = (gm2 + gmbs2)*V(vss, mid) + gds2*V(rfout, mid);
        I(rfout, mid) <+ id2 + white_noise(4*`P_K*$temperature*gamma*gm2, "drain2");
        I(mid, vss) <+ (cgs2 + csb2 + c_mid)*ddt(V(mid, vss));
        I(rfout, vss) <+ (cgd2 + cdb2)*ddt(V(rfout, vss));

        // load
        I(rfout, vss) <+ V(rfout, vss)/r_load + c_out*ddt(V(rfout, vss))
            + white_noise(4*`P_K*$temperature/r_load, "load");
    end
endmodule
