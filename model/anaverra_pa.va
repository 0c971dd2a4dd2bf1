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

`include "disciplines.vams"
`include "constants.vams"

module anaverra_pa(drive, vdrain, freq, vdd12, drv_en, bias_en, det_en, tm_on, tm_sel,
                   pout, vdet, vrep, test);
    inout drive, vdrain, freq, vdd12, drv_en, bias_en, det_en, tm_on, tm_sel;
    inout pout, vdet, vrep, test;
    electrical drive, vdrain, freq, vdd12, drv_en, bias_en, det_en, tm_on, tm_sel;
    electrical pout, vdet, vrep, test;

    // fit conditions
    parameter real tfit     = 27       from [-273:inf);  // C, temperature of the block runs
    parameter real vdd_fit  = 1.2      from (0:inf);     // V, 1.2 V rail of the block runs

    // switch (switch_rc)
    parameter real ron      = 1.5      from (0:inf);     // ohm, on-resistance at gate vg_hi
    parameter real vth      = 0.7;                       // V, linear-region threshold from Ron(vg)
    parameter real coss     = 1.4e-12  from [0:inf);     // F, output capacitance at the drain rail
    parameter real rstrap   = 0.135    from [0:inf);     // ohm, metal in series with the switch (pa_core)
    parameter real tc_ron   = 0;                         // 1/K, Ron temperature coefficient
    parameter real tc_vth   = 0;                         // V/K, threshold temperature coefficient
    parameter real vk       = 1e3      from (0:inf);     // V, Ron(V) = Ron(0)/(1 - V/vk) at the gate's high level
    parameter real vron     = 0.05     from (0:inf);     // V, drain voltage of the ron measurement

    // gate drive (drv_edge)
    parameter real duty     = 0.5      from (0:1);       // 1, gate duty at its mean level
    parameter real vg_mean  = 0.77;                      // V, gate mean (replica bias)
    parameter real vg_hi    = 1.22;                      // V, gate high level
    parameter real vg_lo    = 0.30;                      // V, gate low level
    parameter real t_edge   = 67e-12   from [0:inf);     // s, gate edge, full swing

    // load network (load_net_ac), values at tfit
    parameter real cd       = 0.5e-12  from [0:inf);     // F, shunt capacitance at the drain
    parameter real l1       = 5e-9     from (0:inf);     // H, feed coil (rail side at AC ground)
    parameter real r1       = 3        from [0:inf);     // ohm, feed coil loss at 2.44 GHz
    parameter real l2       = 1.2e-9   from (0:inf);     // H, series coil
    parameter real r2       = 2        from [0:inf);     // ohm, series coil loss
    parameter real c2       = 10e-12   from (0:inf);     // F, series capacitor
    parameter real cb       = 0.25e-12 from [0:inf);     // F, shunt at the L-network input
    parameter real lm       = 1.3e-9   from (0:inf);     // H, L-network coil
    parameter real rm       = 2        from [0:inf);     // ohm, L-network coil loss
    parameter real co       = 0.35e-12 from [0:inf);     // F, shunt at RFOUT (pad, wire, detector)
    parameter real cm       = 1.66e-12 from (0:inf);     // F, L-network shunt capacitor
    parameter real lt       = 0.56e-9  from (0:inf);     // H, trap coil with its return
    parameter real rt       = 0.9      from [0:inf);     // ohm, trap coil loss
    parameter real rl       = 50       from (0:inf);     // ohm, load
    parameter real rfeed    = 2.9      from [0:inf);     // ohm, feed coil DC resistance at tfit
    // coils' metal series resistance at 27 C: the part with TopMetal2's coefficient
    parameter real r1_metal = 2.945    from [0:inf);     // ohm
    parameter real r2_metal = 1.778    from [0:inf);     // ohm
    parameter real rm_metal = 1.911    from [0:inf);     // ohm
    parameter real rt_metal = 0.836    from [0:inf);     // ohm
    parameter real tc_metal = 3.8e-3;                    // 1/K, TopMetal2

    // detector (det_model): VDET - VREP = floor + K (sqrt(A^2 + a0^2) - a0)
    parameter real kdet     = -0.35;                     // V/V, gain to the RFOUT peak
    parameter real det_b    = 0;                         // V, intercept of the linear part
    parameter real det_floor = -0.04;                    // V, VDET - VREP with no output
    parameter real vrep0    = 0.63;                      // V, replica level
    parameter real tc_vrep  = 0;                         // V/K, replica level coefficient

    // outputs
    parameter real rout     = 1        from (0:inf);     // ohm, output source resistance
    parameter real roff     = 1e9      from (0:inf);     // ohm, TEST with the mux off
    parameter real vsmooth  = 0.02     from (0:inf);     // V, width of the logic steps

    real w, f, temp_c, dt, vdd, g_on, g_det, g_tm, g_sel;
    real ron_t, vth_t, vmid, vhi, vlo, dty, cap, r1_t, r2_t, rm_t, rt_t, rf_t;
    real zt_re, zt_im, yo_re, yo_im, zo_re, zo_im, zm_re, zm_im, ym_re, ym_im;
    real zx_re, zx_im, zs_re, zs_im, zf_re, zf_im, yl_re, yl_im, zl_re, zl_im;
    real h_re, h_im, t_re, t_im, u_re, u_im, d;
    real a00, a01, a02, a10, a11, a12, a20, a21, a22, c00, c01, c02, det3;
    real t_off, i_off, p_off, p_1, keep, ron_lin, ron_use, i2, i_rms, v_on, disc, th_off, th_on, sn1, cs1, sn2;
    integer pass;
    real idc, ic, is, vd_re, vd_im, vo_re, vo_im, p_out, amp, a0, vdiff, vrep_v, vsel;

    // logic level to a smooth 0..1 step
    analog function real step01;
        input x, width;
        real x, width;
        begin
            step01 = 0.5*(1 + tanh(x/width));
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

        // enables and drive: smooth steps at half the 1.2 V rail
        g_on = step01(V(drv_en) - V(vdd12)/2, vsmooth)*step01(V(bias_en) - V(vdd12)/2, vsmooth)
               *step01(V(drive) - V(vdd12)/2, vsmooth);
        g_det = step01(V(det_en) - V(vdd12)/2, vsmooth);
        g_tm = step01(V(tm_on) - V(vdd12)/2, vsmooth);
        g_sel = step01(V(tm_sel) - V(vdd12)/2, vsmooth);

        // gate: mean from the replica bias, which follows the switch's threshold;
        // swing with the 1.2 V rail
        vth_t = vth + tc_vth*dt;
        vmid = vg_mean + tc_vth*dt;
        vhi = vmid + (vg_hi - vg_mean)*V(vdd12)/vdd_fit;
        vlo = vmid + (vg_lo - vg_mean)*V(vdd12)/vdd_fit;
        // Ron ~ 1/(vg - vth) in the linear region, metal straps in series
        ron_t = ron*(1 + tc_ron*dt)*(vg_hi - vth)/max(vhi - vth_t, 0.05) + rstrap;
        // conduction duty at full Ron: the conductance ramps with the overdrive along
        // each gate edge, so the equivalent crossing is halfway from vth to the high level
        dty = duty + 2*f*t_edge*(vmid - 0.5*(vth_t + vhi))/max(vhi - vlo, 0.05);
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

        // Ron at the on-state current: the channel's resistance rises with the voltage
        // across it, Ron(V) = Ron0/(1 - V/vk), so each pass takes Ron at the previous
        // pass's switch current. The current that weighs the loss, int |i|^3 / int i^2,
        // is 1.2 times the RMS for a half-sine pulse.
        ron_lin = (ron_t - rstrap)*(1 - vron/vk);
        ron_use = ron_t;
        th_off = 2*`M_PI*(1 - dty);
        th_on = 2*`M_PI - th_off;
        sn1 = sin(th_off); cs1 = cos(th_off); sn2 = sin(2*th_off);
        for (pass = 0; pass < 3; pass = pass + 1) begin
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
            // RMS of the switch current Idc - io over the on-phase
            i2 = (idc*idc*th_on + ic*ic*(th_on/2 + sn2/4) + is*is*(th_on/2 - sn2/4)
                  - 2*idc*ic*(cs1 - 1) + 2*idc*is*sn1 - ic*is*sn1*sn1)/th_on;
            i_rms = sqrt(max(i2, 0) + 1e-12);
            // past 4 I Ron = vk the channel saturates and the quadratic has no root: a smooth
            // floor on its discriminant keeps the slope finite for Newton (a hard max stalled
            // the operating point at ss_hot)
            disc = 1 - 4*1.2*i_rms*ron_lin/vk;
            v_on = 0.5*vk*(1 - sqrt(0.5*(disc + sqrt(disc*disc + 1e-4))));
            ron_use = ron_lin/max(1 - v_on/vk, 0.2) + rstrap;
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

        // detector: follower's peak deficit fades with A; floor scales with kT
        a0 = max((det_floor - det_b)/kdet, 1e-3);
        vdiff = det_floor*($temperature/(tfit + `P_CELSIUS0))
                + kdet*(sqrt(amp*amp + a0*a0) - a0);
        vrep_v = vrep0 + tc_vrep*dt;
        vsel = g_sel*(vrep_v + vdiff) + (1 - g_sel)*vrep_v;

        I(vdrain) <+ g_on*idc;
        I(pout) <+ (V(pout) - p_out)/rout;
        I(vdet) <+ (V(vdet) - g_det*(vrep_v + vdiff))/rout;
        I(vrep) <+ (V(vrep) - g_det*vrep_v)/rout;
        I(test) <+ V(test)*(g_tm/rout + (1 - g_tm)/roff) - g_tm*g_det*vsel/rout;
    end
endmodule
