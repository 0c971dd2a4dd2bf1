// ----------------------------------------------------------------------------
// anaverra_pa.va  behavioural model of the anaverra Class-E PA
// ----------------------------------------------------------------------------
// Quasi-static: every output follows its inputs at once (continuous time only).
// Class-E: sinusoidal output current Im sin(wt + phi), feed current Idc, switch
// off for 1 - D with the drain capacitance C = Coss + Cd charged by Idc - io,
// on for D through Ron (the exact RC solution, so a turn-on that is not at
// zero voltage dumps C's charge into Ron). Three linear conditions in
// (Idc, Im cos phi, Im sin phi): the mean drain voltage is the supply less the
// feed drop, and the drain fundamental equals ZL times the output current.
// Phasors: a sin(wt) + b cos(wt) <-> a + j b.
// Power steps: the switch, drv_last and the gate bias are four thermometer slices
// (cells0..cells3); each step's switch channel, drive current and bias current are
// parameters of that step, taken between steps by the count of cells switched in.
// The switch channel at current I: R(I) = R0/(1 - (I/Isat)^n)^(1/n).

`include "disciplines.vams"
`include "constants.vams"

module anaverra_pa(drive, vdrain, freq, vdd12, drv_en0, drv_en1, drv_en2, drv_en3,
                   bias_en0, bias_en1, bias_en2, bias_en3, det_en, tm_on, tm_sel,
                   pout, vdet, vrep, test);
    inout drive, vdrain, freq, vdd12, drv_en0, drv_en1, drv_en2, drv_en3;
    inout bias_en0, bias_en1, bias_en2, bias_en3, det_en, tm_on, tm_sel;
    inout pout, vdet, vrep, test;
    electrical drive, vdrain, freq, vdd12, drv_en0, drv_en1, drv_en2, drv_en3;
    electrical bias_en0, bias_en1, bias_en2, bias_en3, det_en, tm_on, tm_sel;
    electrical pout, vdet, vrep, test;

    // fit conditions
    parameter real tfit     = 27        from [-273:inf);  // C, temperature of the block runs
    parameter real vdd_fit  = 1.2       from (0:inf);     // V, 1.2 V rail of the block runs

    // slices: switch cells of each (switch.spice)
    parameter real cells0   = 7         from (0:inf);
    parameter real cells1   = 3         from [0:inf);
    parameter real cells2   = 6         from [0:inf);
    parameter real cells3   = 16        from [0:inf);

    // switch channel at each step, gate at vg_fit (switch_steps)
    parameter real ron0     = 7.247     from (0:inf);     // ohm, R0 at step 0
    parameter real ron1     = 5.073     from (0:inf);     // ohm
    parameter real ron2     = 3.171     from (0:inf);     // ohm
    parameter real ron3     = 1.585     from (0:inf);     // ohm, the full step
    parameter real isat0    = 0.03304   from (0:inf);     // A, Isat at step 0
    parameter real isat1    = 0.0472    from (0:inf);     // A
    parameter real isat2    = 0.07552   from (0:inf);     // A
    parameter real isat3    = 0.151     from (0:inf);     // A
    parameter real nsat     = 1.74      from (0:inf);     // 1, sharpness of the saturation
    parameter real asat     = 1.702;                      // 1, Isat ~ overdrive^asat
    parameter real vth      = 0.6859;                     // V, linear-region threshold from R0(vg)
    parameter real coss     = 1.423e-12 from [0:inf);     // F, output capacitance at the drain rail
    parameter real rstrap   = 0.135     from [0:inf);     // ohm, metal in series with the switch (pa_core)
    parameter real tc_ron   = 0;                          // 1/K, R0 temperature coefficient
    parameter real tc_vth   = 0;                          // V/K, threshold temperature coefficient

    // 1.2 V rail at each step (drv_steps, det_model), at vdd_fit and 2.44 GHz
    parameter real idrv0    = 0.007949  from [0:inf);     // A, drv_front and drv_last at step 0
    parameter real idrv1    = 0.01046   from [0:inf);     // A
    parameter real idrv2    = 0.01524   from [0:inf);     // A
    parameter real idrv3    = 0.02769   from [0:inf);     // A
    parameter real ibias0   = 0.0006518 from [0:inf);     // A, gate_bias at step 0
    parameter real ibias1   = 0.0008859 from [0:inf);     // A
    parameter real ibias2   = 0.001349  from [0:inf);     // A
    parameter real ibias3   = 0.002641  from [0:inf);     // A
    parameter real idet     = 0.000675  from [0:inf);     // A, detector

    // gate drive at each step (drv_steps): slice 0's gate, the rail's droop falls with the step
    parameter real vg_fit   = 1.213;                      // V, gate of the channel fit (full step's high level)
    parameter real vg_mean  = 0.7757;                     // V, gate mean (replica bias)
    parameter real t_edge   = 6.457e-11 from [0:inf);     // s, gate edge, full swing
    parameter real duty0    = 0.505     from (0:1);       // 1, gate duty at its mean level, step 0
    parameter real duty1    = 0.5084    from (0:1);
    parameter real duty2    = 0.5147    from (0:1);
    parameter real duty3    = 0.5312    from (0:1);
    parameter real vghi0    = 1.245;                      // V, gate high level, step 0
    parameter real vghi1    = 1.24;
    parameter real vghi2    = 1.231;
    parameter real vghi3    = 1.213;
    parameter real vglo0    = 0.3057;                     // V, gate low level, step 0
    parameter real vglo1    = 0.3022;
    parameter real vglo2    = 0.2959;
    parameter real vglo3    = 0.2901;

    // load network (load_net_ac), values at tfit
    parameter real cd       = 8.307e-13 from [0:inf);     // F, shunt capacitance at the drain
    parameter real l1       = 3.041e-09 from (0:inf);     // H, feed coil (rail side at AC ground)
    parameter real r1       = 8.089     from [0:inf);     // ohm, feed coil loss at 2.44 GHz
    parameter real l2       = 1.92e-09  from (0:inf);     // H, series coil
    parameter real r2       = 2.767     from [0:inf);     // ohm, series coil loss
    parameter real c2       = 1.531e-11 from (0:inf);     // F, series capacitor
    parameter real cb       = 2.3e-12   from [0:inf);     // F, shunt at the L-network input
    parameter real lm       = 2.007e-09 from (0:inf);     // H, L-network coil
    parameter real rm       = 2.493     from [0:inf);     // ohm, L-network coil loss
    parameter real co       = 2.486e-13 from [0:inf);     // F, shunt at RFOUT (pad, wire, detector)
    parameter real cm       = 7.338e-13 from (0:inf);     // F, L-network shunt capacitor
    parameter real lt       = 1.35e-09  from (0:inf);     // H, trap coil with its return
    parameter real rt       = 2.024     from [0:inf);     // ohm, trap coil loss
    parameter real rl       = 50        from (0:inf);     // ohm, load
    parameter real rfeed    = 2.499     from [0:inf);     // ohm, feed coil DC resistance at tfit
    // coils' metal series resistance at 27 C: the part with TopMetal2's coefficient
    parameter real r1_metal = 2.499     from [0:inf);     // ohm
    parameter real r2_metal = 2.494     from [0:inf);     // ohm
    parameter real rm_metal = 2.611     from [0:inf);     // ohm
    parameter real rt_metal = 1.969     from [0:inf);     // ohm
    parameter real tc_metal = 0.0038;                     // 1/K, TopMetal2

    // detector (det_model): VDET - VREP at RFOUT peaks of 0, 0.3, ... 1.5 V, taken
    // between them on straight lines; the first is the floor with no output
    parameter real det_d0   = -0.08797;                   // V, at 0 V peak
    parameter real det_d1   = -0.1269;                    // V, at 0.3 V
    parameter real det_d2   = -0.2162;                    // V, at 0.6 V
    parameter real det_d3   = -0.317;                     // V, at 0.9 V
    parameter real det_d4   = -0.4159;                    // V, at 1.2 V
    parameter real det_d5   = -0.4937;                    // V, at 1.5 V
    parameter real vrep0    = 0.6308;                     // V, replica level
    parameter real tc_vrep  = 0;                          // V/K, replica level coefficient

    // outputs
    parameter real rout     = 1         from (0:inf);     // ohm, output source resistance
    parameter real roff     = 1e9       from (0:inf);     // ohm, TEST with the mux off
    parameter real vsmooth  = 0.02      from (0:inf);     // V, width of the logic steps

    real w, f, temp_c, dt, vdd, g_on, g_drv, g_det, g_tm, g_sel, g1, g2, g3, cells, n0, n1, n2, n3;
    real r0_t, isat_t, ovd, i_on, r_on, u, w_sum, r_sum, ron_new, i12;
    integer k;
    real vth_t, vmid, vhi, vlo, dty, cap, r1_t, r2_t, rm_t, rt_t, rf_t;
    real zt_re, zt_im, yo_re, yo_im, zo_re, zo_im, zm_re, zm_im, ym_re, ym_im;
    real zx_re, zx_im, zs_re, zs_im, zf_re, zf_im, yl_re, yl_im, zl_re, zl_im;
    real h_re, h_im, t_re, t_im, u_re, u_im, d;
    real a00, a01, a02, a10, a11, a12, a20, a21, a22, c00, c01, c02, det3;
    real t_off, i_off, p_off, p_1, keep, ron_use, th_off, th_on;
    integer pass;
    real idc, ic, is, vd_re, vd_im, vo_re, vo_im, p_out, amp, vdiff, vrep_v, vsel;

    // logic level to a smooth 0..1 step
    analog function real step01;
        input x, width;
        real x, width;
        begin
            step01 = 0.5*(1 + tanh(x/width));
        end
    endfunction

    // a step's parameter at n cells switched in: through the steps' values at their
    // cumulative cells m0..m3, in proportion to n under the least step
    analog function real at_cells;
        input n, m0, m1, m2, m3, p0, p1, p2, p3;
        real n, m0, m1, m2, m3, p0, p1, p2, p3;
        begin
            if (n <= m0)
                at_cells = p0*n/m0;
            else if (n <= m1)
                at_cells = p0 + (p1 - p0)*(n - m0)/max(m1 - m0, 1e-9);
            else if (n <= m2)
                at_cells = p1 + (p2 - p1)*(n - m1)/max(m2 - m1, 1e-9);
            else
                at_cells = p2 + (p3 - p2)*(n - m2)/max(m3 - m2, 1e-9);
        end
    endfunction

    // the detector's table at peak a: straight lines between the 0.3 V points, the last
    // one carried on past 1.5 V
    analog function real det_table;
        input a, d0, d1, d2, d3, d4, d5;
        real a, d0, d1, d2, d3, d4, d5;
        real x;
        begin
            x = max(a, 0)/0.3;
            if (x <= 1)
                det_table = d0 + (d1 - d0)*x;
            else if (x <= 2)
                det_table = d1 + (d2 - d1)*(x - 1);
            else if (x <= 3)
                det_table = d2 + (d3 - d2)*(x - 2);
            else if (x <= 4)
                det_table = d3 + (d4 - d3)*(x - 3);
            else
                det_table = d4 + (d5 - d4)*(x - 4);
        end
    endfunction

    // Fourier figure of the drain voltage for source currents (idc, ic, is):
    // which 0 mean, 1 sin coefficient, 2 cos coefficient; off on [0, th1), on after
    analog function real classe;
        input idc, ic, is, which, dty, ronv, capv, wv;
        real idc, ic, is, which, dty, ronv, capv, wv;
        real th1, thon, a, wc, s1, c1, s2, doff, rdc, p, q, e, vp1, vp2, v0, k;
        real m_off, c_off, s_off, m_on, c_on, s_on, j_re, j_im, n;
        begin
            th1 = 2*`M_PI*(1 - dty);
            thon = 2*`M_PI - th1;
            a = wv*ronv*capv;                      // on-state RC in radians
            wc = wv*capv;
            s1 = sin(th1); c1 = cos(th1); s2 = sin(2*th1);
            // off: C charged by Idc - io
            doff = (idc*th1 + ic*(c1 - 1) - is*s1)/wc;
            // on: particular solution Ron (Idc - io) through the RC lag
            rdc = ronv*idc;
            p = (-ronv*ic - a*ronv*is)/(1 + a*a);
            q = (a*ronv*ic - ronv*is)/(1 + a*a);
            e = exp(-thon/a);
            vp1 = rdc + p*s1 + q*c1;
            vp2 = rdc + q;
            // periodic start: v(2 pi) = v(0)
            v0 = (vp2 + e*(doff - vp1))/(1 - e);
            k = v0 + doff - vp1;                   // charge dumped at turn-on
            m_off = v0*th1 + (idc*th1*th1/2 + ic*(s1 - th1) - is*(1 - c1))/wc;
            c_off = v0*s1 + (idc*(th1*s1 + c1 - 1) + ic*(th1/2 + s2/4 - s1) - is*s1*s1/2)/wc;
            s_off = v0*(1 - c1) + (idc*(s1 - th1*c1) + ic*(s1*s1/2 - (1 - c1))
                    - is*(th1/2 - s2/4))/wc;
            m_on = rdc*thon + p*(c1 - 1) - q*s1 + k*a*(1 - e);
            c_on = -rdc*s1 - p*s1*s1/2 + q*(thon/2 - s2/4);
            s_on = rdc*(c1 - 1) + p*(thon/2 + s2/4) - q*s1*s1/2;
            // exponential part: -a (1 + j a)/(1 + a^2) ((e - c1) - j s1)
            n = -a/(1 + a*a);
            j_re = n*((e - c1) + a*s1);
            j_im = n*(a*(e - c1) - s1);
            c_on = c_on + k*j_re;
            s_on = s_on + k*j_im;
            if (which < 0.5)
                classe = (m_off + m_on)/(2*`M_PI);
            else if (which < 1.5)
                classe = (s_off + s_on)/`M_PI;
            else
                classe = (c_off + c_on)/`M_PI;
        end
    endfunction

    analog begin
        f = max(V(freq), 0.1)*1e9;
        w = 2*`M_PI*f;
        temp_c = $temperature - `P_CELSIUS0;
        dt = temp_c - tfit;
        vdd = V(vdrain);

        // enables and drive: smooth steps at half the 1.2 V rail. Slice 0 and the drive
        // turn the PA on; slices 1 to 3 add their cells while both their enables are high
        g_drv = step01(V(drv_en0) - V(vdd12)/2, vsmooth)*step01(V(drive) - V(vdd12)/2, vsmooth);
        g_on = g_drv*step01(V(bias_en0) - V(vdd12)/2, vsmooth);
        g1 = step01(V(drv_en1) - V(vdd12)/2, vsmooth)*step01(V(bias_en1) - V(vdd12)/2, vsmooth);
        g2 = step01(V(drv_en2) - V(vdd12)/2, vsmooth)*step01(V(bias_en2) - V(vdd12)/2, vsmooth);
        g3 = step01(V(drv_en3) - V(vdd12)/2, vsmooth)*step01(V(bias_en3) - V(vdd12)/2, vsmooth);

        // step: cells switched in, and each step's cumulative cells
        cells = cells0 + g1*cells1 + g2*cells2 + g3*cells3;
        n0 = cells0;
        n1 = n0 + cells1;
        n2 = n1 + cells2;
        n3 = n2 + cells3;

        g_det = step01(V(det_en) - V(vdd12)/2, vsmooth);
        g_tm = step01(V(tm_on) - V(vdd12)/2, vsmooth);
        g_sel = step01(V(tm_sel) - V(vdd12)/2, vsmooth);

        // gate at the step: mean from the replica bias, which follows the switch's
        // threshold; swing with the 1.2 V rail
        vth_t = vth + tc_vth*dt;
        vmid = vg_mean + tc_vth*dt;
        vhi = vmid + (at_cells(cells, n0, n1, n2, n3, vghi0, vghi1, vghi2, vghi3) - vg_mean)*V(vdd12)/vdd_fit;
        vlo = vmid + (at_cells(cells, n0, n1, n2, n3, vglo0, vglo1, vglo2, vglo3) - vg_mean)*V(vdd12)/vdd_fit;
        // channel at the step: R0 ~ 1/(vg - vth), Isat ~ (vg - vth)^asat, both with the
        // mobility's temperature coefficient; metal straps in series
        ovd = max(vhi - vth_t, 0.05)/(vg_fit - vth);
        r0_t = (1 + tc_ron*dt)/(ovd*at_cells(cells, n0, n1, n2, n3, 1/ron0, 1/ron1, 1/ron2, 1/ron3));
        isat_t = at_cells(cells, n0, n1, n2, n3, isat0, isat1, isat2, isat3)*pow(ovd, asat)/(1 + tc_ron*dt);
        // conduction duty at full R0: the conductance ramps with the overdrive along
        // each gate edge, so the equivalent crossing is halfway from vth to the high level
        dty = at_cells(cells, n0, n1, n2, n3, duty0, duty1, duty2, duty3)
              + 2*f*t_edge*(vmid - 0.5*(vth_t + vhi))/max(vhi - vlo, 0.05);
        dty = min(max(dty, 0.2), 0.8);
        cap = coss + cd;


        // coil losses: metal part with TopMetal2's coefficient
        r1_t = r1 + r1_metal*tc_metal*dt;
        r2_t = r2 + r2_metal*tc_metal*dt;
        rm_t = rm + rm_metal*tc_metal*dt;
        rt_t = rt + rt_metal*tc_metal*dt;
        rf_t = rfeed*(1 + tc_metal*(temp_c - 27))/(1 + tc_metal*(tfit - 27));

        // load network at f: trap, RFOUT node, Lm, MATCH node, series branch, feed
        zt_re = rt_t; zt_im = w*lt - 1/(w*cm);
        d = zt_re*zt_re + zt_im*zt_im;
        yo_re = 1/rl + zt_re/d; yo_im = w*co - zt_im/d;
        d = yo_re*yo_re + yo_im*yo_im;
        zo_re = yo_re/d; zo_im = -yo_im/d;                 // RFOUT node impedance
        zm_re = rm_t + zo_re; zm_im = w*lm + zo_im;
        d = zm_re*zm_re + zm_im*zm_im;
        ym_re = zm_re/d; ym_im = w*cb - zm_im/d;
        d = ym_re*ym_re + ym_im*ym_im;
        zx_re = ym_re/d; zx_im = -ym_im/d;                 // MATCH node impedance
        zs_re = r2_t + zx_re; zs_im = w*l2 - 1/(w*c2) + zx_im;
        zf_re = r1_t; zf_im = w*l1;
        d = zs_re*zs_re + zs_im*zs_im;
        yl_re = zs_re/d; yl_im = -zs_im/d;
        d = zf_re*zf_re + zf_im*zf_im;
        yl_re = yl_re + zf_re/d; yl_im = yl_im - zf_im/d;
        d = yl_re*yl_re + yl_im*yl_im;
        zl_re = yl_re/d; zl_im = -yl_im/d;                 // ZL: series branch || feed
        // transfer V(RFOUT)/V(DRAIN) = Zmatch Zout / (Zs Zm)
        t_re = zx_re*zo_re - zx_im*zo_im; t_im = zx_re*zo_im + zx_im*zo_re;
        u_re = zs_re*zm_re - zs_im*zm_im; u_im = zs_re*zm_im + zs_im*zm_re;
        d = u_re*u_re + u_im*u_im;
        h_re = (t_re*u_re + t_im*u_im)/d;
        h_im = (t_im*u_re - t_re*u_im)/d;

        // switch resistance at the on-phase's current: each pass takes R(I) over the
        // previous pass's switch current Idc - io, weighted by i^2 (the loss), and moves
        // halfway (geometric) to it. A current at Isat is held just under it, so that
        // R stays finite for Newton while the channel saturates.
        ron_use = r0_t + rstrap;
        th_off = 2*`M_PI*(1 - dty);
        th_on = 2*`M_PI - th_off;
        for (pass = 0; pass < 8; pass = pass + 1) begin
            // Class-E conditions, columns for unit Idc, Ic, Is
            a00 = classe(1, 0, 0, 0, dty, ron_use, cap, w) + rf_t;
            a01 = classe(0, 1, 0, 0, dty, ron_use, cap, w);
            a02 = classe(0, 0, 1, 0, dty, ron_use, cap, w);
            a10 = classe(1, 0, 0, 1, dty, ron_use, cap, w);
            a11 = classe(0, 1, 0, 1, dty, ron_use, cap, w) - zl_re;
            a12 = classe(0, 0, 1, 1, dty, ron_use, cap, w) + zl_im;
            a20 = classe(1, 0, 0, 2, dty, ron_use, cap, w);
            a21 = classe(0, 1, 0, 2, dty, ron_use, cap, w) - zl_im;
            a22 = classe(0, 0, 1, 2, dty, ron_use, cap, w) - zl_re;
            c00 = a11*a22 - a12*a21;
            c01 = -(a10*a22 - a12*a20);
            c02 = a10*a21 - a11*a20;
            det3 = a00*c00 + a01*c01 + a02*c02;
            idc = vdd*c00/det3;
            ic = vdd*c01/det3;
            is = vdd*c02/det3;
            // R(I) over 24 points of the on-phase
            w_sum = 1e-18;
            r_sum = 0;
            for (k = 0; k < 24; k = k + 1) begin
                i_on = idc - ic*sin(th_off + (k + 0.5)*th_on/24) - is*cos(th_off + (k + 0.5)*th_on/24);
                u = sqrt(i_on*i_on + 1e-12)/isat_t;
                u = u/pow(1 + pow(u/0.98, 40), 1.0/40);
                r_on = r0_t/pow(1 - pow(u, nsat), 1/nsat);
                w_sum = w_sum + i_on*i_on;
                r_sum = r_sum + i_on*i_on*r_on;
            end
            ron_new = r_sum/w_sum + rstrap;
            ron_use = sqrt(ron_use*ron_new);
        end

        // drain fundamental and output
        vd_re = zl_re*ic - zl_im*is; vd_im = zl_re*is + zl_im*ic;
        vo_re = h_re*vd_re - h_im*vd_im; vo_im = h_re*vd_im + h_im*vd_re;
        // RFOUT peak; the 1 uV floor keeps sqrt's slope finite at zero supply
        // turn-off overlap: the channel turns off over the gate's fall from its high
        // level to the threshold while its current moves into C, and the drain rises
        // meanwhile; that costs I_off^2 t_off^2 / (24 C) a cycle, taken from the
        // fundamental power into the network
        t_off = t_edge*(vhi - vth_t)/max(vhi - vlo, 0.05);
        i_off = idc - is;                                 // Idc - io at turn-off (theta = 0)
        p_off = f*i_off*i_off*t_off*t_off/(24*cap);
        p_1 = 0.5*zl_re*(ic*ic + is*is);
        keep = max(1 - p_off/max(p_1, 1e-12), 0);
        amp = sqrt((vo_re*vo_re + vo_im*vo_im)*keep + 1e-12)*g_on;
        p_out = amp*amp/(2*rl);

        // detector: the block's table at the RFOUT peak; the floor moves with kT
        vdiff = det_table(amp, det_d0, det_d1, det_d2, det_d3, det_d4, det_d5)
                + det_d0*($temperature/(tfit + `P_CELSIUS0) - 1);
        vrep_v = vrep0 + tc_vrep*dt;
        vsel = g_sel*(vrep_v + vdiff) + (1 - g_sel)*vrep_v;

        // 1.2 V rail: drive with the rail and the frequency, bias branches with the rail
        // over the replica's level, detector with the rail
        i12 = g_drv*at_cells(cells, n0, n1, n2, n3, idrv0, idrv1, idrv2, idrv3)*(V(vdd12)/vdd_fit)*(f/2.44e9)
              + g_on*at_cells(cells, n0, n1, n2, n3, ibias0, ibias1, ibias2, ibias3)
                *max(V(vdd12) - vg_mean, 0)/(vdd_fit - vg_mean)
              + g_det*idet*V(vdd12)/vdd_fit;

        I(vdrain) <+ g_on*idc;
        I(vdd12) <+ i12;
        I(pout) <+ (V(pout) - p_out)/rout;
        I(vdet) <+ (V(vdet) - g_det*(vrep_v + vdiff))/rout;
        I(vrep) <+ (V(vrep) - g_det*vrep_v)/rout;
        I(test) <+ V(test)*(g_tm/rout + (1 - g_tm)/roff) - g_tm*g_det*vsel/rout;
    end
endmodule
