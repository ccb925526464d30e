`include "constants.vams"
`include "disciplines.vams"

module rieta_tx_va(vdd, vss, trig, trig_en, d);
    inout vdd, vss, d;
    input trig, trig_en;
    electrical vdd, vss, trig, trig_en, d;
    electrical early_lag, late_lag, early_edge, late_edge, gate, mid;

    // switch at full gate drive
    parameter real g = 1.7275 from (0:inf);
    parameter real isat = 0.53948 from (0:inf);
    parameter real vth = 0.38889 from [0:inf);
    parameter real alpha = 2.2342 from [1:3];

    // cascode, its gate held at vgc and its drive falling as the middle node rises
    parameter real vgc = 1.6498 from (0:inf);
    parameter real g_cascode = 1.3238 from (0:inf);
    parameter real isat_cascode = 0.54399 from (0:inf);
    parameter real vth_cascode = 0.82433 from [0:inf);
    parameter real alpha_cascode = 1.6972 from [1:3];

    // drain and middle node
    parameter real cd = 2.7141e-12 from [0:inf);
    parameter real cmid = 6.7448e-12 from [0:inf);

    // switch gate, from the trigger's crossing of vdd/2
    parameter real t_delay = 636.88e-12 from (0:inf);
    parameter real t_window = 104.71e-12 from (0:inf);
    parameter real t_rise = 48.40e-12 from (0:inf);
    parameter real t_fall = 30.25e-12 from (0:inf);

    // the lagged trigger crosses 1 - 1/e exactly one time constant after a step
    localparam real threshold = 1 - exp(-1);
    localparam real step_width = 5e-4;
    localparam real input_width = 0.02;
    localparam real drive_smooth = 0.04;
    localparam real reset_speedup = 20;
    localparam real reset_width = 0.02;

    real supply, armed, fired, gated;
    real tau_rise, tau_fall, tau_early, tau_late;
    real early_step, late_step;
    real drive, drive_cascode;

    analog function real logistic;
        input x;
        real x;
        logistic = 0.5 * (1 + tanh(0.5 * x));
    endfunction

    analog function real softplus;
        input x, scale;
        real x, scale;
        softplus = (x > 0) ? x + scale * ln(1 + exp(-x / scale)) : scale * ln(1 + exp(x / scale));
    endfunction

    analog function real limited;
        input conductance, limit, v;
        real conductance, limit, v;
        limited = conductance * v / sqrt(1 + pow(conductance * v / limit, 2));
    endfunction

    analog begin
        supply = V(vdd, vss);

        // gated trigger, with the width kept finite at the solver's first guess of a dead supply
        armed = logistic((V(trig_en, vss) - 0.5 * supply) / (input_width * max(supply, 0.1)));
        fired = logistic((V(trig, vss) - 0.5 * supply) / (input_width * max(supply, 0.1)));
        gated = armed * fired;

        // lags placed so that the shaped edges cross half height at t_delay and t_delay + t_window
        tau_rise = t_rise / ln(9);
        tau_fall = t_fall / ln(9);
        tau_early = max(t_delay - ln(2) * tau_rise, 1e-12);
        tau_late = max(t_delay + t_window - ln(2) * tau_fall, 2e-12);

        // early and late steps; the lags discharge fast once the trigger falls, so the next trigger starts from rest
        I(early_lag) <+ (V(early_lag) - gated) * (1 + reset_speedup * logistic((V(early_lag) - gated) / reset_width));
        I(early_lag) <+ tau_early * ddt(V(early_lag));
        I(late_lag) <+ (V(late_lag) - gated) * (1 + reset_speedup * logistic((V(late_lag) - gated) / reset_width));
        I(late_lag) <+ tau_late * ddt(V(late_lag));
        early_step = logistic((V(early_lag) - threshold) / step_width);
        late_step = logistic((V(late_lag) - threshold) / step_width);

        // edge lags and the smooth and of early and not late
        I(early_edge) <+ V(early_edge) - early_step;
        I(early_edge) <+ tau_rise * ddt(V(early_edge));
        I(late_edge) <+ V(late_edge) - late_step;
        I(late_edge) <+ tau_fall * ddt(V(late_edge));
        V(gate, vss) <+ supply * V(early_edge) * (1 - V(late_edge));

        // switch and cascode, each a self-limiting conductance
        drive = softplus(V(gate, vss) - vth, drive_smooth) / softplus(supply - vth, drive_smooth);
        I(mid, vss) <+ limited(g * drive, isat * pow(drive, alpha), V(mid, vss));
        drive_cascode = softplus(vgc - V(mid, vss) - vth_cascode, drive_smooth)
            / softplus(vgc - vth_cascode, drive_smooth);
        I(d, mid) <+ limited(g_cascode * drive_cascode, isat_cascode * pow(drive_cascode, alpha_cascode), V(d, mid));

        I(d, vss) <+ cd * ddt(V(d, vss));
        I(mid, vss) <+ cmid * ddt(V(mid, vss));
    end
endmodule
