"""Amplitude response of model/akiden.va, and the fits of its terms to block runs."""

import math

import numpy as np
from scipy.optimize import least_squares

from measure.wave import MeasureError

CODES = 32


def db(ratio):
    return 20 * np.log10(ratio)


# midpoint against code

def mid_line(codes, halves, mids):
    """Least-squares mid0 (V) and step (V a code) of mid = mid0 + step (code + half/2)."""
    codes, halves, mids = (np.asarray(values, dtype=float) for values in (codes, halves, mids))
    if len(mids) < 3 or len(set(codes)) < 2:
        raise MeasureError("the midpoint sweep holds fewer than three points or one code")
    position = codes + halves / 2
    step, mid0 = np.polyfit(position, mids, 1)
    residual = mids - (mid0 + step * position)
    return mid0, step, float(np.max(np.abs(residual)))


def half_step(codes, halves, mids):
    """Mean change of mid (V) when the half-unit is switched on, over codes swept both ways."""
    table = {(int(code), int(half)): mid for code, half, mid in zip(codes, halves, mids)}
    changes = [table[(code, 1)] - table[(code, 0)] for code in range(CODES)
               if (code, 0) in table and (code, 1) in table]
    if not changes:
        raise MeasureError("no code was swept with the half-unit both off and on")
    return float(np.mean(changes))


def held_quantisation(step, half):
    """Largest midpoint error (V) that the trim can leave once done switches the half-unit on.

    step and half are the midpoint's changes (V) per code and with the half-unit on, and mid
    must fall with code. The search ends with mid up to one step above vdd/2, and the
    half-unit then moves it by half, so the error runs from half below vdd/2 to the step less
    half above it. A half-unit short of half a step leaves the larger error above.
    """
    if not step < 0:
        raise MeasureError(f"the midpoint rises by {1e3 * step:.3f} mV a code, so the trim "
                           "cannot settle on it")
    return max(-half, -step + half)


def trim_code(mid_of_code, vdd):
    """The controller's search: MSB first, a trial bit is kept while mid stays above vdd/2."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if mid_of_code(code + bit) > vdd / 2:
            code += bit
    return code


# output stage

def output_terms_at(terms, offset):
    """Small-signal gain (V/V) and saturation (V) at a midpoint offset from vdd/2 (V)."""
    gain = 10 ** ((terms["out_gain_db"] + terms["out_gain_db_per_v"] * offset) / 20)
    saturation = max(terms["out_sat_v"] + terms["out_sat_per_v"] * offset, 1e-3)
    return gain, saturation


def output_compression(amplitude, terms, offset):
    """Output stage's gain over its small-signal gain, from 1 down towards 0."""
    gain, saturation = output_terms_at(terms, offset)
    smooth = terms["out_smooth"]
    return (1 + (gain * amplitude / saturation) ** (2 * smooth)) ** (
        -(1 - terms["out_slope"]) / (2 * smooth))


def output_amplitude(amplitude, terms, offset):
    gain, _ = output_terms_at(terms, offset)
    return gain * amplitude * output_compression(amplitude, terms, offset)


OUTPUT_BOUNDS = {"out_gain_db": (-40, 60), "out_gain_db_per_v": (-40, 40),
                 "out_sat_v": (0.05, 20), "out_sat_per_v": (-20, 20), "out_smooth": (0.3, 20),
                 "out_slope": (0.0, 0.9)}


def fit_output(runs, vdd):
    """Output stage's terms from stepped runs at several codes.

    runs is a list of (mid, input amplitudes, output amplitudes), peak volts at
    gin and at the 50 ohm load. Gain and knee move linearly with the midpoint's
    offset from vdd/2; smoothness and large-signal slope are shared.
    """
    if len(runs) < 2:
        raise MeasureError("the output stage needs runs at two codes at least")
    offsets = [mid - vdd / 2 for mid, _, _ in runs]
    if max(offsets) - min(offsets) < 0.02:
        raise MeasureError("the output stage's codes span less than 20 mV of midpoint")
    first = runs[0]
    start_gain = float(db(first[2][0] / first[1][0]))
    start_sat = float(max(np.max(run[2]) for run in runs))
    names = ["out_gain_db", "out_gain_db_per_v", "out_sat_v", "out_sat_per_v",
             "out_smooth", "out_slope"]

    def unpack(vector):
        return dict(zip(names, vector))

    def residual(vector):
        terms = unpack(vector)
        parts = [db(output_amplitude(inputs, terms, offset) / outputs)
                 for offset, (_, inputs, outputs) in zip(offsets, runs)]
        return np.concatenate(parts)

    lower, upper = zip(*(OUTPUT_BOUNDS[name] for name in names))
    result = least_squares(residual, [start_gain, 0.0, start_sat, 0.0, 2.0, 0.1],
                           bounds=(lower, upper))
    if not result.success:
        raise MeasureError(f"output stage fit failed: {result.message}")
    terms = unpack(result.x)
    return terms, float(np.max(np.abs(residual(result.x))))


def at_bounds(terms, bounds):
    """Names of the terms that a fit left on one of their bounds, with that bound."""
    found = {}
    for name, (lower, upper) in bounds.items():
        for edge in (lower, upper):
            if abs(terms[name] - edge) <= 1e-6 * max(1.0, abs(edge)):
                found[name] = edge
    return found


# output stage's input

def input_admittance(amplitude, terms, offset):
    """Output stage's admittance at gin (S, complex) for a peak amplitude there.

    The Miller part of the output gates' capacitance, and the loss that it couples in, fall
    with the output stage's fundamental gain to its drains, so the admittance moves from its
    small-signal value by in_dg and in_db in step with that stage's compression.
    """
    lost = 1 - output_compression(np.asarray(amplitude), terms, offset)
    small = terms["in_g_ms"] + 1j * terms["in_b_ms"]
    moved = terms["in_dg_ms"] + 1j * terms["in_db_ms"]
    return 1e-3 * (small + moved * lost)


MIN_INPUT_LOSS = 0.1


def fit_input_admittance(amplitudes, admittances, output_terms, offset):
    """in_g_ms, in_b_ms, in_dg_ms and in_db_ms from the admittance (S) at each step."""
    amplitudes, admittances = np.asarray(amplitudes), np.asarray(admittances)
    if len(amplitudes) < 4:
        raise MeasureError("the input admittance fit needs four steps at least")
    # Since the passband retune the drains reach 1.95 V after only 1.4 to 1.9 dB of the stage's
    # compression, so the fit asks for 0.9 dB (a tenth of the gain lost) within the models' range.
    lost = 1 - output_compression(amplitudes, output_terms, offset)
    if np.max(lost) < MIN_INPUT_LOSS:
        raise MeasureError(f"the output stage compresses by {-db(1 - np.max(lost)):.2f} dB at "
                           "most, too little to fit how its input admittance moves")
    basis = np.column_stack((np.ones_like(lost), lost))
    solution, *_ = np.linalg.lstsq(basis, 1e3 * admittances, rcond=None)
    small, moved = solution
    terms = {"in_g_ms": small.real, "in_b_ms": small.imag,
             "in_dg_ms": moved.real, "in_db_ms": moved.imag}
    error = np.abs(1e3 * admittances - basis @ solution)
    return terms, float(np.max(error))


# gain stage

def gain_current(amplitude, terms):
    """Gain stage's short-circuit current at gout (peak A) for a peak amplitude at in.

    A third-order term lets the current expand (M3 goes class AB before it saturates), and
    a Rapp saturation at gain_sat_ma limits it.
    """
    amplitude = np.asarray(amplitude)
    linear = 1e-3 * terms["gain_gm_ms"] * amplitude * (1 + terms["gain_expand_per_v2"]
                                                       * amplitude ** 2)
    smooth = terms["gain_smooth"]
    knee = (np.abs(linear) / (1e-3 * terms["gain_sat_ma"])) ** (2 * smooth)
    return linear / (1 + knee) ** (1 / (2 * smooth))


def own_admittance(terms):
    return 1e-3 * (terms["gain_g_ms"] + 1j * terms["gain_b_ms"])


GOUT_ITERATIONS = 40


def gout_amplitude(amplitude, terms, offset):
    """Peak amplitude at gout, where the gain stage's current meets the admittance of its
    own load and of the output stage's input at that same amplitude.

    Solved by fixed-point iteration from the small-signal amplitude, with the Verilog-A
    model's count. It converges while the admittance falls more slowly than the amplitude
    rises, which holds far past P1dB.
    """
    current = np.abs(gain_current(amplitude, terms))
    level = np.zeros_like(current)
    for _ in range(GOUT_ITERATIONS):
        level = current / np.abs(own_admittance(terms) + input_admittance(level, terms, offset))
    return level


GAIN_SMOOTH_BOUNDS = (0.3, 20.0)
GAIN_FIT_EVALUATIONS = 2000


def fit_gain(inputs, currents, smooth=2.0, ceiling_ma=math.inf):
    """Gain stage's current terms from its stepped block run.

    inputs are peak amplitudes at the matched input and currents the short-circuit current
    at gout (peak A) at each step. In high gain the stage saturates at or past the top of
    the run, so its smoothness is held at a plain Rapp's; with smooth None it is fitted,
    for a run that goes well past the stage's own P1dB. gain_sat_ma stays within ceiling_ma,
    for a run that ends before the stage saturates.
    """
    inputs, currents = np.asarray(inputs), np.abs(np.asarray(currents))
    if len(inputs) < 5:
        raise MeasureError("the gain stage fit needs five steps at least")
    names = ["gain_gm_ms", "gain_expand_per_v2", "gain_sat_ma"]
    peak = 1e3 * float(np.max(currents))
    if not ceiling_ma > peak:
        raise MeasureError(f"the gain stage's current reaches {peak:.2f} mA in its run, past "
                           f"the bound of {ceiling_ma:.2f} mA on its saturation")
    top = min(50 * peak, ceiling_ma)
    start = 1e3 * float(currents[0] / inputs[0])
    first = [start, 0.0, min(2 * peak, (peak + top) / 2)]
    lower, upper = [0.1, -50, peak], [1e4, 50, top]
    if smooth is None:
        names.append("gain_smooth")
        first.append(2.0)
        lower.append(GAIN_SMOOTH_BOUNDS[0])
        upper.append(GAIN_SMOOTH_BOUNDS[1])

    def unpack(vector):
        terms = dict(zip(names, vector))
        terms.setdefault("gain_smooth", smooth)
        return terms

    # A strongly negative expansion turns the current's sign within the run, and the
    # magnitude keeps the residual finite there.
    def residual(vector):
        return db(np.abs(gain_current(inputs, unpack(vector))) / currents)

    result = least_squares(residual, first, bounds=(lower, upper), x_scale="jac",
                           max_nfev=GAIN_FIT_EVALUATIONS)
    if not result.success:
        raise MeasureError(f"gain stage fit failed: {result.message}")
    return unpack(result.x), float(np.max(np.abs(residual(result.x))))


# AM-PM

def saturation_shape(amplitude, saturation):
    """Output stage's AM-PM shape, (a/sat)^2 / (1 + (a/sat)^2) of its output amplitude."""
    ratio = (np.asarray(amplitude) / saturation) ** 2
    return ratio / (1 + ratio)


# A tuned load's angle lies within 90 degrees either side of its resonance, so the AM-PM
# at full saturation cannot move further than that.
PHASE_LIMIT_DEG = 90


def fit_phase(shape, phases_deg):
    """Phase lag (deg) at full shape, from lag = pm shape.

    phases_deg are the measured angles of output over input; the lag is their fall
    from the first step, so a phase lead fits a negative pm.
    """
    phases_deg = np.asarray(phases_deg)
    lag = -(phases_deg - phases_deg[0])
    lag = (lag + 180) % 360 - 180
    shape = np.asarray(shape) - shape[0]
    weight = float(np.sum(shape ** 2))
    if not weight > 0:
        raise MeasureError("no drive to fit the AM-PM to")
    pm = float(np.sum(shape * lag) / weight)
    if abs(pm) > PHASE_LIMIT_DEG:
        raise MeasureError(f"the lag at full saturation comes out at {pm:.1f} deg, past "
                           f"{PHASE_LIMIT_DEG} deg, because the run ends far short of saturation")
    return pm, float(np.max(np.abs(lag - pm * shape)))


# whole model

def chain_amplitude(amplitude, terms, offset):
    """Model's output amplitude (peak V into 50 ohm) for a peak input amplitude at in."""
    return output_amplitude(gout_amplitude(amplitude, terms, offset), terms, offset)


# The gain stage's terms in low gain carry gain_lo_ after gain_, and take the place of the
# high-gain ones in every response above.
GAIN_TERMS = ["gain_gm_ms", "gain_expand_per_v2", "gain_sat_ma", "gain_smooth", "gain_pm_deg",
              "gain_g_ms", "gain_b_ms"]


def low_gain_name(name):
    return name.replace("gain_", "gain_lo_", 1)


def in_mode(terms, gain_lo):
    """terms with the gain stage's in the mode that gain_lo selects (0 high, 1 low)."""
    if not gain_lo:
        return dict(terms)
    missing = [low_gain_name(name) for name in GAIN_TERMS if low_gain_name(name) not in terms]
    if missing:
        raise MeasureError(f"terms missing for low gain: {', '.join(missing)}")
    return dict(terms, **{name: terms[low_gain_name(name)] for name in GAIN_TERMS})


def midpoint(terms, code, half):
    return terms["mid0_v"] + 1e-3 * terms["step_mv"] * (code + half / 2)


def model_card(terms, name="akiden_fit"):
    """SPICE .model line of the fitted terms."""
    order = GAIN_TERMS + [low_gain_name(name) for name in GAIN_TERMS] + [
        "in_g_ms", "in_b_ms", "in_dg_ms", "in_db_ms", "out_gain_db", "out_gain_db_per_v",
        "out_sat_v", "out_sat_per_v", "out_smooth", "out_slope", "out_pm_deg", "mid0_v",
        "step_mv"]
    missing = [key for key in order if key not in terms]
    if missing:
        raise MeasureError(f"terms missing from the model card: {', '.join(missing)}")
    for key in order:
        if not math.isfinite(terms[key]):
            raise MeasureError(f"term {key} is {terms[key]}")
    lines = [f".model {name} akiden"]
    lines += [f"+ {key}={terms[key]:.8g}" for key in order]
    return "\n".join(lines) + "\n"
