from pathlib import Path

import numpy as np
import pytest

from measure.wave import MeasureError
from model import fit
from model.bench import (admittance, echoed_code, echoed_pair, kept_line, mid_sweep,
                         model_levels,
                         output_codes, steps_within, worst_voltage)
from model.records import read_terms

CASES = Path(__file__).parent / "cases"

TERMS = {
    "gain_gm_ms": 62.7, "gain_expand_per_v2": 0.76, "gain_sat_ma": 35.6, "gain_smooth": 2.0,
    "gain_g_ms": 15.5, "gain_b_ms": -25.2, "in_g_ms": 6.1, "in_b_ms": 33.8, "in_dg_ms": -5.4,
    "in_db_ms": -13.6, "out_gain_db": 10.0, "out_gain_db_per_v": 2.5, "out_sat_v": 0.9,
    "out_sat_per_v": 0.15, "out_smooth": 2.1, "out_slope": 0.18,
    "gain_pm_deg": -8.0, "gain_lo_gm_ms": 31.0, "gain_lo_expand_per_v2": 0.4,
    "gain_lo_sat_ma": 6.5, "gain_lo_smooth": 3.0, "gain_lo_pm_deg": -4.0, "gain_lo_g_ms": 15.9,
    "gain_lo_b_ms": -24.7,
}


def output_runs(terms, offsets, vdd=1.8):
    inputs = 0.4 * 10 ** (np.arange(-14, 8, 3) / 20)
    return [(vdd / 2 + offset, inputs, fit.output_amplitude(inputs, terms, offset))
            for offset in offsets]


# midpoint line

def test_mid_line_of_the_typed_sweep():
    codes, halves, mids = mid_sweep((CASES / "model_mid_sweep.txt").read_text())
    mid0, step, error = fit.mid_line(codes, halves, mids)
    assert mid0 == pytest.approx(1.0495, abs=1e-3)
    assert 1e3 * step == pytest.approx(-8.77, abs=0.05)
    assert error < 1e-3
    assert 1e3 * fit.half_step(codes, halves, mids) == pytest.approx(-4.03, abs=0.02)


def test_short_sweep_fails():
    with pytest.raises(MeasureError, match="64 were expected"):
        mid_sweep((CASES / "model_mid_sweep_short.txt").read_text())


def test_mid_line_exact():
    codes = np.repeat(np.arange(32), 2)
    halves = np.tile([0, 1], 32)
    mids = 0.95 - 0.01 * (codes + halves / 2)
    mid0, step, error = fit.mid_line(codes, halves, mids)
    assert (mid0, step) == pytest.approx((0.95, -0.01), abs=1e-12)
    assert error < 1e-12


def test_mid_line_needs_two_codes():
    with pytest.raises(MeasureError):
        fit.mid_line([4, 4, 4], [0, 1, 0], [0.9, 0.89, 0.9])


# held quantisation

@pytest.mark.parametrize("half, expected", [(-4.2e-3, 5.2e-3), (-5.3e-3, 5.3e-3)])
def test_held_quantisation_takes_the_larger_side(half, expected):
    # a half-unit short of half a step leaves the step less it above, a larger one itself below
    assert fit.held_quantisation(-9.4e-3, half) == pytest.approx(expected, abs=1e-12)


def test_held_quantisation_of_the_typed_sweep():
    codes, halves, mids = mid_sweep((CASES / "model_mid_sweep.txt").read_text())
    _, step, _ = fit.mid_line(codes, halves, mids)
    half = fit.half_step(codes, halves, mids)
    # by hand: 8.77 - 4.03 mV
    assert 1e3 * fit.held_quantisation(step, half) == pytest.approx(4.74, abs=0.05)


def test_held_quantisation_of_a_half_unit_the_wrong_way():
    # a half-unit that lifts mid adds to the step
    assert fit.held_quantisation(-9.0e-3, 4.0e-3) == pytest.approx(13.0e-3, abs=1e-12)


def test_held_quantisation_needs_a_falling_midpoint():
    with pytest.raises(MeasureError, match="rises"):
        fit.held_quantisation(9.0e-3, 4.5e-3)


# controller's search on the line

@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_trim_code_is_the_last_code_above_half(vdd):
    def line(code):
        return 1.05 - 0.0088 * code

    expected = max(code for code in range(32) if line(code) > vdd / 2)
    assert fit.trim_code(line, vdd) == expected


def test_trim_code_at_the_ends():
    assert fit.trim_code(lambda code: 0.5, 1.8) == 0
    assert fit.trim_code(lambda code: 1.5, 1.8) == 31
    # a line that rises with code, the wrong sign, keeps every bit
    assert fit.trim_code(lambda code: 0.8 + 0.01 * code, 1.8) == 31


def test_output_codes_cover_the_range():
    assert output_codes(16) == [1, 16, 31]
    assert output_codes(5) == [1, 5, 16, 31]
    assert output_codes(28) == [1, 16, 28, 31]


# output stage

def device_peaks(vds1, vgd2):
    quiet = np.full(len(vds1), 1.0)
    return {"vds1": np.array(vds1), "vgd1": quiet, "vds2": quiet, "vgd2": np.array(vgd2)}


@pytest.mark.parametrize("vds1, vgd2, kept, name", [
    ([1.2, 1.5, 1.9, 2.0, 2.2], [1.1, 1.3, 1.6, 1.8, 1.9], 3, "M1 Vds"),
    ([1.1, 1.3, 1.6, 1.8, 1.9], [1.2, 1.5, 1.9, 2.0, 2.2], 3, "M2 Vgd"),
])
def test_steps_within_the_models_range(vds1, vgd2, kept, name):
    peaks = device_peaks(vds1, vgd2)
    assert steps_within(peaks) == kept
    assert worst_voltage(peaks, kept) == (name, 2.0)
    assert worst_voltage(peaks, kept - 1) == (name, 1.9)
    assert kept_line(25, np.arange(1, 6) / 10, peaks, kept) == (
        f"output code 25: fitted over steps 1 to 3 of 5, gin up to 0.300 V peak, device peak "
        f"1.900 V on {name}; step 4 reaches 2.000 V on {name}")


def test_steps_within_stop_at_the_first_step_over():
    # a later step back under the limit does not count
    assert steps_within(device_peaks([1.0, 1.96, 1.5, 1.2], [1.0] * 4)) == 1
    assert steps_within(device_peaks([2.1, 1.0], [1.0, 1.0])) == 0
    assert steps_within(device_peaks([1.0, 1.95], [1.0, 1.95])) == 2


def test_output_fit_recovers_terms():
    runs = output_runs(TERMS, [-0.13, 0.0, 0.12])
    terms, error = fit.fit_output(runs, 1.8)
    assert error < 1e-3
    for name in ("out_gain_db", "out_sat_v", "out_smooth", "out_slope"):
        assert terms[name] == pytest.approx(TERMS[name], rel=1e-2)
    assert terms["out_gain_db_per_v"] == pytest.approx(TERMS["out_gain_db_per_v"], abs=0.05)
    assert terms["out_sat_per_v"] == pytest.approx(TERMS["out_sat_per_v"], abs=0.01)


def test_output_knee_sign():
    # the knee rises with the midpoint; reversed order of the runs must not matter
    runs = output_runs(TERMS, [0.12, 0.0, -0.13])
    terms, _ = fit.fit_output(runs, 1.8)
    assert terms["out_sat_per_v"] > 0.1


def test_output_fit_needs_spread_of_midpoint():
    with pytest.raises(MeasureError, match="20 mV"):
        fit.fit_output(output_runs(TERMS, [0.0, 0.005]), 1.8)


def test_output_compression_limits():
    assert fit.output_compression(1e-6, TERMS, 0.0) == pytest.approx(1, abs=1e-9)
    # far past the knee the output grows as the input to the power out_slope
    low, high = fit.output_amplitude(np.array([20.0, 40.0]), TERMS, 0.0)
    assert np.log2(high / low) == pytest.approx(TERMS["out_slope"], abs=0.01)


# output stage's input

def test_input_admittance_fit_recovers_terms():
    amplitudes = 0.03 * 1.4 ** np.arange(12)
    admittances = fit.input_admittance(amplitudes, TERMS, 0.01)
    terms, error = fit.fit_input_admittance(amplitudes, admittances, TERMS, 0.01)
    assert error < 1e-9
    for name in ("in_g_ms", "in_b_ms", "in_dg_ms", "in_db_ms"):
        assert terms[name] == pytest.approx(TERMS[name], rel=1e-6)


def test_input_admittance_falls_with_compression():
    small, large = fit.input_admittance(np.array([1e-4, 3.0]), TERMS, 0.0)
    assert 1e3 * small == pytest.approx(complex(TERMS["in_g_ms"], TERMS["in_b_ms"]), rel=1e-6)
    # a Miller capacitance that falls shows as less susceptance, not more
    assert large.imag < small.imag - 5e-3


def test_input_admittance_fit_needs_compression():
    amplitudes = 0.003 * 1.4 ** np.arange(6)
    with pytest.raises(MeasureError, match="too little"):
        fit.fit_input_admittance(amplitudes, fit.input_admittance(amplitudes, TERMS, 0.0),
                                 TERMS, 0.0)


# gain stage

def test_gain_fit_recovers_terms():
    inputs = 0.01 * 10 ** (np.arange(0, 34, 3) / 20)
    terms, error = fit.fit_gain(inputs, fit.gain_current(inputs, TERMS))
    assert error < 1e-3
    for name in ("gain_gm_ms", "gain_expand_per_v2", "gain_sat_ma"):
        assert terms[name] == pytest.approx(TERMS[name], rel=2e-2)


def test_gain_fit_held_below_its_ceiling():
    # a run that ends far short of saturation: the fit would take gain_sat_ma far past the run
    inputs = 0.01 * 10 ** (np.arange(0, 34, 3) / 20)
    late = dict(TERMS, gain_expand_per_v2=-0.07, gain_sat_ma=1500.0)
    currents = fit.gain_current(inputs, late)
    peak = 1e3 * np.max(currents)
    free, _ = fit.fit_gain(inputs, currents)
    assert free["gain_sat_ma"] > 10 * peak
    held, _ = fit.fit_gain(inputs, currents, ceiling_ma=2 * peak)
    assert held["gain_sat_ma"] == pytest.approx(2 * peak, rel=1e-6)
    assert fit.at_bounds(held, {"gain_sat_ma": (0.0, 2 * peak)}) == {"gain_sat_ma": 2 * peak}
    assert fit.at_bounds(free, {"gain_sat_ma": (0.0, 100 * peak)}) == {}
    # a ceiling that the run already passes
    with pytest.raises(MeasureError, match="past the bound"):
        fit.fit_gain(inputs, currents, ceiling_ma=0.9 * peak)


def test_gain_fit_ceiling_leaves_a_saturating_run_alone():
    inputs = 0.01 * 10 ** (np.arange(0, 34, 3) / 20)
    terms, _ = fit.fit_gain(inputs, fit.gain_current(inputs, TERMS), ceiling_ma=60.0)
    assert terms["gain_sat_ma"] == pytest.approx(TERMS["gain_sat_ma"], rel=2e-2)


def low_gain_run(terms, top_dbm=6.0):
    """Peak input amplitudes of a 1.5 dB stepped run from -30 dBm, and the stage's currents."""
    inputs = 0.5 * np.sqrt(8 * 50 * 1e-3 * 10 ** (np.arange(-30, top_dbm + 0.1, 1.5) / 10))
    return inputs, fit.gain_current(inputs, fit.in_mode(terms, 1))


@pytest.mark.parametrize("smooth", [2.0, 3.0, 5.0])
def test_gain_fit_with_free_smoothness_recovers_terms(smooth):
    terms = dict(TERMS, gain_lo_smooth=smooth)
    inputs, currents = low_gain_run(terms)
    found, error = fit.fit_gain(inputs, currents, smooth=None, ceiling_ma=60.0)
    assert error < 1e-3
    assert found["gain_smooth"] == pytest.approx(smooth, rel=2e-2)
    assert found["gain_sat_ma"] == pytest.approx(terms["gain_lo_sat_ma"], rel=2e-2)
    assert found["gain_gm_ms"] == pytest.approx(terms["gain_lo_gm_ms"], rel=2e-2)
    assert found["gain_expand_per_v2"] == pytest.approx(terms["gain_lo_expand_per_v2"], abs=0.05)


def test_gain_fit_holds_smoothness_unless_freed():
    inputs, currents = low_gain_run(TERMS)
    held, held_error = fit.fit_gain(inputs, currents, ceiling_ma=60.0)
    assert held["gain_smooth"] == 2.0
    free, free_error = fit.fit_gain(inputs, currents, smooth=None, ceiling_ma=60.0)
    assert free_error < held_error
    assert free["gain_smooth"] == pytest.approx(3.0, rel=2e-2)


def test_rapp_knee_moves_with_smoothness():
    # 1 dB compressed at 0.78 of saturation for smoothness 2 and 0.89 for 3
    for smooth, fraction in ((2.0, 0.78), (3.0, 0.89)):
        terms = dict(TERMS, gain_expand_per_v2=0.0, gain_smooth=smooth, gain_sat_ma=10.0)
        amplitude = np.linspace(1e-3, 0.5, 20001)
        current = fit.gain_current(amplitude, terms)
        drop = fit.db(1e-3 * terms["gain_gm_ms"] * amplitude / current)
        at_1db = current[np.argmin(np.abs(drop - 1))]
        assert 1e3 * at_1db / terms["gain_sat_ma"] == pytest.approx(fraction, abs=0.01)


def test_low_gain_terms_replace_the_high_gain_ones():
    low = fit.in_mode(TERMS, 1)
    for name in fit.GAIN_TERMS:
        assert low[name] == TERMS[fit.low_gain_name(name)]
    assert low["out_sat_v"] == TERMS["out_sat_v"]
    assert fit.in_mode(TERMS, 0) == TERMS
    assert fit.low_gain_name("gain_gm_ms") == "gain_lo_gm_ms"
    with pytest.raises(MeasureError, match="gain_lo_smooth"):
        fit.in_mode({key: value for key, value in TERMS.items() if key != "gain_lo_smooth"}, 1)


def test_low_gain_knee_follows_its_own_terms():
    # half the gm and a saturation low enough to come first: less gain, and P1dB where
    # gain_lo_sat_ma and gain_lo_smooth set it
    amplitude = 0.5 * np.sqrt(8 * 50 * 1e-3 * 10 ** (np.arange(-35, 8, 0.5) / 10))
    high = fit.chain_amplitude(amplitude, TERMS, 0.0)
    low = fit.chain_amplitude(amplitude, fit.in_mode(TERMS, 1), 0.0)
    assert fit.db(high[0] / low[0]) == pytest.approx(
        fit.db(TERMS["gain_gm_ms"] / TERMS["gain_lo_gm_ms"]), abs=0.5)
    drop = fit.db(low[0] / amplitude[0] * amplitude / low)
    at_1db = np.nonzero(drop >= 1)[0][0]
    current = fit.gain_current(amplitude[at_1db], fit.in_mode(TERMS, 1))
    assert 1e3 * current / TERMS["gain_lo_sat_ma"] == pytest.approx(0.89, abs=0.1)


def test_gain_current_saturates():
    # far past gain_sat_ma the current stays at it
    assert fit.gain_current(50.0, TERMS) == pytest.approx(1e-3 * TERMS["gain_sat_ma"], rel=1e-3)
    small = fit.gain_current(1e-4, TERMS)
    assert small == pytest.approx(1e-3 * TERMS["gain_gm_ms"] * 1e-4, rel=1e-6)


def test_gout_meets_its_load():
    amplitudes = np.array([1e-3, 0.15, 0.25])
    levels = fit.gout_amplitude(amplitudes, TERMS, 0.0)
    load = fit.own_admittance(TERMS) + fit.input_admittance(levels, TERMS, 0.0)
    assert levels * np.abs(load) == pytest.approx(np.abs(fit.gain_current(amplitudes, TERMS)),
                                                  rel=1e-9)


def test_load_lift_raises_gain():
    # by hand at small signal: 62.7 mS over abs(21.6 + 8.6j) mS
    small = fit.gout_amplitude(1e-4, TERMS, 0.0) / 1e-4
    assert small == pytest.approx(62.7 / abs(complex(21.6, 8.6)), rel=1e-3)
    held = dict(TERMS, in_dg_ms=0.0, in_db_ms=0.0, gain_expand_per_v2=0.0, gain_sat_ma=1e6)
    lifted = dict(held, in_dg_ms=TERMS["in_dg_ms"], in_db_ms=TERMS["in_db_ms"])
    assert fit.gout_amplitude(0.2, held, 0.0) / 0.2 == pytest.approx(small, rel=1e-3)
    assert fit.gout_amplitude(0.2, lifted, 0.0) / 0.2 > 1.1 * small


# deck output and the model's steps

def test_admittance_line():
    log = "input_admittance 6.31e-03 3.38e-02\nmid_sweep 0 0 1.05\n"
    assert admittance(log, "input_admittance") == pytest.approx(complex(6.31e-3, 3.38e-2))
    with pytest.raises(MeasureError, match="0 lines"):
        admittance(log, "own_admittance")
    with pytest.raises(MeasureError, match="2 lines"):
        admittance(log + log, "input_admittance")
    with pytest.raises(MeasureError, match="not a pair"):
        admittance("own_admittance 1.0e-3 nan?\n", "own_admittance")
    # M3's current and gout's level, as the gain deck echoes them
    assert echoed_pair("gain_operating_point 0.00582054 1.8702\n", "gain_operating_point") == (
        pytest.approx(5.82054e-3), pytest.approx(1.8702))
    with pytest.raises(MeasureError, match="0 lines"):
        echoed_pair("gain_operating_point 0.0058\n", "gain_operating_point")


def test_chain_code_of_the_p1db_log():
    log = (CASES / "model_p1db_deck.log").read_text()
    assert echoed_code(log) == 25
    assert echoed_code(log.replace("code = 25", "code = 3")) == 3


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("code = 25\n", ""), "0 trimmed codes"),
    (lambda log: log + "code = 25\n", "2 trimmed codes"),
    (lambda log: log.replace("code = 25", "code = 2x5"), "not a number"),
    (lambda log: log.replace("code = 25", "code = 32"), "not one of"),
    (lambda log: log.replace("code = 25", "code = 24.5"), "not one of"),
])
def test_chain_code_refuses_a_missing_or_garbled_line(change, message):
    log = (CASES / "model_p1db_deck.log").read_text()
    with pytest.raises(MeasureError, match=message):
        echoed_code(change(log))


def test_model_levels_run_past_p1db():
    levels = model_levels(TERMS, 0.0, 1.0)
    amplitude = np.array(levels) / 2
    gain = fit.chain_amplitude(amplitude, TERMS, 0.0) / amplitude
    first = np.nonzero(fit.db(gain[0] / gain) >= 1)[0][0]
    assert fit.db(levels[-1] / levels[first]) >= 4 - 1e-9
    # a gain stage that saturates late leaves the p1db bench's steps short
    late = dict(TERMS, out_sat_v=4.0, out_sat_per_v=0.0)
    longer = model_levels(late, 0.0, 10.0)
    assert len(longer) > len(levels)
    with pytest.raises(MeasureError, match="3 dB past"):
        model_levels(late, 0.0, levels[-1])
    # a bench at twice the drive starts from twice the emf
    doubled = model_levels(TERMS, 0.0, 2.0, drive=2.0)
    assert doubled == pytest.approx([2 * level for level in levels[:len(doubled)]])


# AM-PM

@pytest.mark.parametrize("pm", [-6.0, 4.0])
def test_phase_fit_sign(pm):
    amplitudes = np.linspace(0.05, 2.0, 9)
    shape = fit.saturation_shape(amplitudes, 0.9)
    # a lag of pm times the shape shows as a falling angle of output over input
    angles = 150.0 - pm * shape
    found, error = fit.fit_phase(shape, angles)
    assert found == pytest.approx(pm, abs=0.05)
    assert error < 0.05


def test_phase_fit_across_the_wrap():
    shape = np.linspace(0.0, 1.0, 6)
    angles = 178.0 + 5.0 * shape
    angles = (angles + 180) % 360 - 180
    found, _ = fit.fit_phase(shape, angles)
    assert found == pytest.approx(-5.0, abs=1e-6)


def test_phase_fit_refuses_a_lag_past_a_quarter_period():
    # 2 degrees of lead over a run that reaches only 1% of saturation's shape
    shape = np.linspace(0.0, 0.01, 6)
    with pytest.raises(MeasureError, match="past 90 deg"):
        fit.fit_phase(shape, 100.0 + 200.0 * shape)
    found, _ = fit.fit_phase(shape * 25, 100.0 + 8.0 * shape * 25)
    assert found == pytest.approx(-8.0, abs=1e-9)


def test_phase_fit_needs_drive():
    with pytest.raises(MeasureError):
        fit.fit_phase(np.zeros(5), np.zeros(5))


# model card and kept terms

def test_model_card_refuses_missing_or_nan():
    terms = dict(TERMS, out_pm_deg=0.0, mid0_v=1.0, step_mv=-9.0)
    card = fit.model_card(terms)
    assert ".model akiden_fit akiden" in card
    assert "+ gain_lo_smooth=3\n" in card
    with pytest.raises(MeasureError, match="step_mv"):
        fit.model_card({key: value for key, value in terms.items() if key != "step_mv"})
    with pytest.raises(MeasureError, match="gain_lo_sat_ma"):
        fit.model_card({key: value for key, value in terms.items() if key != "gain_lo_sat_ma"})
    with pytest.raises(MeasureError, match="in_db_ms"):
        fit.model_card(dict(terms, in_db_ms=float("nan")))


def test_read_terms_makes_a_card():
    terms = read_terms(CASES / "model_terms.txt")
    card = fit.model_card(terms)
    assert "+ in_db_ms=-13.5602" in card
    assert "+ gain_lo_sat_ma=27.6753" in card


def test_read_terms():
    terms = read_terms(CASES / "model_terms.txt")
    assert terms["model_code"] == 17
    assert terms["step_mv"] == pytest.approx(-8.7721)
    with pytest.raises(MeasureError, match="line 3"):
        read_terms(CASES / "model_terms_garbled.txt")
    with pytest.raises(MeasureError, match="does not exist"):
        read_terms(CASES / "model_terms_missing.txt")
