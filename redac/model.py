"""Model bench: the converter's equations with every parameter from block simulations at one corner, the
calibration search as the logic runs it, then the 0.8 kHz sine at a 1.62 V supply.

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure here
is an estimate from .noise spectra of the blocks at their operating points."""

import os
import resource
import sys
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import fit, frames, function, ngspice

BOLTZMANN = 1.380649e-23
CAL_PERIOD = 62.5e-9
COUNT_CAP = 4095
CHAIN_CODES_MODEL = (128, 896)
SINE_LOW, SINE_HIGH, SINE_HZ, SINE_VDD = 0.25, 1.30, 800.0, 1.62
SAMPLE_RATE = 1.0 / frames.frame_length()
RECORD = 2000
BIT_CODES = tuple(1 << bit for bit in range(frames.BITS))
# a code-0 frame after the one that follows the operating point, then the time constant's pair, each bit
# alone and full scale for T_del
FIT_CODES = (0, 0, 511, 512) + BIT_CODES[:-1] + (1023,)
CHECK_CODES = (0, 511, 512, 513) + CHAIN_CODES_MODEL + (0,)
CHAIN_LEVELS = 21
CHAIN_LOW, CHAIN_HEADROOM = 0.2, 0.3
CHAIN_SOURCE_LENGTH = 100.0             # um of res_high_po at w = 1.41 um, about 23 kohm
# The chain deck idles between the switch's edges, so it takes a longer step than the conversions: at tt
# and 1.8 V its held levels moved by 0.001 to 0.013 LSB against the conversions' 10 ns at half the CPU.
CHAIN_STEP = "50n"
AC_HZ = 1e4
MAJORITY_BITS = 3
SUBSTEPS = 16
SEED = 1
SENSE_FARADS = 5e-12


@dataclass
class Parameters:
    """One corner's parameters; voltages in V, times in s, capacitance in F, currents in A."""
    vdd: float
    fixed_tau: float                    # RC with the bank off
    bank_tau: np.ndarray                # R times each bank bit's capacitance
    node_volts: np.ndarray              # where C(V), leakage and sink current were taken
    node_farads: np.ndarray             # node capacitance at the reference trim
    reference_trim: int
    leak_amps: np.ndarray               # drawn from the released node
    sink_amps: float
    trip_volts: float
    tdel: float
    offset: float = 0.0                 # every read, from the release kick
    bit_error: np.ndarray = field(default_factory=lambda: np.zeros(frames.BITS))
    chain: np.ndarray = field(default_factory=lambda: np.array([[0.0, 10.0], [0.0, 10.0]]))  # node, held vout
    held_noise: float = 0.0             # followers and hold capacitor, V rms on a held sample
    comparator_fast: float = 0.0        # V rms per trip, noise faster than the window around a crossing
    comparator_slow: object = None      # f -> V^2/Hz below that window, input-referred
    sink_density: float = 0.0           # A^2/Hz, white part of the sink's current noise
    temperature: float = 300.15

    def tau(self, trim):
        bits = np.array([(int(trim) >> bit) & 1 for bit in range(len(self.bank_tau))], float)
        return self.fixed_tau + float(bits @ self.bank_tau)

    def capacitance(self, trim):
        """Mean node capacitance at a trim, scaled from the reference trim by the fitted time constants."""
        return float(np.mean(self.node_farads)) * self.tau(trim) / self.tau(self.reference_trim)


# NODE EQUATIONS
def relax(volts, drive, duration, tau, parameters):
    """The node driven through R toward drive for duration, with the node's own C(V)."""
    mean = np.mean(parameters.node_farads)
    step = duration / SUBSTEPS
    for _ in range(SUBSTEPS):
        local = tau * np.interp(volts, parameters.node_volts, parameters.node_farads) / mean
        volts = drive + (volts - drive) * np.exp(-step / local)
    return volts


def leak(volts, duration, parameters, capacitance):
    step = duration / SUBSTEPS
    for _ in range(SUBSTEPS):
        volts = volts - np.interp(volts, parameters.node_volts, parameters.leak_amps) * step / capacitance
    return volts


def convert(codes, trim, parameters, start=0.0):
    """Node levels at the read instant (15.4 periods) for each code, each frame from the given start level.

    Returns (read, end): the node where the sampling switch opens and at the end of the frame."""
    codes = np.atleast_1d(np.asarray(codes, int))
    if np.any(codes < 0) or np.any(codes >= 1 << frames.BITS):
        raise ValueError("codes must be 10-bit")
    period, vdd, tau = frames.PERIOD, parameters.vdd, parameters.tau(trim)
    capacitance = parameters.capacitance(trim)
    volts = np.full(codes.shape, float(start))
    volts = relax(volts, 0.0, frames.CLEAR * period, tau, parameters)
    for bit in range(frames.BITS):
        # the last bit stays on the driver up to the release
        periods = frames.RELEASE - frames.CLEAR - bit if bit == frames.BITS - 1 else 1
        volts = relax(volts, vdd * ((codes >> bit) & 1), periods * period, tau, parameters)
    volts = relax(volts, 0.0, parameters.tdel, tau, parameters)
    hold = (frames.PERIODS - 0.6 - frames.RELEASE) * period - parameters.tdel
    read = leak(volts, hold, parameters, capacitance)
    read = read + parameters.offset + (((codes[:, None] >> np.arange(frames.BITS)) & 1) @ parameters.bit_error)
    end = leak(read, 0.6 * period, parameters, capacitance)
    return read, end


def carry(trim, parameters):
    """How much of the level at a frame's start is left at its read instant."""
    read, _ = convert([0], trim, parameters, start=parameters.vdd / 2)
    base, _ = convert([0], trim, parameters)
    return float((read[0] - base[0]) / (parameters.vdd / 2))


def held(node, parameters):
    """The output chain's transfer: held vout for a node level, straight between the table's levels and
    beyond its ends."""
    levels, output = parameters.chain
    node = np.asarray(node, float)
    inside = np.interp(node, levels, output)
    below = output[0] + (node - levels[0]) * (output[1] - output[0]) / (levels[1] - levels[0])
    above = output[-1] + (node - levels[-1]) * (output[-1] - output[-2]) / (levels[-1] - levels[-2])
    return np.where(node < levels[0], below, np.where(node > levels[-1], above, inside))


def sequence(codes, trim, parameters, first=0.0, codes_only=False):
    """Node levels at the read instant for codes converted one frame after another, the first frame starting
    from the level first."""
    codes = np.asarray(codes, int)
    table = np.unique(codes) if codes_only else np.arange(1 << frames.BITS)
    read, end = convert(table, trim, parameters)
    read, end = dict(zip(table.tolist(), read)), dict(zip(table.tolist(), end))
    kept = carry(trim, parameters)
    levels, previous = [], first
    for code in codes.tolist():
        levels.append(read[code] + kept * previous)
        previous = end[code] + kept * previous
    return np.array(levels)


def static_levels(trim, parameters):
    """Node level of every code converted again and again."""
    read, end = convert(np.arange(1 << frames.BITS), trim, parameters)
    kept = carry(trim, parameters)
    return read + kept * end / (1 - kept)


# CALIBRATION
def discharge_time(volts, trim, parameters):
    """Time for the sink to take the node from volts to the comparator's trip point."""
    volts = np.asarray(volts, float)
    capacitance = parameters.capacitance(trim)
    return np.maximum(volts - parameters.trip_volts, 0.0) * capacitance / parameters.sink_amps


def step_noise(trim, parameters, durations):
    """Covariance (s^2) of the four trip times of a calibration step."""
    capacitance = parameters.capacitance(trim)
    slope = parameters.sink_amps / capacitance
    ktc = BOLTZMANN * parameters.temperature / capacitance
    sink = parameters.sink_density * np.asarray(durations) / (2 * capacitance ** 2)
    covariance = np.diag(parameters.comparator_fast ** 2 + ktc + sink)
    if parameters.comparator_slow is not None:
        trips = np.cumsum(frames.frame_length() + np.asarray(durations))
        frequency, density = parameters.comparator_slow
        lag = trips[:, None] - trips[None, :]
        kernel = np.cos(2 * np.pi * frequency[None, None, :] * lag[:, :, None]) * density
        covariance = covariance + np.trapezoid(kernel, frequency, axis=2)
    return covariance / slope ** 2


def counts(levels, trim, parameters, rng, trials=1):
    """Up/down count q of V(511) - 2 V(512) + V(513) for trials calibration steps.

    levels are the node after 511, 512, 512 and 513. The sink starts on a clk_cal edge, so only the trip
    is quantised; its phase against clk_cal is drawn for each step."""
    durations = discharge_time(levels, trim, parameters)
    covariance = step_noise(trim, parameters, durations)
    jitter = rng.multivariate_normal(np.zeros(4), covariance, size=trials)
    phase = rng.random((trials, 1))
    count = np.floor((durations[None, :] + jitter) / CAL_PERIOD + phase)
    count = np.clip(count, 0, COUNT_CAP)
    failed = np.all(count < 16, axis=1) | np.all(count >= COUNT_CAP, axis=1)
    if failed.any():
        raise ValueError(f"calibration step at trim {trim} has counts {count[failed][0]}: the logic ends with cal_fail")
    return count @ np.array([1, -1, -1, 1])


def step_levels(trim, parameters):
    """Node after 511, 512, 512 and 513, each frame starting from the trip point where the last discharge ended."""
    read, _ = convert([511, 512, 512, 513], trim, parameters, start=parameters.trip_volts)
    return read


def search(parameters, rng, noisy=True, bits=function.TRIM_BITS):
    """The logic's search: keep a bank bit when q is negative, majority of three on the last decisions."""
    trim = 0
    for bit in reversed(range(bits)):
        trial = trim | 1 << bit
        levels = step_levels(trial, parameters)
        if noisy:
            tries = 3 if bit < MAJORITY_BITS else 1
            votes = counts(levels, trial, parameters, rng, tries) < 0
            keep = votes.sum() * 2 > tries
        else:
            keep = fit.second_difference(levels[0], levels[1], levels[3]) < 0
        if keep:
            trim = trial
    return trim


def wrong_sign_rate(trim, parameters, rng, error_lsb=0.4, trials=20000):
    """Worst rate of a wrong keep decision for mid-code errors of +error_lsb and -error_lsb."""
    levels = step_levels(trim, parameters)
    lsb = parameters.vdd / 1024
    worst = 0.0
    for sign in (1, -1):
        # a mid-code step larger by error_lsb is a second difference smaller by error_lsb
        wanted = -sign * error_lsb * lsb
        shift = (fit.second_difference(levels[0], levels[1], levels[3]) - wanted) / 2
        moved = levels + np.array([0.0, shift, shift, 0.0])
        keep = counts(moved, trim, parameters, rng, trials) < 0
        wrong = np.mean(~keep) if sign > 0 else np.mean(keep)
        worst = max(worst, float(wrong))
    return worst


# SINE
def sine_codes(vdd=SINE_VDD, samples=RECORD):
    time = np.arange(samples) / SAMPLE_RATE
    middle, amplitude = (SINE_HIGH + SINE_LOW) / 2, (SINE_HIGH - SINE_LOW) / 2
    wanted = middle + amplitude * np.sin(2 * np.pi * SINE_HZ * time)
    return np.clip(np.round(wanted / vdd * 1024), 0, 1023).astype(int)


def spectrum_figures(samples, cycles):
    """SINAD and SFDR in dB of a coherent record with the sine in bin cycles."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 16 or not np.all(np.isfinite(samples)):
        raise ValueError("a spectrum needs a finite one-dimensional record")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    if signal <= 0:
        raise ValueError("the record holds no sine at its bin")
    rest = np.delete(power[1:], cycles - 1)
    return 10 * np.log10(signal / rest.sum()), 10 * np.log10(signal / rest.max())


def inl(levels, low, high):
    """Endpoint INL magnitude in LSB of the endpoint line over codes low to high."""
    codes = np.arange(low, high + 1)
    span = np.asarray(levels, float)[low:high + 1]
    lsb = (span[-1] - span[0]) / (high - low)
    if not lsb > 0:
        raise ValueError("the levels do not rise with the code")
    return fit.worst(fit.endpoint_error(codes, span) / lsb)


def sine_figures(trim, parameters, rng, samples=RECORD, record=None):
    """inl_lsb, sinad_db and sfdr_db of the held output for the 0.8 kHz sine.

    With a folder as record, the held levels of every code (levels.txt) and the sine's held output
    (sine.txt) are written there for the datasheet's plots."""
    codes = sine_codes(parameters.vdd, samples)
    static = held(static_levels(trim, parameters), parameters)
    figures = {"inl_lsb": inl(static, codes.min(), codes.max())}
    node = sequence(codes, trim, parameters)
    ktc = np.sqrt(BOLTZMANN * parameters.temperature / parameters.capacitance(trim))
    node = node + ktc * rng.standard_normal(samples)
    output = held(node, parameters) + parameters.held_noise * rng.standard_normal(samples)
    cycles = int(round(SINE_HZ * samples / SAMPLE_RATE))
    figures["sinad_db"], figures["sfdr_db"] = spectrum_figures(output, cycles)
    if record is not None:
        np.savetxt(Path(record) / "levels.txt", np.column_stack([np.arange(len(static)), static]), fmt="%.9g")
        np.savetxt(Path(record) / "sine.txt", np.column_stack([codes, output]), fmt="%.9g")
    return figures


# PARAMETER FITS
def scaled(parameters, scale):
    return replace(parameters, fixed_tau=parameters.fixed_tau * scale, bank_tau=parameters.bank_tau * scale)


def fit_scale(measured, codes, trim, parameters):
    """Factor on every time constant that makes the model's V(511) / V(512) match the measured one.

    measured holds the node level of each frame of codes, converted in that order at trim."""
    codes, measured = list(codes), np.asarray(measured, float)
    if len(measured) != len(codes) or not np.all(np.isfinite(measured)):
        raise ValueError("one finite node level is needed for each code")
    if 511 not in codes or 512 not in codes:
        raise ValueError("the time constant needs codes 511 and 512")
    low, high = codes.index(511), codes.index(512)
    if not measured[high] > 0:
        raise ValueError(f"V(512) = {measured[high]} V is not positive")
    wanted = measured[low] / measured[high]

    def ratio(scale):
        read = sequence(codes, trim, scaled(parameters, scale), codes_only=True)
        return read[low] / read[high] - wanted

    lower, upper = 0.5, 2.0
    if ratio(lower) * ratio(upper) > 0:
        raise ValueError(f"no time constant at trim {trim} gives V(511)/V(512) = {wanted:.6f}")
    for _ in range(40):
        middle = (lower + upper) / 2
        if ratio(lower) * ratio(middle) <= 0:
            upper = middle
        else:
            lower = middle
    return (lower + upper) / 2


def bank_from_capacitance(resistance, zero_farads, bit_farads):
    """Fixed time constant and each bank bit's from the node's small-signal R and C, the bank off and each
    bit on alone."""
    bit_farads = np.asarray(bit_farads, float)
    if bit_farads.shape != (function.TRIM_BITS,) or not np.all(np.isfinite(bit_farads)):
        raise ValueError(f"need {function.TRIM_BITS} finite bank capacitances")
    if not (resistance > 0 and zero_farads > 0):
        raise ValueError(f"resistance {resistance} and capacitance {zero_farads} must be positive")
    added = bit_farads - zero_farads
    if np.any(added <= 0):
        raise ValueError(f"bank bits {np.flatnonzero(added <= 0).tolist()} add no capacitance")
    return resistance * zero_farads, resistance * added


def fit_bits(measured, codes, trim, parameters):
    """The offset of every read (code 0) and each code bit's level error beyond it: the single-bit conversions
    on transistors less the model's.

    measured holds the node level of each frame of codes, converted in that order at trim; the offset is
    taken from the last code-0 frame."""
    codes, measured = list(codes), np.asarray(measured, float)
    if len(measured) != len(codes) or not np.all(np.isfinite(measured)):
        raise ValueError("one finite node level is needed for each code")
    missing = [code for code in (0,) + BIT_CODES if code not in codes]
    if missing:
        raise ValueError(f"codes {missing} are missing")
    bare = replace(parameters, offset=0.0, bit_error=np.zeros(frames.BITS))
    model = sequence(codes, trim, bare, codes_only=True)
    error = measured - model
    zero = len(codes) - 1 - codes[::-1].index(0)
    offset = error[zero]
    return offset, np.array([error[codes.index(code)] - offset for code in BIT_CODES])


def chain_table(node, output):
    """The output chain's transfer as a table of node levels, rising, and their held vout."""
    node, output = np.asarray(node, float), np.asarray(output, float)
    if node.shape != output.shape or node.ndim != 1 or len(node) < 5:
        raise ValueError("the chain needs five or more pairs of node and held levels")
    if not (np.all(np.isfinite(node)) and np.all(np.isfinite(output))):
        raise ValueError("the chain's levels must be finite")
    order = np.argsort(node)
    node, output = node[order], output[order]
    if np.any(np.diff(node) <= 0):
        raise ValueError("the chain's node levels must differ")
    return np.vstack([node, output])


def crossing_jitter(frequency, density, slope, rng, trials=300, step=1e-9):
    """Per-trip jitter (V rms, as slope times time) of a falling ramp's first crossing through noise of the
    given one-sided density, and the lowest frequency that the window holds.

    Noise faster than the crossing mostly moves every trip early by the same amount, which cancels in q, so
    the first crossing of each noisy ramp is found rather than the noise taken whole at the threshold."""
    total = np.sqrt(np.trapezoid(density, frequency))
    window = float(np.clip(20 * total / slope, 2e-6, 40e-6))
    points = int(2 ** np.ceil(np.log2(window / step)))
    bins = np.fft.rfftfreq(points, step)
    shape = np.sqrt(np.interp(bins, frequency, density, left=0.0, right=0.0) / (points * step))
    shape[0] = 0.0
    time = (np.arange(points) - points / 2) * step
    jitter = []
    for _ in range(trials):
        coefficients = shape * (rng.standard_normal(len(bins)) + 1j * rng.standard_normal(len(bins)))
        noise = np.fft.irfft(coefficients * points / 2, n=points)
        crossed = np.flatnonzero(slope * time + noise >= 0)
        if len(crossed) == 0:
            raise ValueError("a noisy ramp never crossed within its window")
        jitter.append(time[crossed[0]])
    return slope * float(np.std(jitter)), 1.0 / (points * step)


# DECKS
def conversion_deck(codes, trims, vdd):
    """Conversions of codes on every analog block, each frame at its own trim, controls through kit cells.

    The trim changes only at the start of a frame that follows a code-0 frame, as in the logic."""
    bit, rel, samp = frames.levels(codes)
    length, period = frames.frame_length(), frames.PERIOD
    lines = [function.hierarchy("redac_core", "redac_top"), f"Vdda VDDA 0 {vdd}"]
    lines += function.digital("bit", "bit", frames.pwl(bit, vdd))
    lines += function.digital("rel", "rel", frames.pwl(rel, vdd))
    lines += function.digital("samp", "samp", frames.pwl(samp, vdd))
    lines += function.digital("sink", "sink_en", "0", cell="sky130_fd_sc_hd__buf_1")
    lines += function.digital("pwr", "comp_pwr", "0", cell="sky130_fd_sc_hd__buf_1")
    for index in range(1, len(codes)):
        if trims[index] != trims[index - 1] and codes[index - 1] != 0:
            raise ValueError(f"trim change at frame {index} without a code-0 frame before it")
    for k in range(function.TRIM_BITS):
        steps = [(frame * length, (trim >> k) & 1) for frame, trim in enumerate(trims)]
        lines += function.digital(f"t{k}", f"t{k}", frames.pwl(steps, vdd), cell="sky130_fd_sc_hd__buf_1")
    lines.append("Xanalog VDDA 0 bit rel samp sink_en comp_pwr " + " ".join(f"t{k}" for k in range(function.TRIM_BITS))
                 + " comp_q node hold vout redac_analog")
    lines.append(function.RATED_LOAD)
    for frame in range(len(codes)):
        start = frame * length
        lines.append(f".meas tran node{frame} find v(node) at={frames.sample_time(frame):.6e}")
        lines.append(f".meas tran before{frame} find v(node) at={start + frames.RELEASE * period - 1e-9:.6e}")
        lines.append(f".meas tran after{frame} find v(node) at={start + frames.RELEASE * period + 150e-9:.6e}")
        if frame + 1 < len(codes):
            lines.append(f".meas tran held{frame} find v(vout) at={start + length + 12.5 * period:.6e}")
    lines.append(f".tran 10n {len(codes) * length:.6e} 0 {function.STEP}")
    # batch mode runs the transient itself; a run in the control section would run it a second time
    lines.append(".control\nset num_threads=1\n.endc")
    return "\n".join(lines)


def node_deck(vdd, volts, trim):
    """The node forced by a source: its capacitance (AC), leakage once released (DC) and the sink's current,
    then at mid-supply its conductance and capacitance with the bank off and each bank bit on alone."""
    lines = [function.hierarchy("redac_core", "redac_top"), f"Vdda VDDA 0 {vdd}", f"Vnode node 0 dc {vdd / 2} ac 1",
             f"Vhold hold 0 dc {vdd / 2}"]
    lines += function.digital("bit", "bit", "0")
    lines += function.digital("rel", "rel", f"{vdd}")
    lines += function.digital("samp", "samp", "0")
    lines += function.digital("sink", "sink_en", "0", cell="sky130_fd_sc_hd__buf_1")
    lines += function.digital("pwr", "comp_pwr", "0", cell="sky130_fd_sc_hd__buf_1")
    for k in range(function.TRIM_BITS):
        lines += function.digital(f"t{k}", f"t{k}", f"{vdd if trim >> k & 1 else 0}", cell="sky130_fd_sc_hd__buf_1")
    lines.append("Xanalog VDDA 0 bit rel samp sink_en comp_pwr " + " ".join(f"t{k}" for k in range(function.TRIM_BITS))
                 + " comp_q node hold vout redac_analog")
    lines.append(function.RATED_LOAD)
    control = ["set num_threads=1"]
    # The capacitance is taken with the driver holding its side of R low, because while a code converts the
    # driver's own junctions hang on the driven end and never load the node; leakage is taken released.
    farads = f"i(vnode) / (2 * pi * {AC_HZ:g})"
    for index, level in enumerate(volts):
        control += [f"alter vnode dc = {level:.6f}", "alter vrel dc = 0", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                    f"let cnode{index} = -imag({farads})", f"print cnode{index}",
                    f"alter vrel dc = {vdd}", "op", f"let leak{index} = -i(vnode)", f"print leak{index}"]
    middle = 0.5 * vdd
    control += [f"alter vsink dc = {vdd}", f"alter vnode dc = {middle:.6f}", "op", "let sinking = -i(vnode)",
                "print sinking", "alter vsink dc = 0", "alter vrel dc = 0"]

    # bank
    control += [f"alter vt{k} dc = 0" for k in range(function.TRIM_BITS)]
    control += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", "let conductance = -real(i(vnode))", "print conductance",
                f"let czero = -imag({farads})", "print czero"]
    for k in range(function.TRIM_BITS):
        control += [f"alter vt{k} dc = {vdd}", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                    f"let cbank{k} = -imag({farads})", f"print cbank{k}", f"alter vt{k} dc = 0"]
    lines.append(".control\n" + "\n".join(control) + "\n.endc")
    return "\n".join(lines), middle


def chain_levels(vdd, count=CHAIN_LEVELS):
    return np.linspace(CHAIN_LOW, vdd - CHAIN_HEADROOM, count)


def chain_deck(vdd, levels, trim):
    """Every analog block with the driver released and the node forced through res_high_po, one level a frame
    in rising order; the switch tracks and holds as in a conversion and vout is read where a conversion reads it.

    The first frame only settles the first level, and the last ends once the level before it is read."""
    steps = [levels[0]] + list(levels) + [levels[-1]]
    length, period = frames.frame_length(), frames.PERIOD
    _, _, samp = frames.levels([0] * len(steps))
    points = [(0.0, steps[0])]
    for frame, level in enumerate(steps[1:], 1):
        points += [(frame * length, steps[frame - 1]), (frame * length + 100e-9, level)]
    lines = [function.hierarchy("redac_core", "redac_top"), f"Vdda VDDA 0 {vdd}",
             "Vlevel level 0 pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")",
             f"Xsource level node 0 sky130_fd_pr__res_high_po w=1.41 l={CHAIN_SOURCE_LENGTH:g}"]
    lines += function.digital("bit", "bit", "0")
    lines += function.digital("rel", "rel", f"{vdd}")
    lines += function.digital("samp", "samp", frames.pwl(samp, vdd))
    lines += function.digital("sink", "sink_en", "0", cell="sky130_fd_sc_hd__buf_1")
    lines += function.digital("pwr", "comp_pwr", "0", cell="sky130_fd_sc_hd__buf_1")
    for k in range(function.TRIM_BITS):
        lines += function.digital(f"t{k}", f"t{k}", f"{vdd if trim >> k & 1 else 0}", cell="sky130_fd_sc_hd__buf_1")
    lines.append("Xanalog VDDA 0 bit rel samp sink_en comp_pwr " + " ".join(f"t{k}" for k in range(function.TRIM_BITS))
                 + " comp_q node hold vout redac_analog")
    lines.append(function.RATED_LOAD)
    for index in range(len(levels)):
        frame = index + 1
        lines.append(f".meas tran node{index} find v(node) at={frames.sample_time(frame):.6e}")
        lines.append(f".meas tran held{index} find v(vout) at={(frame + 1) * length + 12.5 * period:.6e}")
    end = (len(steps) - 1) * length + 12.6 * period
    lines.append(f".tran 10n {end:.6e} 0 {CHAIN_STEP}")
    # batch mode runs the transient itself; a run in the control section would run it a second time
    lines.append(".control\nset num_threads=1\n.endc")
    return "\n".join(lines)


def comparator_deck(vdd):
    """The comparator alone, always powered: its trip point on q, then gain and .noise of its first stage
    at that stage's own trip."""
    half = vdd / 2
    lines = [f"Vdda VDDA 0 {vdd}", f"Vcomp cin 0 dc {half} ac 1", f"Vpwr cpwr 0 {vdd}",
             "Xcomparator VDDA 0 cpwr cin cq redac_comparator",
             "* synchroniser input",
             "Xsync 0 cq 0 0 VDDA VDDA sync sky130_fd_sc_hd__dfxtp_1"]
    control = ["set num_threads=1", "let trip_v = -1", "let first_trip = -1",
               f"dc vcomp {0.3 * vdd:.4f} {0.6 * vdd:.4f} 0.2m",
               f"meas dc trip_v when v(cq) = {half} cross=1",
               f"meas dc first_trip when v(xcomparator.first) = {half} cross=1",
               "print trip_v", "print first_trip",
               "alter vcomp dc = $&first_trip", "ac lin 1 1k 1k",
               "let first_gain = abs(v(xcomparator.first) / v(cin))", "print first_gain",
               "noise v(xcomparator.first) vcomp dec 20 10 1g", "setplot noise1",
               "wrdata comparator_noise.txt onoise_spectrum"]
    lines.append(".control\n" + "\n".join(control) + "\n.endc")
    return "\n".join(lines)


def noise_deck(vdd, node_level):
    """.noise of each follower with its load, and of the sink."""
    lines = [f"Vdda VDDA 0 {vdd}", "Xbias VDDA 0 ib_first ib_second ib_sink redac_bias",
             f"Vnode node 0 dc {node_level:.6f} ac 1",
             "Xfirst VDDA 0 ib_first node buf buf redac_follower",
             "* hold capacitor while tracking",
             "XChold buf 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36",
             f"Vhold hold 0 dc {node_level:.6f} ac 1",
             "Xsecond VDDA 0 ib_second hold vout vout redac_follower rated_load=1",
             function.RATED_LOAD,
             "* sink into a bench capacitor, held at its level for DC by a bench choke",
             f"Vsink sen 0 {vdd}", f"Vlevel level 0 dc {node_level:.6f} ac 1",
             "Lfeed level snode 1e6", f"Csense snode 0 {SENSE_FARADS}",
             "Xsink VDDA 0 sen ib_sink snode redac_sink"]
    control = ["set num_threads=1"]
    # each noise analysis leaves its spectrum in the odd plot and its total in the even one
    for index, (name, output, source) in enumerate((("first", "v(buf)", "vnode"), ("second", "v(vout)", "vhold"),
                                                    ("sink", "v(snode)", "vlevel"))):
        control += [f"noise {output} {source} dec 20 10 1g", f"setplot noise{2 * index + 1}",
                    f"wrdata {name}_noise.txt onoise_spectrum"]
    control.append("echo noise_runs = 3")
    lines.append(".control\n" + "\n".join(control) + "\n.endc")
    return "\n".join(lines)


def spectrum(path):
    frequency, density = ngspice.read_table(path, 1)
    frequency, density = np.asarray(frequency), np.asarray(density) ** 2
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise ngspice.SimulationError(f"{path}: not a noise spectrum")
    return frequency, density


def band(frequency, density, low):
    keep = frequency >= low
    return float(np.trapezoid(density[keep], frequency[keep]))


class Bench:
    """Simulations through signoff's header and netlist, with the CPU time of each."""

    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.log = []

    def run(self, body, name, wanted=()):
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        body = function.without_defined(body, self.netlist)
        text = ngspice.run(body + "\n" + function.kit_cells(self.netlist, body), self.folder, name, self.header,
                           self.netlist)
        spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.log.append((name, spent))
        print(f"simulated {name}: {spent:.1f} s CPU")
        return ngspice.values(text, wanted)

    def conversions(self, name, codes, trims, vdd):
        names = [f"node{frame}" for frame in range(len(codes))]
        names += [f"held{frame}" for frame in range(len(codes) - 1)]
        names += [f"before{frame}" for frame in range(len(codes))] + [f"after{frame}" for frame in range(len(codes))]
        found = self.run(conversion_deck(codes, trims, vdd), name, names)
        return {key: [found[f"{key}{frame}"] for frame in range(len(codes) - (key == "held"))]
                for key in ("node", "held", "before", "after")}


def trimmed_codes(bench, name, trim, vdd, codes):
    """Node, held, before and after levels of each frame of codes, converted in that order at one trim."""
    return bench.conversions(name, list(codes), [trim] * len(codes), vdd)


def held_step(held_levels):
    """Held mid-code step in LSB of the held endpoint line through codes 128 and 896."""
    low, high = CHAIN_CODES_MODEL
    lsb = (held_levels[high] - held_levels[low]) / (high - low)
    if not lsb > 0:
        raise ValueError("held levels do not rise with the code")
    return (held_levels[512] - held_levels[511]) / lsb


def measure_parameters(bench, vdd, temperature, rng):
    """Every parameter of the model from simulations at this corner and supply, the time constants still
    scaled only by the node's small-signal R."""
    volts = np.linspace(0.05, vdd - 0.05, 9)
    reference = 1 << (function.TRIM_BITS - 1)
    body, sink_level = node_deck(vdd, volts, reference)
    found = bench.run(body, "node", [f"cnode{index}" for index in range(len(volts))]
                      + [f"leak{index}" for index in range(len(volts))] + ["sinking", "conductance", "czero"]
                      + [f"cbank{k}" for k in range(function.TRIM_BITS)])
    farads = np.array([found[f"cnode{index}"] for index in range(len(volts))])
    leak_amps = np.array([found[f"leak{index}"] for index in range(len(volts))])
    sink = found["sinking"] - np.interp(sink_level, volts, leak_amps)
    if not (np.all(farads > 1e-12) and np.all(farads < 2e-11)):
        raise ngspice.SimulationError(f"node capacitance out of range: {farads}")
    if not 1e-9 < sink < 1e-7:
        raise ngspice.SimulationError(f"sink current {sink:.3e} A out of range")
    if not 1e3 < 1 / found["conductance"] < 1e7:
        raise ngspice.SimulationError(f"node resistance {1 / found['conductance']:.4g} ohm out of range")
    fixed_tau, bank_tau = bank_from_capacitance(1 / found["conductance"], found["czero"],
                                                [found[f"cbank{k}"] for k in range(function.TRIM_BITS)])
    print(f"node small-signal R {1 / found['conductance'] / 1e3:.3f} kohm, C with the bank off "
          f"{found['czero'] * 1e12:.4f} pF")
    parameters = Parameters(vdd=vdd, fixed_tau=fixed_tau, bank_tau=bank_tau, node_volts=volts,
                            node_farads=farads, reference_trim=reference, leak_amps=leak_amps,
                            sink_amps=sink, trip_volts=0.0, tdel=0.0,
                            temperature=temperature + 273.15)

    # noise
    comparator = bench.run(comparator_deck(vdd), "comparator", ["trip_v", "first_trip", "first_gain"])
    if not 0 < comparator["trip_v"] < vdd:
        raise ngspice.SimulationError(f"comparator trip {comparator['trip_v']} V out of range")
    parameters.trip_volts, gain = comparator["trip_v"], comparator["first_gain"]
    bench.run(noise_deck(vdd, 0.5 * vdd), "noise", ["noise_runs"])
    low = SAMPLE_RATE / RECORD
    held_variance = (band(*spectrum(bench.folder / "first_noise.txt"), low)
                     + band(*spectrum(bench.folder / "second_noise.txt"), low))
    hold_farads = 1e-12
    parameters.held_noise = float(np.sqrt(held_variance + BOLTZMANN * parameters.temperature / hold_farads))
    frequency, density = spectrum(bench.folder / "comparator_noise.txt")
    density = density / gain ** 2
    slope = sink / np.mean(farads)
    parameters.comparator_fast, window_low = crossing_jitter(frequency, density, slope, rng)
    slow = frequency < window_low
    parameters.comparator_slow = (frequency[slow], density[slow]) if slow.sum() > 1 else None
    sink_frequency, sink_density = spectrum(bench.folder / "sink_noise.txt")
    current = sink_density * (2 * np.pi * sink_frequency * SENSE_FARADS) ** 2
    white = (sink_frequency > 1e4) & (sink_frequency < 1e6)
    parameters.sink_density = float(np.median(current[white]))
    full = np.sqrt(band(frequency, density, frequency[0]))
    print(f"comparator input noise {full * 1e6:.0f} uV rms from {frequency[0]:.0f} Hz to {frequency[-1]:.0e} Hz, "
          f"{parameters.comparator_fast * 1e6:.0f} uV rms as first-crossing jitter above {window_low / 1e3:.0f} kHz")
    print(f"sink noise {np.sqrt(parameters.sink_density) * 1e15:.1f} fA/rtHz, held noise "
          f"{parameters.held_noise * 1e6:.0f} uV rms (followers and 1 pF)")
    return parameters


def release_delay(fitted, trim, parameters):
    """T_del from the node's fall in the 150 ns after the release, codes 512 and 1023 at trim.

    The release kick is the same for both codes, so it cancels in their difference."""
    before = dict(zip(FIT_CODES, fitted["before"]))
    after = dict(zip(FIT_CODES, fitted["after"]))
    gain = (after[1023] - after[512]) / (before[1023] - before[512])
    if not 0 < gain < 1:
        raise ngspice.SimulationError(f"the node does not fall during T_del (gain {gain:.4f})")
    return float(-parameters.tau(trim) * np.log(gain))


def fit_conversions(parameters, fitted, trim):
    """Time constants, T_del, offset and code bit errors from the fit frames at one trim.

    At one trim the bits' errors and the time constant trade against each other, so the time constants
    are scaled with the offset alone first and each bit's error is what is left; the scale is then fitted
    once more with the bits' errors in place, which keeps V(511) / V(512) where the transistors have it."""
    node = fitted["node"]
    parameters = scaled(parameters, fit_scale(node, FIT_CODES, trim, parameters))
    parameters.tdel = release_delay(fitted, trim, parameters)
    parameters.offset, _ = fit_bits(node, FIT_CODES, trim, parameters)
    parameters = scaled(parameters, fit_scale(node, FIT_CODES, trim, parameters))
    parameters.tdel = release_delay(fitted, trim, parameters)
    parameters.offset, parameters.bit_error = fit_bits(node, FIT_CODES, trim, parameters)
    return scaled(parameters, fit_scale(node, FIT_CODES, trim, parameters))


def own_supply(corner, limits=function.ROOT / "signoff/redac.limits.toml"):
    """The corner's own supply from the specification, or None for a corner that it does not name."""
    for entry in tomllib.loads(Path(limits).read_text()).get("corner", []):
        if entry.get("name") == corner:
            return float(entry["vdd"])
    return None


def main():
    header, netlist, folder = ngspice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner_vdd = own_supply(os.environ.get("SIGNOFF_CORNER", ""))
    rng = np.random.default_rng(SEED)
    bench = Bench(header, netlist, folder)
    print("noise figures are estimates from .noise: ngspice has no periodic noise analysis")

    parameters = measure_parameters(bench, vdd, temperature, rng)
    first = search(parameters, rng, noisy=False)
    print(f"first search on the small-signal bank: trim {first}")

    # the time constant, T_del and every code bit's own weight at that trim
    fitted = trimmed_codes(bench, "bits", first, vdd, FIT_CODES)
    small_signal_tau = parameters.tau(first)
    parameters = fit_conversions(parameters, fitted, first)
    print(f"time constant at trim {first}: {parameters.tau(first) * 1e9:.4f} ns from the conversions, "
          f"{small_signal_tau * 1e9:.4f} ns from small-signal R and C")

    # the chain on its own deck
    levels = chain_levels(vdd)
    found = bench.run(chain_deck(vdd, levels, first), "chain",
                      [f"{key}{index}" for key in ("node", "held") for index in range(len(levels))])
    parameters.chain = chain_table([found[f"node{index}"] for index in range(len(levels))],
                                   [found[f"held{index}"] for index in range(len(levels))])

    trim = search(parameters, rng)
    model_node = sequence(CHECK_CODES, trim, parameters, codes_only=True)
    model_step = held_step(dict(zip(CHECK_CODES[1:-1], held(model_node[1:-1], parameters))))
    print(f"node step at trim {trim}: model {(model_node[2] - model_node[1]) / (vdd / 1024):.4f} LSB")
    if corner_vdd is None or abs(vdd - corner_vdd) < 1e-6:
        check = trimmed_codes(bench, "check", trim, vdd, CHECK_CODES)
        transistor_step = held_step(dict(zip(CHECK_CODES[1:-1], check["held"][1:])))
        print(f"node step at trim {trim}: transistors {(check['node'][2] - check['node'][1]) / (vdd / 1024):.4f} LSB")
    else:
        transistor_step = None
        print(f"the model is checked against the transistors at the corner's own supply, {corner_vdd} V")

    for code, level in zip(FIT_CODES, fitted["node"]):
        print(f"fit frame at trim {first}, code {code:4d}: {level:.6f} V")
    for level, output in zip(*parameters.chain):
        print(f"chain: node {level:.6f} V, held {output:.6f} V")
    print("bank time constants, ns: " + " ".join(f"{value * 1e9:.3f}" for value in parameters.bank_tau))
    print("code bit errors, LSB: " + " ".join(f"{value / (vdd / 1024):+.3f}" for value in parameters.bit_error))
    print(f"fixed_tau_ns = {parameters.fixed_tau * 1e9:.4f}")
    print(f"tau_at_trim_ns = {parameters.tau(trim) * 1e9:.4f}")
    print(f"tdel_ns = {parameters.tdel * 1e9:.3f}")
    print(f"offset_mv = {parameters.offset * 1e3:.4f}")
    print(f"trip_v = {parameters.trip_volts:.4f}")
    print(f"sink_na = {parameters.sink_amps * 1e9:.3f}")
    print(f"model_trim_code = {trim}")
    print(f"model_step_lsb = {model_step:.4f}")
    if transistor_step is not None:
        print(f"transistor_step_lsb = {transistor_step:.4f}")
        print(f"step_error_lsb = {abs(model_step - transistor_step):.4f}")
    print(f"wrong_sign_rate = {wrong_sign_rate(trim, parameters, rng):.4f}")
    if abs(vdd - SINE_VDD) < 1e-6:
        for name, value in sine_figures(trim, parameters, rng, record=folder).items():
            print(f"{name} = {value:.4f}")
    else:
        print(f"the sine is converted only at a {SINE_VDD} V supply; this run is at {vdd} V")
    total = sum(spent for _, spent in bench.log)
    print(f"simulated {len(bench.log)} decks, {total / 60:.2f} CPU-minutes")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
