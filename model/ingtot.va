// ingtot behavioural model
// Continuous time only: no cross, timer, transition, idtmod or absdelay, which OpenVAF
// compiles but evaluates wrongly. Each stage is one equation on a node. Currents inside the
// conveyor are carried as voltages, 1 V for 1 mA, so that ngspice's voltage tolerance stays far
// below a photoelectron's 12 uA. The canceller and the transimpedance stage are networks on real
// node voltages, so that a saturated amplifier lets its input move as the transistors' does.
// The channel is three modules joined by the subcircuit ingtot_model: the conveyor, the copy
// and the back end, so that a replay can put a recorded or tabulated copy between them.

`include "disciplines.vams"

// Conveyor: anode input, and its current into cc, 1 V for 1 mA
module ingtot_front(in, vref, cc, vss);
    inout in, vref, cc, vss;
    electrical in, vref, cc, vss;
    electrical i_in, i_low, p, i_rate;

    // Zin = zin s tau_h / (1 + s tau_h) + s lin, current bandwidth
    parameter real zin = 20 from (0:inf);            // ohm, input resistance above the handover
    parameter real tau_h = 50e-9 from (0:inf);       // s, handover below which the loops hold the anode
    parameter real lin = 0 from [0:inf);             // H, rise of Zin with frequency
    parameter real tau_cc = 0.3e-9 from (0:inf);     // s, 1 / (2 pi f0) of the conveyor's pole pair
    parameter real q_cc = 0.7 from (0:inf);          // quality factor of that pair

    localparam real unit = 1e-3;                     // A for each volt on a current node

    analog begin
        // Input: zin in parallel with zin tau_h (the handover, held by the loops) across p, then lin.
        // The sensor capacitance makes the input pole. The anode current leaves through vss, as it
        // does through the conveyor, never through vref.
        I(i_in) <+ V(i_in) - V(i_low) - V(p, vss) / (zin * unit);
        I(i_low) <+ zin * tau_h * unit * ddt(V(i_low)) - V(p, vss);
        I(p, vss) <+ (V(p, vss) + lin * unit * ddt(V(i_in)) - V(in, vref)) / zin;
        I(in, vss) <+ unit * V(i_in);

        // Current gain and bandwidth: 1 / (1 + s tau_cc / q_cc + (s tau_cc)^2),
        // i_rate = tau_cc dcc/dt
        I(i_rate) <+ V(i_rate) - tau_cc * ddt(V(cc));
        I(cc) <+ V(cc) + tau_cc / q_cc * ddt(V(cc)) + tau_cc * ddt(V(i_rate)) - V(i_in);
    end
endmodule

// Copy mirror: pulls k_m of the conveyor current from n, less as n falls toward vss
module ingtot_copy(cc, n, vss);
    inout cc, n, vss;
    electrical cc, n, vss;

    parameter real k_m = 0.5 from (0:inf);           // copy ratio into a held node
    parameter real i_sub = 200e-6 from (0:inf);      // A, the copy's current at rest, saturated
    parameter real v_copy = 0.1 from (0:inf);        // V, the copy's knee at rest
    parameter real e_copy = 0.5 from (0:inf);        // growth of the knee with the copy current, as its power
    parameter real lambda_copy = 0 from [0:inf);     // 1/V, the copy's channel-length modulation
    parameter real g_copy = 0 from [0:inf);          // S, output conductance of the subtraction source
    parameter real p_copy = 2.5 from (0:inf);        // sharpness of the copy's knee
    parameter real i_rest = 0;                       // A, pull at rest, the mismatch of copy and subtraction source
    parameter real v_rest = 0.69;                    // V, the node at rest (vcm)
    parameter real c_triode = 0 from [0:inf);        // F, channel capacitance added at 0 V, fading past the knee
    parameter real w_charge = 1 from (0:inf);        // knee of the charge over the DC knee
    parameter real p_charge = 2.5 from (0:inf);      // sharpness of the charge's knee
    parameter real c_node = 0 from [0:inf);          // F, node capacitance in saturation
    parameter real pull = 1 from [0:1];              // share of the DC pull, 0 where a replay tabulates it

    localparam real unit = 1e-3;

    real copy, knee, shape, balance, wide;

    analog begin
        // The subtraction source takes what the copy pulls at rest without anode current, less i_rest
        copy = i_sub + k_m * unit * V(cc);
        knee = v_copy * pow(abs(copy) / i_sub + 1e-6, e_copy);
        shape = V(n, vss) / knee / pow(1 + pow(abs(V(n, vss) / knee), p_copy), 1 / p_copy);
        balance = i_sub * v_rest / v_copy / pow(1 + pow(abs(v_rest / v_copy), p_copy), 1 / p_copy);
        I(n, vss) <+ pull * (copy * shape * (1 + lambda_copy * (V(n, vss) - v_rest)) - balance
                             + g_copy * (V(n, vss) - v_rest) + i_rest);

        // Charge of the copy's channel: c_triode V near 0 V, levelling off past its own knee
        wide = w_charge * knee;
        I(n, vss) <+ ddt(c_triode * V(n, vss) / pow(1 + pow(abs(V(n, vss) / wide), p_charge), 1 / p_charge)
                         + c_node * V(n, vss));
    end
endmodule

// Canceller, vcm, transimpedance stage and discriminator from the copy node n
module ingtot_back(n, vth, tia_out, tot_out, vdd, vss);
    inout n, vth, tia_out, tot_out, vdd, vss;
    electrical n, vth, tia_out, tot_out, vdd, vss;
    electrical x, a, cm, cm_hf, i_cm, lag_1;

    // Pole-zero canceller: R1 || C1 from n to x, R2 from n to vcm, c_n from n to vss
    parameter real k = 0.08 from (0:1);              // DC share, R2 / (R1 + R2)
    parameter real tau1 = 60e-9 from (0:inf);        // s, zero R1 C1
    parameter real r_2 = 5e3 from (0:inf);           // ohm, R2
    parameter real c_n = 0 from [0:inf);             // F, the canceller's side of n, from its pole tau2
    // vcm reference: r_cm, then r_hf in parallel with r_hf tau_cm (its buffer's falling gain)
    parameter real v_cm = 0.69;                      // V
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
    parameter real v_os = 0;                         // V, the amplifier's offset, referred to its input
    parameter real v_sat = 1.7;                      // V, rail that the pulse saturates at
    // On the transistors the output stays within 4 mV of its highest level once the input error passes
    // 40 mV, so the rail's bend is given far narrower than the pulse swing.
    parameter real v_rail = 10e-3 from (0:inf);      // V, width of the tanh at the rail
    // Discriminator
    // The comparator's timing is t_rise and t_fall, measured from the crossing of vth on the replayed
    // 1 photoelectron pulse. Two equal lags in a row give that delay: one lag as long as the delay
    // smears a pulse of a few delays' width so much that the output never reaches the rail before it
    // turns, and four lags made the solver stall at 50 photoelectrons. The three widths below are
    // given, not fitted, and kept small against that timing: v_soft against the tens of mV that the
    // pulse moves in one delay, v_switch against the output swing, r_d times the output load (about
    // 60 fF, 6 ps) against the delays.
    parameter real v_soft = 2e-3 from (0:inf);       // V, width of the tanh about vth
    parameter real t_rise = 1e-9 from (0:inf);       // s, delay of the rising output
    parameter real t_fall = 2e-9 from (0:inf);       // s, delay of the falling output
    parameter real v_switch = 10e-3 from (0:inf);    // V, width over which the lag turns from fall to rise
    parameter real r_d = 100 from (0:inf);           // ohm, output resistance
    parameter real c_kick = 0 from [0:inf);          // F, charge that its switching draws from tia_out per volt

    localparam real unit = 1e-3;
    // Median of the step response of two equal lags, in lags
    localparam real stages = 1.678;

    real r_1, c_1, toward, room, target, rising, lag;

    analog begin
        r_1 = r_2 * (1 - k) / k;
        c_1 = tau1 / r_1;

        // Canceller: k (1 + s tau1) / (1 + s tau2) into a held x
        I(n, x) <+ V(n, x) / r_1 + c_1 * ddt(V(n, x));
        I(n, cm) <+ V(n, cm) / r_2;
        I(n, vss) <+ c_n * ddt(V(n, vss));

        // vcm behind its output impedance
        I(cm, cm_hf) <+ V(cm, cm_hf) / r_cm;
        I(cm_hf, vss) <+ (V(cm_hf, vss) - v_cm) / r_hf + unit * V(i_cm);
        I(i_cm) <+ (r_hf * tau_cm * unit * ddt(V(i_cm)) - V(cm_hf, vss) + v_cm) / r_hf;

        // Transimpedance: feedback and input capacitance at x
        I(x, tia_out) <+ V(x, tia_out) / r_f + c_f * ddt(V(x, tia_out));
        I(x, vss) <+ c_x * ddt(V(x, vss));

        // Amplifier: current g_m V(cm, x) after one pole. Near the rail a tanh takes away the push toward
        // it, so the output saturates at v_sat with no wind-up and leaves the rail as soon as the push
        // turns; below the rail the stage is linear.
        I(a) <+ V(a) + tau_g * ddt(V(a)) - g_m * (V(cm, x) + v_os) / unit;
        toward = (1 + tanh(V(a) / 1e-3)) / 2;
        room = (1 - tanh((V(tia_out, vss) - v_sat) / v_rail)) / 2;
        I(tia_out, vss) <+ -unit * V(a) * (toward * room + 1 - toward);
        I(tia_out, vss) <+ (V(tia_out, vss) - v_base) * g_o + c_o * ddt(V(tia_out, vss));

        // Discriminator: tanh about vth, then two lags that reach half the supply after t_rise or
        // t_fall, whichever way the output is bound
        target = V(vdd, vss) / 2 * (1 + tanh(V(tia_out, vth) / v_soft));
        rising = (1 + tanh((target - V(tot_out, vss)) / v_switch)) / 2;
        lag = (t_fall + (t_rise - t_fall) * rising) / stages;
        I(lag_1, vss) <+ unit * (V(lag_1, vss) - target + lag * ddt(V(lag_1, vss)));
        I(tot_out, vss) <+ (V(tot_out, vss) - V(lag_1, vss) + lag * ddt(V(tot_out, vss))) / r_d;

        // Its kick back into tia_out as the output switches
        I(tia_out, vss) <+ c_kick * ddt(V(tot_out, vss));
    end
endmodule
