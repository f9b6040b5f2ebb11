// Answatt heater power, from the design's equations and block simulations

`include "disciplines.vams"

// P = N Rref (8/3) IU (Ictrl - Iea) / (f g), where
//   IX = I(HTR) / N           sense ratio of aw_driver and aw_sense, against V(HTR) and I(HTR)
//   IY = V(HTR) g / Rref      copy of aw_ccii into aw_rref, g against V(HTR)
//   IU = ku VCTRL / Rc        aw_vtoi, Ictrl = kc (3/8) IU
//   IOUT = f 3 IX IY / (8 IU) aw_tlcore, f against ln(IX/IY), sqrt(IX IY)/IU and IU
//   Iea = Ictrl - IOUT        the current that aw_ea takes at SUM to hold its gate at the driver's
// Every shape (N over V(HTR), g over V(HTR), ku and kc over VCTRL, f over its three inputs) comes
// from block simulations at the reference supply vref and temperature tref, the corner's own.
//
// Supply and temperature move each block by a factor of its own, set by block simulations of the
// same benches at other supplies (2.7 to 3.6 V) and temperatures (0, 27 and 70 C) at the 1 kOhm
// operating point. Rref, N, g, ku, kc and f scale by (1 + l1 dV + l2 dV^2)(1 + t1 dT + t2 dT^2),
// with dV = VDD - vref and dT the temperature less tref, and Iea adds l1 dV + l2 dV^2 + t1 dT + t2 dT^2.
// The temperature terms thus carry Rref's and Rc's drift, the sense ratio's, the conveyor's and the
// core's, and the core also follows the change of IU that Rc's drift brings through its level terms.
// With every factor at 0 the model holds at the reference condition alone, as the model bench uses it.

module answatt_va(VDD, VSS, HTR, VCTRL, T0, T1, T2, T3, T4, T5);
    inout VDD, VSS, HTR;
    input VCTRL, T0, T1, T2, T3, T4, T5;
    electrical VDD, VSS, HTR, VCTRL, T0, T1, T2, T3, T4, T5;

    // DESIGN CONSTANTS
    parameter real rc = 55.2e3;
    parameter real p_ref = 1e-3;
    parameter real v_ref = 1.0;
    parameter real vctrl_ref = 0.6;

    // REFERENCE CONDITIONS
    parameter real vref = 3.3;
    parameter real tref = 27;

    // REFERENCE RESISTOR
    parameter real rref_base = 72.46e3;
    parameter real rref_seg0 = 431.3;
    parameter real rref_seg1 = 862.6;
    parameter real rref_seg2 = 1725.2;
    parameter real rref_seg3 = 3450.4;
    parameter real rref_seg4 = 6900.8;
    parameter real rref_seg5 = 13801.6;
    parameter real rref_l1 = 0;
    parameter real rref_l2 = 0;
    parameter real rref_t1 = 0;
    parameter real rref_t2 = 0;

    // SENSE RATIO
    parameter real sense_n0 = 100;
    parameter real sense_v1 = 0;
    parameter real sense_v2 = 0;
    parameter real sense_v3 = 0;
    parameter real sense_v4 = 0;
    parameter real sense_i1 = 0;
    parameter real sense_l1 = 0;
    parameter real sense_l2 = 0;
    parameter real sense_t1 = 0;
    parameter real sense_t2 = 0;

    // VOLTAGE CONVEYOR
    parameter real conv_g0 = 1;
    parameter real conv_v1 = 0;
    parameter real conv_v2 = 0;
    parameter real conv_v3 = 0;
    parameter real conv_l1 = 0;
    parameter real conv_l2 = 0;
    parameter real conv_t1 = 0;
    parameter real conv_t2 = 0;

    // V-TO-I CONVERTER
    parameter real vtoi_u0 = 1;
    parameter real vtoi_u1 = 0;
    parameter real vtoi_u2 = 0;
    parameter real vtoi_c0 = 1;
    parameter real vtoi_c1 = 0;
    parameter real vtoi_c2 = 0;
    parameter real vtoi_ul1 = 0;
    parameter real vtoi_ul2 = 0;
    parameter real vtoi_ut1 = 0;
    parameter real vtoi_ut2 = 0;
    parameter real vtoi_cl1 = 0;
    parameter real vtoi_cl2 = 0;
    parameter real vtoi_ct1 = 0;
    parameter real vtoi_ct2 = 0;

    // CORE
    parameter real core_iu_ref = 10.97e-6;
    parameter real core_f0 = 1;
    parameter real core_u1 = 0;
    parameter real core_u2 = 0;
    parameter real core_u3 = 0;
    parameter real core_u4 = 0;
    parameter real core_s1 = 0;
    parameter real core_su = 0;
    parameter real core_s2 = 0;
    parameter real core_i1 = 0;
    parameter real core_i2 = 0;
    parameter real core_i3 = 0;
    parameter real core_l1 = 0;
    parameter real core_l2 = 0;
    parameter real core_t1 = 0;
    parameter real core_t2 = 0;

    // ERROR AMPLIFIER
    parameter real ea_i0 = 0;
    parameter real ea_l1 = 0;
    parameter real ea_l2 = 0;
    parameter real ea_t1 = 0;
    parameter real ea_t2 = 0;

    real vdd, vh, vs, vc, dv, dt, x, en, code_r;
    real b0, b1, b2, b3, b4, b5;
    real rref, n_v, g, iu, ictrl, iea, kline, ktemp;
    real p, ih, ix, iy, u, s, li, lnf, f, n;
    integer k;

    analog begin
        vdd = V(VDD, VSS);
        vh = V(HTR, VSS);

        // The error terms are evaluated within the ranges that the blocks were simulated over,
        // so that a supply ramp or a heater near 0 V meets no logarithm of a negative number.
        vs = min(max(vh, 0.3), 2.0);
        vc = min(max(V(VCTRL, VSS), 0.2), 1.0);
        dv = min(max(vdd, 2.4), 3.9) - vref;
        dt = $temperature - 273.15 - tref;

        // TRIM CODE
        b0 = 0.5 * (1 + tanh((V(T0, VSS) - 0.5 * vdd) / 0.02));
        b1 = 0.5 * (1 + tanh((V(T1, VSS) - 0.5 * vdd) / 0.02));
        b2 = 0.5 * (1 + tanh((V(T2, VSS) - 0.5 * vdd) / 0.02));
        b3 = 0.5 * (1 + tanh((V(T3, VSS) - 0.5 * vdd) / 0.02));
        b4 = 0.5 * (1 + tanh((V(T4, VSS) - 0.5 * vdd) / 0.02));
        b5 = 0.5 * (1 + tanh((V(T5, VSS) - 0.5 * vdd) / 0.02));

        // REFERENCE RESISTOR
        rref = rref_base + b0 * rref_seg0 + b1 * rref_seg1 + b2 * rref_seg2
            + b3 * rref_seg3 + b4 * rref_seg4 + b5 * rref_seg5;
        rref = rref * (1 + rref_l1 * dv + rref_l2 * dv * dv) * (1 + rref_t1 * dt + rref_t2 * dt * dt);

        // VOLTAGE CONVEYOR
        x = vs - v_ref;
        g = conv_g0 * (1 + conv_v1 * x + conv_v2 * x * x + conv_v3 * x * x * x);
        g = g * (1 + conv_l1 * dv + conv_l2 * dv * dv) * (1 + conv_t1 * dt + conv_t2 * dt * dt);
        iy = vs * g / rref;

        // V-TO-I CONVERTER
        iu = vtoi_u0 * (1 + vtoi_u1 * (vc - vctrl_ref) + vtoi_u2 * (vc - vctrl_ref) * (vc - vctrl_ref));
        iu = iu * (1 + vtoi_ul1 * dv + vtoi_ul2 * dv * dv) * (1 + vtoi_ut1 * dt + vtoi_ut2 * dt * dt);
        iu = iu * vc / rc;
        ictrl = vtoi_c0 * (1 + vtoi_c1 * (vc - vctrl_ref) + vtoi_c2 * (vc - vctrl_ref) * (vc - vctrl_ref));
        ictrl = ictrl * (1 + vtoi_cl1 * dv + vtoi_cl2 * dv * dv) * (1 + vtoi_ct1 * dt + vtoi_ct2 * dt * dt);
        ictrl = ictrl * 3 * iu / 8;

        // ERROR AMPLIFIER
        iea = ea_i0 + ea_l1 * dv + ea_l2 * dv * dv + ea_t1 * dt + ea_t2 * dt * dt;

        // SENSE RATIO
        n_v = sense_n0 * (1 + sense_v1 * x + sense_v2 * x * x + sense_v3 * x * x * x + sense_v4 * x * x * x * x);
        n_v = n_v * (1 + sense_l1 * dv + sense_l2 * dv * dv) * (1 + sense_t1 * dt + sense_t2 * dt * dt);

        // CORE SUPPLY AND TEMPERATURE
        kline = 1 + core_l1 * dv + core_l2 * dv * dv;
        ktemp = 1 + core_t1 * dt + core_t2 * dt * dt;
        li = ln(max(iu, 1e-9) / core_iu_ref);

        // LOOP
        // The core's and the sense's errors depend on the operating point that they set, so the
        // power is found by a fixed-point iteration from the ideal value. Each pass changes it by
        // about a twentieth of the last change, and five leave less than 1e-6.
        p = n_v * rref * (8.0 / 3.0) * iu * (ictrl - iea) / g;
        for (k = 0; k < 5; k = k + 1) begin
            p = max(p, 1e-6);
            ih = p / vs;
            n = n_v * (1 + sense_i1 * ln(p / p_ref));
            ix = ih / n;
            u = ln(ix / iy);
            s = sqrt(ix * iy) / iu - 1;
            lnf = core_u1 * u + core_u2 * u * u + core_u3 * u * u * u + core_u4 * u * u * u * u
                + core_s1 * s + core_su * s * u + core_s2 * s * s + core_i1 * li + core_i2 * li * li + core_i3 * li * li * li;
            f = core_f0 * exp(lnf) * kline * ktemp;
            p = n * rref * (8.0 / 3.0) * iu * (ictrl - iea) / (f * g);
        end

        // POWER-UP
        // Power comes up from 1.5 to 2.5 V of supply, where the blocks are not characterised.
        if (vdd >= 2.5)
            en = 1;
        else if (vdd <= 1.5)
            en = 0;
        else
            en = (3 - 2 * (vdd - 1.5)) * (vdd - 1.5) * (vdd - 1.5);

        // OUTPUTS
        // The error terms take VCTRL within 0.2 to 1 V, and power follows VCTRL^2 outside. The heater
        // current is p / V(HTR), rounded off within 1 mV of 0 V.
        p = p * (V(VCTRL, VSS) / vc) * (V(VCTRL, VSS) / vc);
        ih = en * p / sqrt(vh * vh + 1e-6);
        I(HTR, VSS) <+ -ih;
        I(VDD, VSS) <+ ih;
    end
endmodule
