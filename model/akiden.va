// Akiden behavioural model: gain stage, current-reuse output stage and midpoint against trim code

`include "disciplines.vams"
`include "constants.vams"

module akiden(in, out, mid, vdd, vss);
    inout in, out, mid, vdd, vss;
    electrical in, out, mid, vdd, vss;

    // ports
    parameter real rin = 50 from (0:inf);
    parameter real rout = 50 from (0:inf);
    parameter real freq = 2.44e9 from (0:inf);

    // gain stage, in to the short-circuit current at gout, and its own admittance there
    parameter real gain_gm_ms = 60 from (0:inf);
    parameter real gain_expand_per_v2 = 0;
    parameter real gain_sat_ma = 20 from (0:inf);
    parameter real gain_smooth = 2 from (0:inf);
    parameter real gain_pm_deg = 0;
    parameter real gain_g_ms = 15;
    parameter real gain_b_ms = -25;

    // the same in low gain, with half of M3's current dumped
    parameter real gain_lo_gm_ms = 30 from (0:inf);
    parameter real gain_lo_expand_per_v2 = 0;
    parameter real gain_lo_sat_ma = 10 from (0:inf);
    parameter real gain_lo_smooth = 2 from (0:inf);
    parameter real gain_lo_pm_deg = 0;
    parameter real gain_lo_g_ms = 15;
    parameter real gain_lo_b_ms = -25;

    // output stage's input admittance at gout, small-signal and its move at full compression
    parameter real in_g_ms = 6;
    parameter real in_b_ms = 34;
    parameter real in_dg_ms = 0;
    parameter real in_db_ms = 0;

    // output stage, gout to out, at mid = vdd/2 and per volt of midpoint above it
    parameter real out_gain_db = 10;
    parameter real out_gain_db_per_v = 0;
    parameter real out_sat_v = 0.9 from (0:inf);
    parameter real out_sat_per_v = 0;
    parameter real out_smooth = 2 from (0:inf);
    parameter real out_slope = 0 from [0:1);
    parameter real out_pm_deg = 0;

    // midpoint against code
    parameter real mid0_v = 1.05;
    parameter real step_mv = -9;
    (* type="instance" *) parameter real code = 16 from [0:31];
    (* type="instance" *) parameter real half = 1 from [0:1];
    (* type="instance" *) parameter integer gain_lo = 0 from [0:1];

    real omega, x, xq, amp, linear, current, ratio, phase, y1, y1q, amp1, y;
    real mid_v, offset, out_small, out_sat, lost, conductance, susceptance;
    real gm, expand, sat, smooth, pm, own_g, own_b;
    integer count;

    analog begin
        omega = 2 * `M_PI * freq;

        // Midpoint line, and the output stage's gain and knee. Over the whole code range M1
        // runs out of headroom first, so the knee follows mid itself rather than vdd - mid.
        mid_v = mid0_v + 1e-3 * step_mv * (code + half / 2);
        offset = mid_v - V(vdd, vss) / 2;
        out_small = pow(10, (out_gain_db + out_gain_db_per_v * offset) / 20);
        out_sat = max(out_sat_v + out_sat_per_v * offset, 1e-3);

        // gain stage's terms in the selected mode
        if (gain_lo) begin
            gm = gain_lo_gm_ms;
            expand = gain_lo_expand_per_v2;
            sat = gain_lo_sat_ma;
            smooth = gain_lo_smooth;
            pm = gain_lo_pm_deg;
            own_g = gain_lo_g_ms;
            own_b = gain_lo_b_ms;
        end else begin
            gm = gain_gm_ms;
            expand = gain_expand_per_v2;
            sat = gain_sat_ma;
            smooth = gain_smooth;
            pm = gain_pm_deg;
            own_g = gain_g_ms;
            own_b = gain_b_ms;
        end

        // The envelope comes from the input and its quadrature (ddt over omega), so both
        // stages compress the RF amplitude and make no harmonics. The 1 uV floor keeps the
        // derivative of the square root finite at the operating point.
        x = V(in, vss);
        xq = ddt(x) / omega;
        amp = sqrt(x * x + xq * xq + 1e-12);

        // Gain stage: a current with its own third-order expansion and Rapp saturation,
        // into its own admittance plus the output stage's input admittance, which falls
        // as that stage compresses. The amplitude at gout that meets both comes from a
        // fixed-point iteration with a fixed count, so that it has derivatives throughout.
        linear = 1e-3 * gm * amp * (1 + expand * amp * amp);
        current = linear / pow(1 + pow(abs(linear) / (1e-3 * sat), 2 * smooth), 0.5 / smooth);
        lost = 0;
        for (count = 0; count < 40; count = count + 1) begin
            conductance = 1e-3 * (own_g + in_g_ms + in_dg_ms * lost);
            susceptance = 1e-3 * (own_b + in_b_ms + in_db_ms * lost);
            amp1 = abs(current) / sqrt(conductance * conductance + susceptance * susceptance);
            lost = 1 - pow(1 + pow(out_small * amp1 / out_sat, 2 * out_smooth),
                           -(1 - out_slope) / (2 * out_smooth));
        end
        conductance = 1e-3 * (own_g + in_g_ms + in_dg_ms * lost);
        susceptance = 1e-3 * (own_b + in_b_ms + in_db_ms * lost);
        ratio = amp1 / amp;
        phase = `M_PI / 180 * pm * pow(current / (1e-3 * sat), 2)
                / (1 + pow(current / (1e-3 * sat), 2))
                - atan2(susceptance, conductance);
        y1 = ratio * (x * cos(phase) - xq * sin(phase));
        y1q = ratio * (xq * cos(phase) + x * sin(phase));

        // output stage: Rapp knee with a residual large-signal slope
        ratio = out_small * pow(1 + pow(out_small * amp1 / out_sat, 2 * out_smooth),
                                -(1 - out_slope) / (2 * out_smooth));
        phase = `M_PI / 180 * out_pm_deg * pow(ratio * amp1 / out_sat, 2)
                / (1 + pow(ratio * amp1 / out_sat, 2));
        y = ratio * (y1 * cos(phase) - y1q * sin(phase));

        // terminals
        I(in, vss) <+ V(in, vss) / rin;
        I(out, vss) <+ (V(out, vss) - 2 * y) / rout;
        I(mid, vss) <+ (V(mid, vss) - mid_v) / 1e3;
    end
endmodule
