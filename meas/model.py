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
STOP_TIME = 600e-9
OUTPUT_BUFFER = "sky130_fd_sc_hd__buf_2"
COPY_ANODES = (0, 100e-6, 200e-6, 300e-6, 450e-6, 600e-6)  # A, up to the 50 photoelectron peak
COPY_LEVELS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5)  # V, the copy node held below its rest
CHARGE_BAND = (5e6, 50e6)  # Hz, where the copy node's admittance is its capacitance
COPY_FLOOR = 0.05  # V, under the lowest copy node on transistors at 50 photoelectrons (0.12 V)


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
    if g_m <= 0 or c_o < 0:
        raise MeasureError(f"the amplifier fit gives g_m {g_m:.3g} S, g_o {g_o:.3g} S, c_o {c_o:.3g} F")
    # The comparator's input follower gives the output node a small negative conductance at high frequency,
    # which can carry g_o's fit below zero; the feedback (1 / r_f) is far larger either way.
    return g_m, tau_g, clipped("the amplifier's output conductance", g_o, 1e6, "uS"), c_o


def kick(firing, quiet, vth, swing, before=1e-9, after=5e-9):
    """Capacitance (F) that moves the comparator's kick-back charge: the extra charge that its drive delivers
    while it fires, over the rising crossing of vth, divided by the output swing. Negative where the firing
    comparator gives charge back.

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
    return float(np.trapezoid(extra, time[inside])) / swing


def clipped(name, value, scale, unit):
    """value, or 0 with a printed notice where it is negative and the model can't take it."""
    if value >= 0:
        return value
    print(f"{name} fitted as {scale * value:.4g} {unit}, negative: the model takes 0", flush=True)
    return 0.0


def bandwidth(frequency, response):
    """Frequency (Hz) where |response| first falls 3 dB under its low-frequency value."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(response, complex))
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise MeasureError("the response does not fall 3 dB inside the sweep")
    index = below[0]
    share = (magnitude[index - 1] - magnitude[0] / math.sqrt(2)) / (magnitude[index - 1] - magnitude[index])
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)


def knee(anode, k_m, i_sub, v_copy, e_copy):
    """The copy's knee voltage (V) with the anode current anode (A)."""
    return v_copy * (abs(i_sub + k_m * anode) / i_sub + 1e-6) ** e_copy


def shape(share, p_copy):
    """The knee function of the node voltage over the knee, with slope 1 at 0 and 1 past the knee."""
    return share / (1 + np.abs(share) ** p_copy) ** (1 / p_copy)


def shape_slope(share, p_copy):
    return (1 + np.abs(share) ** p_copy) ** (-1 - 1 / p_copy)


COPY_NAMES = ("k_m", "i_sub", "v_copy", "e_copy", "lambda_copy", "g_copy", "p_copy", "i_rest")


def copy_current(voltage, anode, k_m, i_sub, v_copy, e_copy, lambda_copy, g_copy, p_copy, i_rest, rest):
    """Current that the copy draws from its node, as the model has it: i_rest at rest (V) without anode current."""
    voltage = np.asarray(voltage, float)
    share = voltage / knee(anode, k_m, i_sub, v_copy, e_copy)
    balance = i_sub * shape(rest / knee(0, k_m, i_sub, v_copy, e_copy), p_copy)
    return ((i_sub + k_m * anode) * shape(share, p_copy) * (1 + lambda_copy * (voltage - rest)) - balance
            + g_copy * (voltage - rest) + i_rest)


def fit_copy(voltage, curves, k_loaded, r_n, rest, floor=COPY_FLOOR):
    """The copy's parameters (COPY_NAMES) from its pulled current against its node voltage, and the fit's worst
    residual (A) from floor up, with the anode current (A) and node voltage (V) where it lies.

    curves maps each anode current (A) to the pulled current along voltage, which starts at 0 V, where the copy
    is off and the subtraction source alone is left. i_rest is the rest curve at rest (V), the mismatch of the
    copy and the subtraction source. The output conductance at rest, g = lambda_copy i_sub + g_copy, makes the
    ratio into a held node k_loaded (1 + g r_n), from the ratio k_loaded into a resistance r_n.
    """
    voltage = np.asarray(voltage, float)
    if len(voltage) < 5 or voltage[0] != 0 or not floor < rest < voltage[-1]:
        raise MeasureError("the copy sweep does not run from 0 V past the rest voltage")
    if 0 not in curves or len(curves) < 3:
        raise MeasureError("the copy sweep needs the rest curve and two with anode current")
    if any(len(pulled) != len(voltage) for pulled in curves.values()):
        raise MeasureError("a copy curve and its voltage sweep differ in length")
    offset = float(np.interp(rest, voltage, curves[0]))
    start = offset - float(curves[0][0])
    if start <= 0:
        raise MeasureError(f"the copy pushes {-start:.3g} A at 0 V: no subtraction current")
    used = voltage >= floor

    def held(i_sub, lambda_copy, g_copy):
        return k_loaded * (1 + (lambda_copy * i_sub + g_copy) * r_n)

    def errors(values):
        i_sub, v_copy, e_copy, lambda_copy, g_copy, p_copy = values
        k_m = held(i_sub, lambda_copy, g_copy)
        return {anode: (copy_current(voltage, anode, k_m, *values, offset, rest) - pulled)[used] for anode, pulled in curves.items()}

    found = least_squares(lambda values: 1e6 * np.concatenate(list(errors(values).values())), [start, 0.1, 0.5, 0.02, 5e-6, 2.5],
                          bounds=([start / 2, 1e-3, 0.05, 0, 0, 0.5], [2 * start, 1, 2, 1, 1e-3, 20]), x_scale="jac")
    if not found.success:
        raise MeasureError(f"the copy fit did not converge: {found.message}")
    values = [float(value) for value in found.x]
    misses = {(anode, float(voltage[used][np.argmax(np.abs(miss))])): float(np.max(np.abs(miss)))
              for anode, miss in errors(values).items()}
    (anode, where), residual = worst(misses)
    return dict(zip(COPY_NAMES, (held(values[0], values[3], values[4]), *values, offset))), (residual, anode, where)


def node_capacitance(frequency, admittance, band=CHARGE_BAND):
    """Capacitance (F) of a node from its admittance: the median of Im(Y) / omega over band (Hz)."""
    s, admittance = in_band(frequency, *band, admittance, least=3)
    capacitance = float(np.median(admittance.imag / s.imag))
    if not capacitance > 0:
        raise MeasureError(f"the node's admittance gives {capacitance:.3g} F between {band[0]:.3g} and {band[1]:.3g} Hz")
    return capacitance


def fit_charge(runs, copy):
    """c_triode, c_node (F), w_charge and p_charge of the copy's node, and the worst residual (F) with the anode
    current (A) and node voltage (V) where it lies.

    runs maps each anode current (A) to (levels, capacitances): the node's capacitance held at each level. The
    model's capacitance is c_node + c_triode times the slope of the knee function, with the DC knee of the copy's
    fit (a dict of COPY_NAMES) widened by w_charge and its own sharpness p_charge.
    """
    places, knees, known = [], [], []
    for anode, (levels, capacitances) in runs.items():
        if len(levels) != len(capacitances):
            raise MeasureError("the copy's held levels and capacitances differ in length")
        places += [(anode, float(level)) for level in levels]
        knees += [knee(anode, copy["k_m"], copy["i_sub"], copy["v_copy"], copy["e_copy"])] * len(levels)
        known += list(capacitances)
    levels, knees, known = np.array([level for _, level in places]), np.array(knees), np.array(known)
    if len(known) < 5 or levels.min() > np.min(knees):
        raise MeasureError("the copy's held levels do not reach below its knee")

    def model_capacitance(values):
        c_triode, c_node, w_charge, p_charge = values
        return c_node + c_triode * shape_slope(levels / (w_charge * knees), p_charge)

    found = least_squares(lambda values: 1e15 * (model_capacitance(values) - known),
                          [np.ptp(known), np.min(known), 1.5, 3], bounds=([0, 0, 0.2, 0.5], [np.inf, np.inf, 10, 20]))
    if not found.success:
        raise MeasureError(f"the copy's charge fit did not converge: {found.message}")
    misses = dict(zip(places, np.abs(model_capacitance(found.x) - known)))
    place, residual = worst(misses)
    return (*(float(value) for value in found.x), (float(residual), *place))


def canceller_node(k, tau1, tau2, r_2):
    """Capacitance (F) on the canceller's side of n, from tau2 = (R1 || R2) (C1 + c_n) and k tau1 = (R1 || R2) C1."""
    return (tau2 - k * tau1) / (r_2 * (1 - k))


def fit_reference(frequency, impedance, stop=100e6):
    """r_cm, r_hf (ohm) and tau_cm (s) of Z = r_cm + r_hf s tau_cm / (1 + s tau_cm) up to stop."""
    s, data = in_band(frequency, 0, stop, impedance)
    if data[0].real <= 0:
        raise MeasureError(f"the reference's output resistance is {data[0].real:.3g} ohm")
    resistance = float(data[0].real)
    return fit_logs(lambda r_cm, r_hf, tau_cm: (r_cm + r_hf * s * tau_cm / (1 + s * tau_cm) - data) / np.abs(data),
                    [resistance, 10 * resistance, 10e-9], "reference")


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


def replay(time, value, start=0.0, stop=200e-9, step=0.2e-9, source="vdrive drive 0", digits=6):
    """A PWL source (by default the voltage vdrive on node drive) that replays value(time) from start to stop."""
    moments = np.arange(start, stop + step / 2, step)
    levels = np.interp(moments, np.asarray(time, float), np.asarray(value, float))
    pairs = [f"{moment:.4e} {level:.{digits}g}" for moment, level in zip(moments, levels)]
    lines = [f"{source} pwl("]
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
        print(f"block run {name} at {self.name}", flush=True)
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


def counts_preamble(counts, stop, prefix):
    return [".control", f"set counts = ( {' '.join(str(count) for count in counts)} )", f"set stop = {stop}",
            f"set prefix = {prefix}", ".endc"]


# Printed name and scale of each model parameter, by module
SHOWN = {
    "front": {"zin": ("zin_ohm", 1), "tau_h": ("tau_h_ns", 1e9), "lin": ("lin_nh", 1e9), "tau_cc": ("tau_cc_ns", 1e9),
              "q_cc": ("q_cc", 1)},
    "copy": {"k_m": ("k_m", 1), "i_sub": ("i_sub_ua", 1e6), "v_copy": ("v_copy_v", 1), "e_copy": ("e_copy", 1),
             "lambda_copy": ("lambda_copy_per_v", 1), "g_copy": ("g_copy_us", 1e6), "p_copy": ("p_copy", 1), "i_rest": ("i_rest_ua", 1e6), "v_rest": ("v_rest_v", 1),
             "c_triode": ("c_triode_ff", 1e15), "c_node": ("c_node_ff", 1e15), "w_charge": ("w_charge", 1),
             "p_charge": ("p_charge", 1)},
    "back": {"k": ("k", 1), "tau1": ("tau1_ns", 1e9), "r_2": ("r_2_kohm", 1e-3), "c_n": ("c_n_ff", 1e15),
             "v_cm": ("v_cm_v", 1), "r_cm": ("r_cm_ohm", 1), "r_hf": ("r_hf_ohm", 1), "tau_cm": ("tau_cm_ns", 1e9),
             "r_f": ("r_f_kohm", 1e-3), "c_f": ("c_f_ff", 1e15), "c_x": ("c_x_ff", 1e15), "g_m": ("g_m_ms", 1e3),
             "tau_g": ("tau_g_ns", 1e9), "g_o": ("g_o_us", 1e6), "c_o": ("c_o_ff", 1e15), "v_sat": ("v_sat_v", 1),
             "v_base": ("v_base_v", 1), "v_os": ("v_os_mv", 1e3), "t_rise": ("t_rise_ns", 1e9),
             "t_fall": ("t_fall_ns", 1e9), "c_kick": ("c_kick_ff", 1e15)},
}


def show_parameters(parameters):
    for names in SHOWN.values():
        for name, (printed, scale) in names.items():
            if name in parameters:
                show(printed, scale * parameters[name])


def card(parameters, **changed):
    """The model cards of the three modules, ingtot_front_card, ingtot_copy_card and ingtot_back_card, with the
    fitted parameters and any changed ones."""
    values = {**parameters, **changed}
    missing = [name for names in SHOWN.values() for name in names if name not in values]
    if missing:
        raise MeasureError(f"no fitted value for {', '.join(missing)}")
    known = [name for names in (*SHOWN.values(), *MODULE_ONLY.values()) for name in names]
    extra = [name for name in changed if name not in known]
    if extra:
        raise MeasureError(f"the model has no parameter {', '.join(extra)}")
    lines = []
    for module, names in SHOWN.items():
        own = [name for name in (*names, *MODULE_ONLY.get(module, ())) if name in values]
        lines.append(f".model ingtot_{module}_card ingtot_{module} " + " ".join(f"{name}={values[name]:.6g}" for name in own))
    return lines


# Parameters that only a replay changes
MODULE_ONLY = {"copy": ("pull",)}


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
    """k, tau1, R2 and the node capacitance of the canceller between a current drive and a held amplifier input,
    with tau2 and the resistance at n."""
    corner.run("canceller", "model_canceller.sp")
    table = corner.table("canceller.txt", complex_values=True)
    k, tau1, tau2 = fit_canceller(column(table, "frequency"), column(table, "out_i"))
    r_n = float(column(table, "v(n)")[0].real)
    r_2 = r_n / (1 - k)
    c_n = clipped("the canceller's node capacitance", canceller_node(k, tau1, tau2, r_2), 1e15, "fF")
    return {"k": k, "tau1": tau1, "r_2": r_2, "c_n": c_n}, tau2, r_n


def spice_current(anode):
    """An anode current as ngspice writes it back from a list variable."""
    return f"{anode:g}"


def copy_tables(corner):
    """The copy's DC curves {anode: pulled} on their voltage sweep."""
    tables = {anode: corner.table(f"copy_{spice_current(anode)}.txt") for anode in COPY_ANODES}
    voltage = column(tables[0], "v-sweep")
    return voltage, {anode: column(table, "pulled") for anode, table in tables.items()}


def copy(corner, k_loaded, r_n, rest):
    """The copy at its node voltage about rest (V), the corner's vcm. The front-end run's ratio is into the
    canceller, whose resistance r_n takes its share against the copy's output conductance; the model needs the
    ratio into a held node."""
    largest = spice_current(max(COPY_ANODES))
    held = [*(f"{level:.4g}" for level in COPY_LEVELS), f"{rest:.4g}"]
    preamble = [".control", f"set anodes = ( {' '.join(spice_current(anode) for anode in COPY_ANODES)} )",
                f"set largest = {largest}", f"set levels = ( {' '.join(held)} )", ".endc"]
    corner.run("copy", "model_copy.sp", preamble=preamble, after=[f".param held={rest:.6g}"])
    voltage, curves = copy_tables(corner)
    fitted, (residual, anode, where) = fit_copy(voltage, curves, k_loaded, r_n, rest)
    print(f"copy DC fit over {len(curves)} anode currents: worst residual {1e6 * residual:.3g} uA "
          f"at {1e6 * anode:.0f} uA and {where:.2f} V", flush=True)
    show("copy_residual_ua", 1e6 * residual)

    runs = {}
    for anode, name in ((0, "0"), (max(COPY_ANODES), largest)):
        capacitances = []
        for level in held:
            table = corner.table(f"copy_ac_{name}_{level}.txt", complex_values=True)
            capacitances.append(node_capacitance(column(table, "frequency"), column(table, "admittance")))
        runs[anode] = ([float(level) for level in held], capacitances)
        print(f"copy node at {1e6 * anode:.0f} uA: " + ", ".join(f"{1e15 * value:.0f} fF at {level} V"
                                                                 for level, value in zip(held, capacitances)), flush=True)
    c_triode, c_node, w_charge, p_charge, (miss, anode, where) = fit_charge(runs, fitted)
    print(f"copy charge fit: worst residual {1e15 * miss:.3g} fF at {1e6 * anode:.0f} uA and {where:.2f} V", flush=True)
    show("charge_residual_ff", 1e15 * miss)
    return {**fitted, "v_rest": rest, "c_triode": c_triode, "c_node": c_node, "w_charge": w_charge, "p_charge": p_charge}


def reference(corner):
    """Output impedance and level of vcm."""
    corner.run("vcm", "model_vcm.sp")
    table = corner.table("vcm.txt", complex_values=True)
    r_cm, r_hf, tau_cm = fit_reference(column(table, "frequency"), column(table, "zout"))
    level = float(column(corner.table("vcm_level.txt"), "v(vcm)")[0])
    if not 0 < level < corner.vdd:
        raise MeasureError(f"vcm sits at {level:.3g} V")
    return {"r_cm": r_cm, "r_hf": r_hf, "tau_cm": tau_cm, "v_cm": level}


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
    """Mismatch-free baseline, photoelectron amplitude and the threshold at half of it, with the pulse of the
    idle comparator."""
    corner.run("threshold", "model_channel.sp", preamble=counts_preamble((1,), "300n", "threshold"),
               after=[".param mismatch_factor=0 vth_idle=1"])
    table = corner.table("threshold_1.txt")
    v_base, amplitude, vth = threshold(column(table, "time"), column(table, "v(tia_out)"))
    return v_base, amplitude, vth, table


def discriminator(corner, pulse, vth):
    """Delays and kick-back of the comparator on the replayed photoelectron pulse."""
    corner.run("discriminator", "model_discriminator.sp", preamble=replay(column(pulse, "time"), column(pulse, "v(tia_out)")),
               after=[f".param vth_level={vth:.6g}"])
    table, quiet = corner.table("discriminator.txt"), corner.table("quiet.txt")
    t_rise, t_fall = delays(column(table, "time"), column(table, "v(tia_out)"), column(table, "v(tot_out)"), vth, corner.vdd / 2)
    c_kick = kick(table, quiet, vth, corner.vdd)
    show("kick_charge_fc", 1e15 * c_kick * corner.vdd)
    return {"t_rise": t_rise, "t_fall": t_fall, "c_kick": clipped("the comparator's kick-back capacitance", c_kick, 1e15, "fF")}


def model_baseline(corner, parameters, v_os):
    """The model's tia_out baseline (V) at rest with the amplifier's offset v_os."""
    corner.run("baseline", "model_baseline.sp", cells=False, preamble=card(parameters, v_os=v_os), model=True)
    table = corner.table("baseline.txt")
    return baseline(column(table, "time"), column(table, "v(tia_out)"), 40e-9, 90e-9)


def amplifier_offset(corner, parameters, v_base, probe=10e-3):
    """The amplifier's offset (V) that puts the model's baseline at the transistors' mismatch-free one.

    The transistors' stage carries a systematic offset that moves with the corner (its diode-side cascode
    leaves saturation at the slow corners), and the baseline sets where the threshold sits on the pulse.
    The baseline is linear in the offset, so two runs at rest give it.
    """
    at_zero = model_baseline(corner, parameters, 0.0)
    gain = (model_baseline(corner, parameters, probe) - at_zero) / probe
    if gain <= 0:
        raise MeasureError(f"the model's baseline does not follow the amplifier's offset (gain {gain:.3g})")
    return (v_base - at_zero) / gain


def fit_model(corner):
    """Every block run and fit of a corner: the model's parameters and the threshold (V)."""
    parameters, k_loaded = front_end(corner)
    shaping, tau2, r_n = canceller(corner)
    parameters.update(shaping)
    parameters.update(reference(corner))
    parameters.update(copy(corner, k_loaded, r_n, parameters["v_cm"]))
    v_base, amplitude, vth, pulse = baseline_and_threshold(corner)
    parameters["v_base"] = v_base
    stage, f_tia = amplifier(corner)
    parameters.update(stage)
    parameters.update(discriminator(corner, pulse, vth))
    parameters["v_os"] = amplifier_offset(corner, {**parameters, "v_os": 0.0}, v_base)
    show_parameters(parameters)
    show("tau2_ns", 1e9 * tau2)
    show("f_tia_mhz", f_tia / 1e6)
    show("amplitude_mv", 1000 * amplitude)
    show("vth_v", vth)
    return parameters, vth


def count_runs(corner, prefix, deck, counts, cells=True, preamble=(), after=(), model=False):
    """TOT (s) at each count, one ngspice run per count, each reported as it ends."""
    found = {}
    for count in counts:
        corner.run(f"{prefix}_{count}", deck, cells=cells, preamble=[*preamble, *counts_preamble((count,), STOP, prefix)],
                   after=after, model=model)
        found[count] = single_tot(corner.table(f"{prefix}_{count}.txt"))
        print(f"{prefix}: {count} photoelectrons, TOT {1e9 * found[count]:.2f} ns", flush=True)
    return found


# Benches

def model_bench():
    corner = Corner()
    parameters, vth = fit_model(corner)

    # Transistors and model at each count, same threshold
    level = [f".param vth_level={vth:.6g}"]
    transistors = count_runs(corner, "channel", "model_channel.sp", COUNTS, after=level)
    model = count_runs(corner, "model", "model_behaviour.sp", COUNTS, cells=False, preamble=card(parameters), after=level,
                       model=True)
    for count in COUNTS:
        print(f"{count} photoelectrons: TOT {1e9 * transistors[count]:.2f} ns on transistors, "
              f"{1e9 * model[count]:.2f} ns in the model", flush=True)
    count, error = tot_error(transistors, model)
    print(f"worst TOT error at {count} photoelectrons", flush=True)
    show("tot_error_pct", error)


def copy_table_source(voltage, curves):
    """A B source that draws the copy's DC current from n, interpolated in its tables along V(n) and along the
    conveyor current V(cc) (1 V for 1 mA)."""
    anodes = sorted(curves)
    if len(anodes) < 2 or anodes[0] != 0:
        raise MeasureError("the copy tables need the rest curve and one with anode current")
    terms = []
    for number, anode in enumerate(anodes):
        below = anodes[number - 1] if number else None
        above = anodes[number + 1] if number + 1 < len(anodes) else None
        # Hat weight in the anode current, flat past the last curve
        rising = f"max(0, min(1, (v(cc) - {1e3 * below:.6g}) / {1e3 * (anode - below):.6g}))" if below is not None else "1"
        falling = f"max(0, min(1, ({1e3 * above:.6g} - v(cc)) / {1e3 * (above - anode):.6g}))" if above is not None else "1"
        pairs = ", ".join(f"{point:.4g}, {value:.6e}" for point, value in zip(voltage, curves[anode]))
        terms.append(f"+ + {rising} * {falling} * pwl(v(n), {pairs})")
    terms[0] = "+ " + terms[0][4:]
    return ["bcopy n vss i = ("] + terms + ["+ )"]


# Replays: each puts one part of the transistors in place of the model's, with its deck and card changes
REPLAYS = {
    "model": ("the model", "model_behaviour.sp", {}),
    "copy_current": ("the transistors' copy current into the model's back end", "model_replay_copy.sp", {}),
    "copy_tables": ("the transistors' DC copy curves with the model's charge", "model_replay_tables.sp", {"pull": 0}),
    "copy_tables_no_charge": ("the transistors' DC copy curves alone", "model_replay_tables.sp",
                              {"pull": 0, "c_triode": 0, "c_node": 0}),
}


def replay_bench():
    corner = Corner()
    parameters, vth = fit_model(corner)
    level = [f".param vth_level={vth:.6g}"]
    voltage, curves = copy_tables(corner)
    tables = copy_table_source(voltage, curves)
    rows = []
    for count in COUNTS:
        found = {"transistors": count_runs(corner, "sensed", "model_replay_channel.sp", (count,), after=level)[count]}
        recorded = corner.table(f"sensed_{count}.txt")
        sources = {"model": [], "copy_tables": tables, "copy_tables_no_charge": tables,
                   "copy_current": replay(column(recorded, "time"), -column(recorded, "i(vcopy)"), stop=STOP_TIME,
                                          source="icopy n vss")}
        for name, (_, deck, changed) in REPLAYS.items():
            found[name] = count_runs(corner, name, deck, (count,), cells=False,
                                     preamble=[*card(parameters, **changed), *sources[name]], after=level, model=True)[count]
        rows += [(count, name, value) for name, value in found.items()]
    with open(corner.folder / "replay.csv", "w") as handle:
        handle.write("count,run,tot_ns\n" + "".join(f"{count},{name},{1e9 * value:.4f}\n" for count, name, value in rows))
    transistors = {count: value for count, name, value in rows if name == "transistors"}
    for name in REPLAYS:
        count, error = tot_error(transistors, {count: value for count, run, value in rows if run == name})
        print(f"{REPLAYS[name][0]}: worst TOT error at {count} photoelectrons", flush=True)
        show(f"{name}_error_pct", error)


def canceller_bench():
    shaping, tau2, _ = canceller(Corner())
    show_parameters(shaping)
    show("tau2_ns", 1e9 * tau2)


BENCHES = {"model": model_bench, "canceller": canceller_bench, "replay": replay_bench}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python -m meas.model {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return guarded(BENCHES[arguments[0]])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
