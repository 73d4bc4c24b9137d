// ingtot behavioural model
// Continuous time only: no cross, timer, transition, idtmod or absdelay, which OpenVAF
// compiles but evaluates wrongly. Each stage is one equation on a node. Currents inside the
// conveyor are carried as voltages, 1 V for 1 mA, so that ngspice's voltage tolerance stays far
// below a photoelectron's 12 uA. The canceller and the transimpedance stage are networks on real
// node voltages, so that a saturated amplifier lets its input move as the transistors' does.

`include "disciplines.vams"

module ingtot(in, vref, vth, tia_out, tot_out, vdd, vss);
    inout in, vref, vth, tia_out, tot_out, vdd, vss;
    electrical in, vref, vth, tia_out, tot_out, vdd, vss;
    electrical i_in, i_low, p, i_cc, i_rate, n, x, a, cm, cm_hf, i_cm;

    // Conveyor: Zin = zin s tau_h / (1 + s tau_h) + s lin, current bandwidth
    parameter real zin = 20 from (0:inf);            // ohm, input resistance above the handover
    parameter real tau_h = 50e-9 from (0:inf);       // s, handover below which the loops hold the anode
    parameter real lin = 0 from [0:inf);             // H, rise of Zin with frequency
    parameter real tau_cc = 0.3e-9 from (0:inf);     // s, 1 / (2 pi f0) of the conveyor's pole pair
    parameter real q_cc = 0.7 from (0:inf);          // quality factor of that pair
    // Copy mirror: the copy leaves saturation as n falls toward vss, the subtraction source does not
    parameter real k_m = 0.5 from (0:inf);           // copy ratio into a held node
    parameter real i_sub = 200e-6 from (0:inf);      // A, subtraction source, equal to the copy at rest
    parameter real v_copy = 0.1 from (0:inf);        // V, the copy's knee at rest, growing as the root of its current
    parameter real g_copy = 0 from [0:inf);          // S, output conductance of the copy and subtraction pair
    parameter real p_copy = 2.5 from (0:inf);        // sharpness of the copy's knee
    // Pole-zero canceller: R1 || C1 from n to x, R2 from n to vcm
    parameter real k = 0.08 from (0:1);              // DC share, R2 / (R1 + R2)
    parameter real tau1 = 60e-9 from (0:inf);        // s, zero R1 C1
    parameter real r_2 = 5e3 from (0:inf);           // ohm, R2
    // vcm reference: r_cm, then r_hf in parallel with r_hf tau_cm (its buffer's falling gain)
    parameter real r_cm = 20 from (0:inf);           // ohm
    parameter real r_hf = 300 from (0:inf);          // ohm
    parameter real tau_cm = 10e-9 from (0:inf);      // s
    // Transimpedance stage: transconductor with one pole into its output node, feedback Rf || Cf
    parameter real r_f = 60e3 from (0:inf);          // ohm
    parameter real c_f = 30e-15 from [0:inf);        // F
    parameter real c_x = 0.15e-12 from [0:inf);      // F, amplifier input to ground
    parameter real g_m = 1.5e-3 from (0:inf);        // S
    parameter real tau_g = 0.4e-9 from (0:inf);      // s, pole of the transconductance
    parameter real g_o = 20e-6 from [0:inf);         // S, output conductance
    parameter real c_o = 0.1e-12 from [0:inf);       // F, output node, bench load excluded
    parameter real v_base = 0.7;                     // V, baseline at tia_out
    parameter real v_sat = 1.7;                      // V, rail that the pulse saturates at
    parameter real v_knee = 10e-3 from (0:inf);      // V, width of the tanh at the rail
    // Discriminator
    parameter real v_soft = 2e-3 from (0:inf);       // V, width of the tanh about vth
    parameter real t_rise = 1e-9 from (0:inf);       // s, delay of the rising output
    parameter real t_fall = 2e-9 from (0:inf);       // s, delay of the falling output
    parameter real r_d = 1e3 from (0:inf);           // ohm, output resistance
    parameter real c_kick = 0 from [0:inf);          // F, charge that its switching draws from tia_out per volt

    localparam real unit = 1e-3;                     // A for each volt on a current node

    real copy, knee, share, r_1, c_1, toward, room, target, rising, lag;

    analog begin
        r_1 = r_2 * (1 - k) / k;
        c_1 = tau1 / r_1;

        // Input: zin in parallel with zin tau_h (the handover, held by the loops) across p, then lin.
        // The sensor capacitance makes the input pole. The anode current leaves through vss, as it
        // does through the conveyor, never through vref.
        I(i_in) <+ V(i_in) - V(i_low) - V(p, vss) / (zin * unit);
        I(i_low) <+ zin * tau_h * unit * ddt(V(i_low)) - V(p, vss);
        I(p, vss) <+ (V(p, vss) + lin * unit * ddt(V(i_in)) - V(in, vref)) / zin;
        I(in, vss) <+ unit * V(i_in);

        // Conveyor current gain and bandwidth: 1 / (1 + s tau_cc / q_cc + (s tau_cc)^2),
        // i_rate = tau_cc di_cc/dt
        I(i_rate) <+ V(i_rate) - tau_cc * ddt(V(i_cc));
        I(i_cc) <+ V(i_cc) + tau_cc / q_cc * ddt(V(i_cc)) + tau_cc * ddt(V(i_rate)) - V(i_in);

        // Copy pulls k_m of it from n, less as n falls
        copy = i_sub + k_m * unit * V(i_cc);
        knee = v_copy * sqrt(abs(copy) / i_sub + 1e-6);
        share = V(n, vss) / knee;
        I(n, vss) <+ copy * share / pow(1 + pow(abs(share), p_copy), 1 / p_copy) - i_sub + g_copy * (V(n, vss) - v_base);

        // Canceller: k (1 + s tau1) / (1 + s k tau1) into a held x
        I(n, x) <+ V(n, x) / r_1 + c_1 * ddt(V(n, x));
        I(n, cm) <+ V(n, cm) / r_2;

        // vcm at v_base behind its output impedance
        I(cm, cm_hf) <+ V(cm, cm_hf) / r_cm;
        I(cm_hf, vss) <+ (V(cm_hf, vss) - v_base) / r_hf + unit * V(i_cm);
        I(i_cm) <+ (r_hf * tau_cm * unit * ddt(V(i_cm)) - V(cm_hf, vss) + v_base) / r_hf;

        // Transimpedance: feedback and input capacitance at x
        I(x, tia_out) <+ V(x, tia_out) / r_f + c_f * ddt(V(x, tia_out));
        I(x, vss) <+ c_x * ddt(V(x, vss));

        // Amplifier: current g_m V(cm, x) after one pole. Near the rail a tanh takes away the push toward
        // it, so the output saturates at v_sat with no wind-up and leaves the rail as soon as the push
        // turns; below the rail the stage is linear.
        I(a) <+ V(a) + tau_g * ddt(V(a)) - g_m * V(cm, x) / unit;
        toward = (1 + tanh(V(a) / 1e-3)) / 2;
        room = (1 - tanh((V(tia_out, vss) - v_sat) / v_knee)) / 2;
        I(tia_out, vss) <+ -unit * V(a) * (toward * room + 1 - toward);
        I(tia_out, vss) <+ (V(tia_out, vss) - v_base) * g_o + c_o * ddt(V(tia_out, vss));

        // Discriminator: tanh about vth, then a lag that reaches half the supply after t_rise or
        // t_fall, whichever way the output moves
        target = V(vdd, vss) / 2 * (1 + tanh(V(tia_out, vth) / v_soft));
        rising = (1 + tanh((target - V(tot_out, vss)) / v_knee)) / 2;
        lag = (t_fall + (t_rise - t_fall) * rising) / ln(2);
        I(tot_out, vss) <+ (V(tot_out, vss) - target + lag * ddt(V(tot_out, vss))) / r_d;

        // Its kick back into tia_out as the output switches
        I(tia_out, vss) <+ c_kick * ddt(V(tot_out, vss));
    end
endmodule
