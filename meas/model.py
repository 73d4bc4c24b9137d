"""Model bench: block runs give the model's parameters, then the model and the transistors at 1 to 50 photoelectrons"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .post import FIRST_EVENT, show, single_tot
from .waveform import MeasureError, baseline, column, guarded, peak, pulses, read_table, worst

COUNTS = (1, 2, 5, 10, 20, 50)
STOP = "600n"
OUTPUT_BUFFER = "sky130_fd_sc_hd__buf_2"
HELD = 0.69  # V, the copy node in the front-end run, near the canceller's rest


# Fits of the block runs

def in_band(frequency, start, stop, *responses, least=5):
    """s and each response over [start, stop] Hz."""
    frequency = np.asarray(frequency, float)
    band = (frequency >= start) & (frequency <= stop)
    if band.sum() < least:
        raise MeasureError(f"too few points between {start:.3g} and {stop:.3g} Hz")
    return (2j * math.pi * frequency[band], *(np.asarray(response, complex)[band] for response in responses))


def fit_logs(error, start, what):
    """Positive values, fitted through their logarithms, that bring the complex error to least squares."""
    def residual(logs):
        value = error(*np.exp(logs))
        return np.concatenate([value.real, value.imag])

    found = least_squares(residual, np.log(start))
    if not found.success:
        raise MeasureError(f"the {what} fit did not converge: {found.message}")
    return tuple(float(value) for value in np.exp(found.x))


def fit_input(frequency, impedance, start=0.3e6, stop=300e6):
    """zin (ohm), tau_h (s) and lin (H) of Zin = zin s tau_h / (1 + s tau_h) + s lin over [start, stop]."""
    s, data = in_band(frequency, start, stop, impedance)
    return fit_logs(lambda zin, tau_h, lin: (zin * s * tau_h / (1 + s * tau_h) + s * lin - data) / np.abs(data),
                    [20, 30e-9, 10e-9], "input")


def fit_poles(frequency, response, count, start, stop):
    """Gain and `count` real poles (s) of response = gain / prod(1 + s tau) over [start, stop]."""
    s, data = in_band(frequency, start, stop, response, least=count + 2)

    def error(gain, *taus):
        return np.log(gain / np.prod([1 + s * tau for tau in taus], axis=0)) - np.log(data)

    found = fit_logs(error, [abs(data[0])] + [np.exp(number) / (2 * math.pi * stop) for number in range(count)], "pole")
    return found[0], sorted(found[1:])


def fit_feedback(frequency, runs, stop=100e6):
    """r_f (ohm), c_f and c_x (F) of the amplifier's feedback and input, up to stop.

    runs holds (output, inverting, drawn) for each AC run: the output and input node voltages and the unit
    current drawn from the input (0 or 1). Each frequency gives the input node's current sum,
    drawn + s c_x vx + (vx - vo) (1 / r_f + s c_f) = 0, which is linear in the three unknowns.
    """
    terms, known = [], []
    for output, inverting, drawn in runs:
        s, output, inverting = in_band(frequency, 0, stop, output, inverting)
        across = inverting - output
        terms.append(np.stack([across, s * across, s * inverting], axis=1))
        known.append(np.full(len(s), -float(drawn), complex))
    terms, known = np.concatenate(terms), np.concatenate(known)
    solution = np.linalg.lstsq(np.concatenate([terms.real, terms.imag]), np.concatenate([known.real, known.imag]),
                               rcond=None)[0]
    conductance, c_f, c_x = (float(value) for value in solution)
    if conductance <= 0 or c_f < 0 or c_x < 0:
        raise MeasureError(f"the feedback fit gives 1/r_f {conductance:.3g} S, c_f {c_f:.3g} F, c_x {c_x:.3g} F")
    return 1 / conductance, c_f, c_x


def fit_amplifier(frequency, drawn_run, pushed_run, r_f, c_f, stop=300e6):
    """g_m (S), tau_g (s), g_o (S) and c_o (F) of the amplifier's output node, up to stop.

    Each run holds (output, inverting, error): the output and input node voltages and the input's difference
    from vcm, with a unit current drawn from the input (first run) or pushed into the output (second). The
    output node's current sum, -g_m error + pushed = vo (g_o + s c_o) + (vo - vx) (1 / r_f + s c_f), gives g_m
    and the output admittance at each frequency from the two runs.
    """
    rows = []
    for (output, inverting, error), pushed in ((drawn_run, 0.0), (pushed_run, 1.0)):
        s, output, inverting, error = in_band(frequency, 0, stop, output, inverting, error)
        rows.append((-error, -output, (output - inverting) * (1 / r_f + s * c_f) - pushed))
    (e1, o1, k1), (e2, o2, k2) = rows
    determinant = e1 * o2 - e2 * o1
    if np.any(np.abs(determinant) == 0):
        raise MeasureError("the two amplifier runs do not separate g_m from the output admittance")
    transconductance = (k1 * o2 - k2 * o1) / determinant
    admittance = (e1 * k2 - e2 * k1) / determinant
    frequency = s.imag / (2 * math.pi)
    g_m, (tau_g,) = fit_poles(frequency, transconductance, 1, 0, stop)
    terms = np.stack([np.ones(len(s)), s], axis=1)
    g_o, c_o = (float(value) for value in np.linalg.lstsq(np.concatenate([terms.real, terms.imag]),
                                                           np.concatenate([admittance.real, admittance.imag]), rcond=None)[0])
    if g_m <= 0 or g_o < 0 or c_o < 0:
        raise MeasureError(f"the amplifier fit gives g_m {g_m:.3g} S, g_o {g_o:.3g} S, c_o {c_o:.3g} F")
    return g_m, tau_g, g_o, c_o


def kick(firing, quiet, vth, swing, before=1e-9, after=5e-9):
    """Capacitance (F) that moves the comparator's kick-back charge: the extra charge that its drive delivers
    while it fires, over the rising crossing of vth, divided by the output swing.

    firing and quiet are tables of time, v(tia_out) and i(vdrive) from the same drive, with the comparator
    firing and held quiet.
    """
    time = column(firing, "time")
    found = pulses(time, column(firing, "v(tia_out)"), vth, FIRST_EVENT, math.inf)
    if len(found) != 1:
        raise MeasureError(f"expected one pulse at the comparator's input, found {len(found)}")
    start, stop = found[0][0] - before, found[0][0] + after
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError("too few points around the comparator's crossing")
    steady = np.interp(time, column(quiet, "time"), column(quiet, "i(vdrive)"))
    extra = -(column(firing, "i(vdrive)") - steady)[inside]
    return max(float(np.trapezoid(extra, time[inside])) / swing, 0.0)


def bandwidth(frequency, response):
    """Frequency (Hz) where |response| first falls 3 dB under its low-frequency value."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(response, complex))
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise MeasureError("the response does not fall 3 dB inside the sweep")
    index = below[0]
    share = (magnitude[index - 1] - magnitude[0] / math.sqrt(2)) / (magnitude[index - 1] - magnitude[index])
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)


def copy_current(voltage, anode, k_m, i_sub, v_copy, g_copy, p_copy, rest):
    """Current that the copy draws from its node, as the model has it."""
    voltage = np.asarray(voltage, float)
    total = i_sub + k_m * anode
    share = voltage / (v_copy * np.sqrt(abs(total) / i_sub + 1e-6))
    return total * share / (1 + np.abs(share) ** p_copy) ** (1 / p_copy) - i_sub + g_copy * (voltage - rest)


def fit_reference(frequency, impedance, stop=100e6):
    """r_cm, r_hf (ohm) and tau_cm (s) of Z = r_cm + r_hf s tau_cm / (1 + s tau_cm) up to stop."""
    s, data = in_band(frequency, 0, stop, impedance)
    if data[0].real <= 0:
        raise MeasureError(f"the reference's output resistance is {data[0].real:.3g} ohm")
    resistance = float(data[0].real)
    return fit_logs(lambda r_cm, r_hf, tau_cm: (r_cm + r_hf * s * tau_cm / (1 + s * tau_cm) - data) / np.abs(data),
                    [resistance, 10 * resistance, 10e-9], "reference")


def fit_copy(voltage, curves, k_loaded, r_n, rest):
    """k_m, i_sub (A), v_copy (V), g_copy (S) and p_copy of the copy from its pulled current against its node voltage.

    curves maps each anode current (A) to the pulled current along voltage, which starts at 0 V, where the copy
    is off and the subtraction source alone is left. The curves are taken relative to the rest curve at rest (V).
    The ratio into a held node is k_loaded (1 + g_copy r_n), from the ratio k_loaded into a resistance r_n.
    """
    voltage = np.asarray(voltage, float)
    if len(voltage) < 5 or voltage[0] != 0 or not voltage[0] < rest < voltage[-1]:
        raise MeasureError("the copy sweep does not run from 0 V past the rest voltage")
    if 0 not in curves or len(curves) < 2:
        raise MeasureError("the copy sweep needs the rest curve and one with anode current")
    offset = float(np.interp(rest, voltage, curves[0]))
    start = offset - float(curves[0][0])
    if start <= 0:
        raise MeasureError(f"the copy pushes {-start:.3g} A at 0 V: no subtraction current")

    def held(g_copy):
        return k_loaded * (1 + g_copy * r_n)

    def residual(values):
        i_sub, v_copy, g_copy, p_copy = values
        return np.concatenate([1e6 * (copy_current(voltage, anode, held(g_copy), i_sub, v_copy, g_copy, p_copy, rest)
                                      - (pulled - offset)) for anode, pulled in curves.items()])

    found = least_squares(residual, [start, 0.1, 1e-5, 2.5], bounds=([start / 2, 1e-3, 0, 0.5], [2 * start, 1, 1e-3, 20]))
    if not found.success:
        raise MeasureError(f"the copy fit did not converge: {found.message}")
    i_sub, v_copy, g_copy, p_copy = (float(value) for value in found.x)
    return held(g_copy), i_sub, v_copy, g_copy, p_copy


def fit_pole_pair(frequency, response, start, stop):
    """Gain, tau (s) and q of response = gain / (1 + s tau / q + (s tau)^2) over [start, stop]."""
    s, data = in_band(frequency, start, stop, response)
    return fit_logs(lambda gain, tau, q: np.log(gain / (1 + s * tau / q + (s * tau) ** 2)) - np.log(data),
                    [abs(data[0]), 1 / (2 * math.pi * stop), 0.7], "pole-pair")


def fit_canceller(frequency, response, start=10e3, stop=100e6):
    """k, tau1 and tau2 (s) of response = k (1 + s tau1) / (1 + s tau2) over [start, stop]."""
    s, data = in_band(frequency, start, stop, response)
    if abs(data[0].imag) > 0.1 * abs(data[0].real) or data[0].real <= 0:
        raise MeasureError(f"the canceller's low-frequency share {data[0]:.3g} is not a positive real")
    share = float(data[0].real)
    return fit_logs(lambda k, tau1, tau2: np.log(k * (1 + s * tau1) / (1 + s * tau2)) - np.log(data),
                    [share, 50e-9, share * 50e-9], "canceller")


def threshold(time, output):
    """Baseline, photoelectron amplitude and the threshold at half of it, from a 1 photoelectron run."""
    rest = baseline(time, output, 40e-9, 95e-9)
    height, _ = peak(time, output, rest, FIRST_EVENT, time[-1])
    if height <= 0:
        raise MeasureError("the photoelectron pulse does not rise above the baseline")
    return rest, height, rest + height / 2


def replay(time, value, start=0.0, stop=200e-9, step=0.2e-9):
    """A PWL voltage source named vdrive on node drive that replays value(time) from start to stop."""
    moments = np.arange(start, stop + step / 2, step)
    levels = np.interp(moments, np.asarray(time, float), np.asarray(value, float))
    pairs = [f"{moment:.4e} {level:.6f}" for moment, level in zip(moments, levels)]
    lines = ["vdrive drive 0 pwl("]
    lines += [f"+ {' '.join(pairs[number:number + 6])}" for number in range(0, len(pairs), 6)]
    lines.append("+ )")
    return lines


def delays(time, drive, logic, vth, level):
    """Rise and fall delays (s) of the comparator output through level after its drive crosses vth."""
    found = pulses(time, drive, vth, FIRST_EVENT, math.inf)
    edges = pulses(time, logic, level, FIRST_EVENT, math.inf)
    if len(found) != 1 or len(edges) != 1:
        raise MeasureError(f"expected one pulse at the comparator's input and output, found {len(found)} and {len(edges)}")
    (drive_rise, drive_fall), (logic_rise, logic_fall) = found[0], edges[0]
    rise, fall = logic_rise - drive_rise, logic_fall - drive_fall
    if rise <= 0 or fall <= 0:
        raise MeasureError(f"the comparator's output moves before its input: {rise:.3g} s and {fall:.3g} s")
    return rise, fall


def tot_error(transistors, model):
    """Worst TOT error of the model in percent of the transistors' TOT, and the count where it lies."""
    if set(transistors) != set(model) or not transistors:
        raise MeasureError("the model and the transistors ran different photoelectron counts")
    errors = {}
    for count, measured in transistors.items():
        if not measured > 0:
            raise MeasureError(f"the transistors' TOT at {count} photoelectrons is {measured}")
        errors[count] = 100 * abs(model[count] - measured) / measured
    return worst(errors)


# Runs

class Corner:
    """The corner that signoff gives the command, and its run folder."""

    def __init__(self, environ=os.environ):
        needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
        missing = [name for name in needed if not environ.get(name)]
        if missing:
            raise MeasureError(f"not set: {', '.join(missing)}")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.name = environ["SIGNOFF_CORNER"]
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
        except ValueError:
            raise MeasureError("SIGNOFF_VDD is not a number") from None
        self.root = Path.cwd()
        self.model = self.root / "build" / "model" / "ingtot.osdi"
        self.kit = Path(environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

    def buffer(self):
        """The output load cell, cut once from the kit's standard-cell netlist into the run folder."""
        path = self.folder / "buffer.spice"
        if path.is_file():
            return path
        try:
            text = self.kit.read_text()
        except OSError as error:
            raise MeasureError(f"can't read the kit's standard cells: {error}") from None
        begin = text.find(f".subckt {OUTPUT_BUFFER} ")
        end = text.find(".ends", begin)
        if begin < 0 or end < 0:
            raise MeasureError(f"{OUTPUT_BUFFER} is not in {self.kit}")
        path.write_text(text[begin:end] + ".ends\n")
        return path

    def run(self, name, deck, cells=True, preamble=(), after=(), model=False):
        """Run benches/DECK between the corner's header, the cells and PREAMBLE, and AFTER; return the run's log."""
        try:
            parameters = [line for line in self.header.read_text().splitlines() if line.lower().startswith(".param")]
        except OSError as error:
            raise MeasureError(f"can't read the header: {error}") from None
        lines = [f"* model bench: {name} at {self.name}", ".control", "set num_threads=1"]
        if model:
            if not self.model.is_file():
                raise MeasureError(f"{self.model} is not built (make model)")
            lines.append(f"pre_osdi {self.model}")
        lines += [".endc", f".include {self.header}"]
        if cells:
            lines.append(f".include {self.netlist}")
        lines += [f".include {self.buffer()}", *preamble, f".include {self.root / 'benches' / deck}", *parameters, *after, ".end"]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT).returncode
        text = log.read_text()
        if status or any(line.lower().startswith("error") for line in text.splitlines()):
            raise MeasureError(f"ngspice failed on {path.name}; see {log}")
        return text

    def table(self, name, complex_values=False):
        return read_table(self.folder / name, complex_values)


def counts_preamble(counts, stop):
    return [".control", f"set counts = ( {' '.join(str(count) for count in counts)} )", f"set stop = {stop}", ".endc"]


# Printed name and scale of each model parameter
SHOWN = {"zin": ("zin_ohm", 1), "tau_h": ("tau_h_ns", 1e9), "lin": ("lin_nh", 1e9), "tau_cc": ("tau_cc_ns", 1e9),
         "q_cc": ("q_cc", 1), "k_m": ("k_m", 1), "i_sub": ("i_sub_ua", 1e6), "v_copy": ("v_copy_v", 1),
         "g_copy": ("g_copy_us", 1e6), "p_copy": ("p_copy", 1), "k": ("k", 1), "tau1": ("tau1_ns", 1e9), "r_2": ("r_2_kohm", 1e-3),
         "r_cm": ("r_cm_ohm", 1), "r_hf": ("r_hf_ohm", 1), "tau_cm": ("tau_cm_ns", 1e9), "r_f": ("r_f_kohm", 1e-3),
         "c_f": ("c_f_ff", 1e15), "c_x": ("c_x_ff", 1e15), "g_m": ("g_m_ms", 1e3), "tau_g": ("tau_g_ns", 1e9),
         "g_o": ("g_o_us", 1e6), "c_o": ("c_o_ff", 1e15), "v_sat": ("v_sat_v", 1), "v_base": ("v_base_v", 1),
         "t_rise": ("t_rise_ns", 1e9), "t_fall": ("t_fall_ns", 1e9), "c_kick": ("c_kick_ff", 1e15)}


def show_parameters(parameters):
    for name, value in parameters.items():
        printed, scale = SHOWN[name]
        show(printed, scale * value)


def card(parameters):
    """The model card of the fitted parameters."""
    missing = [name for name in SHOWN if name not in parameters]
    if missing:
        raise MeasureError(f"no fitted value for {', '.join(missing)}")
    return ".model ingtot_card ingtot " + " ".join(f"{name}={parameters[name]:.6g}" for name in SHOWN)


# Block runs

def front_end(corner):
    """Zin and its handover, the conveyor's current gain into the canceller and its pole pair."""
    corner.run("frontend", "model_frontend.sp")
    table = corner.table("frontend.txt", complex_values=True)
    frequency = column(table, "frequency")
    zin, tau_h, lin = fit_input(frequency, column(table, "zmacro"))
    k_loaded, tau_cc, q_cc = fit_pole_pair(frequency, column(table, "gain_cc"), 1e6, 300e6)
    return {"zin": zin, "tau_h": tau_h, "lin": lin, "tau_cc": tau_cc, "q_cc": q_cc}, k_loaded


def canceller(corner):
    """k, tau1 and R2 of the canceller between a current drive and a held amplifier input."""
    corner.run("canceller", "model_canceller.sp")
    table = corner.table("canceller.txt", complex_values=True)
    k, tau1, tau2 = fit_canceller(column(table, "frequency"), column(table, "out_i"))
    r_n = float(column(table, "v(n)")[0].real)
    return {"k": k, "tau1": tau1, "r_2": r_n / (1 - k)}, tau2, r_n


def copy(corner, k_loaded, r_n):
    """The copy at its node voltage. The front-end run's ratio is into the canceller, whose resistance r_n takes
    its share against the copy's output conductance; the model needs the ratio into a held node."""
    corner.run("copy", "model_copy.sp")
    tables = {anode: corner.table(f"copy_{name}.txt") for anode, name in ((0, "0"), (300e-6, "300u"))}
    curves = {anode: column(table, "pulled") for anode, table in tables.items()}
    fitted = fit_copy(column(tables[0], "v-sweep"), curves, k_loaded, r_n, HELD)
    return dict(zip(("k_m", "i_sub", "v_copy", "g_copy", "p_copy"), fitted))


def reference(corner):
    """Output impedance of vcm."""
    corner.run("vcm", "model_vcm.sp")
    table = corner.table("vcm.txt", complex_values=True)
    r_cm, r_hf, tau_cm = fit_reference(column(table, "frequency"), column(table, "zout"))
    return {"r_cm": r_cm, "r_hf": r_hf, "tau_cm": tau_cm}


def amplifier(corner):
    """Feedback, input and output of the transimpedance stage, its bandwidth (Hz) and its rail."""
    corner.run("tia", "model_tia.sp")
    runs = [corner.table(name, complex_values=True) for name in ("tia_input.txt", "tia_output.txt")]
    frequency = column(runs[0], "frequency")
    voltages = [(column(run, "v(tia_out)"), column(run, "v(x)"), column(run, "error_v")) for run in runs]
    r_f, c_f, c_x = fit_feedback(frequency, [(output, inverting, drawn) for (output, inverting, _), drawn in zip(voltages, (1, 0))])
    g_m, tau_g, g_o, c_o = fit_amplifier(frequency, voltages[0], voltages[1], r_f, c_f)
    v_sat = float(np.max(column(corner.table("tia_dc.txt"), "v(tia_out)")))
    parameters = {"r_f": r_f, "c_f": c_f, "c_x": c_x, "g_m": g_m, "tau_g": tau_g, "g_o": g_o, "c_o": c_o, "v_sat": v_sat}
    return parameters, bandwidth(frequency, voltages[0][0])


def baseline_and_threshold(corner):
    """Mismatch-free baseline, photoelectron amplitude and the threshold at half of it, with the pulse."""
    corner.run("threshold", "model_channel.sp", preamble=counts_preamble((1,), "300n"), after=[".param mismatch_factor=0"])
    table = corner.table("channel_1.txt")
    v_base, amplitude, vth = threshold(column(table, "time"), column(table, "v(tia_out)"))
    return v_base, amplitude, vth, table


def discriminator(corner, pulse, vth):
    """Delays and kick-back of the comparator on the replayed photoelectron pulse."""
    corner.run("discriminator", "model_discriminator.sp", preamble=replay(column(pulse, "time"), column(pulse, "v(tia_out)")),
               after=[f".param vth_level={vth:.6g}"])
    table, quiet = corner.table("discriminator.txt"), corner.table("quiet.txt")
    t_rise, t_fall = delays(column(table, "time"), column(table, "v(tia_out)"), column(table, "v(tot_out)"), vth, corner.vdd / 2)
    return {"t_rise": t_rise, "t_fall": t_fall, "c_kick": kick(table, quiet, vth, corner.vdd)}


# Benches

def model_bench():
    corner = Corner()
    parameters, k_loaded = front_end(corner)
    shaping, tau2, r_n = canceller(corner)
    parameters.update(copy(corner, k_loaded, r_n))
    parameters.update(shaping)
    parameters.update(reference(corner))
    stage, f_tia = amplifier(corner)
    parameters.update(stage)
    v_base, amplitude, vth, pulse = baseline_and_threshold(corner)
    parameters["v_base"] = v_base
    parameters.update(discriminator(corner, pulse, vth))
    show_parameters(parameters)
    show("tau2_ns", 1e9 * tau2)
    show("f_tia_mhz", f_tia / 1e6)
    show("amplitude_mv", 1000 * amplitude)
    show("vth_v", vth)

    # Transistors and model at each count, same threshold
    level = [f".param vth_level={vth:.6g}"]
    corner.run("channel", "model_channel.sp", preamble=counts_preamble(COUNTS, STOP), after=level)
    corner.run("behaviour", "model_behaviour.sp", cells=False, preamble=[card(parameters), *counts_preamble(COUNTS, STOP)],
               after=level, model=True)
    transistors, model = {}, {}
    for count in COUNTS:
        for found, prefix in ((transistors, "channel"), (model, "model")):
            found[count] = single_tot(corner.table(f"{prefix}_{count}.txt"))
        print(f"{count} photoelectrons: TOT {1e9 * transistors[count]:.2f} ns on transistors, "
              f"{1e9 * model[count]:.2f} ns in the model", flush=True)
    count, error = tot_error(transistors, model)
    print(f"worst TOT error at {count} photoelectrons", flush=True)
    show("tot_error_pct", error)


def canceller_bench():
    shaping, tau2, _ = canceller(Corner())
    show_parameters(shaping)
    show("tau2_ns", 1e9 * tau2)


BENCHES = {"model": model_bench, "canceller": canceller_bench}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python -m meas.model {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return guarded(BENCHES[arguments[0]])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
