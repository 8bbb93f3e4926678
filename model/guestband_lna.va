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

    // MATCH AND CORE PASSIVES
    parameter real cc = 5.45e-12 from (0:inf);     // coupling capacitor, RFIN to NA
    parameter real c1 = 1.17e-12 from (0:inf);     // tank capacitor across L1
    parameter real c_rfin = 0.3e-12 from [0:inf);  // Cc bottom plate and pad
    parameter real g_na = 3e-4 from [0:inf);       // bias feed at NA
    parameter real c_na = 0.1e-12 from [0:inf);
    parameter real c_nb = 0.1e-12 from [0:inf);    // C1 bottom plate
    parameter real c_ng = 0.5e-12 from [0:inf);    // gate wiring and pad

    // INPUT DEVICE
    parameter real cgs = 1.5e-12 from [0:inf);
    parameter real c_ns = 0.3e-12 from [0:inf);    // source junction and wiring
    parameter real c_gd = 0.2e-12 from [0:inf);
    parameter real gm = 60e-3 from (0:inf);
    parameter real g3 = 0 from (-inf:inf);         // cubic transconductance, A/V^3
    parameter real gamma = 1 from [0:inf);         // drain noise factor

    // CASCODE AND LOAD
    parameter real g_mid = 50e-3 from (0:inf);     // cascode source conductance
    parameter real g_ds = 2e-3 from [0:inf);       // cascode output conductance
    parameter real c_mid = 0.5e-12 from [0:inf);
    parameter real r_load = 300 from (0:inf);
    parameter real c_out = 0.3e-12 from [0:inf);

    real vgs, id;

    analog begin
        // input network
        I(rfin, vss) <+ c_rfin*ddt(V(rfin, vss));
        I(rfin, na) <+ cc*ddt(V(rfin, na));
        I(na, vss) <+ g_na*V(na, vss) + white_noise(4*`P_K*$temperature*g_na, "feed");
        I(na, vss) <+ c_na*ddt(V(na, vss));
        I(nb, vss) <+ c_nb*ddt(V(nb, vss));
        I(nb, ng) <+ c1*ddt(V(nb, ng));
        I(ng, vss) <+ c_ng*ddt(V(ng, vss));
        I(ng, ns) <+ cgs*ddt(V(ng, ns));
        I(ns, vss) <+ c_ns*ddt(V(ns, vss));
        I(ng, mid) <+ c_gd*ddt(V(ng, mid));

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

        // M1: drain current with its cubic term, into the cascode source
        vgs = V(ng, ns);
        id = gm*vgs + g3*vgs*vgs*vgs;
        I(mid, ns) <+ id + white_noise(4*`P_K*$temperature*gamma*gm, "drain");

        // M2: common gate, passes the current on with the pole at its source
        I(mid, vss) <+ c_mid*ddt(V(mid, vss));
        I(rfout, mid) <+ -g_mid*V(mid, vss) + g_ds*V(rfout, mid);

        // load
        I(rfout, vss) <+ V(rfout, vss)/r_load + c_out*ddt(V(rfout, vss))
            + white_noise(4*`P_K*$temperature/r_load, "load");
    end
endmodule
