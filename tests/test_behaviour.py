"""Behavioural loop and spectrum tests"""

import json
import math

import numpy as np
import pytest

from catkin_sizer.behaviour import (UNITS, BehaviourError, convert, linearity, monte_carlo, passes,
                                    transition_levels)
from catkin_sizer.sizer import midscale_sigma
from catkin_sizer.spectrum import SpectrumError, coherent_sine, spectrum_figures
from conftest import ROOT

VDD = 1.2
UNIT = 1e-15
DESIGN = json.loads((ROOT / "designs" / "sg13g2" / "design.json").read_text())
DESIGN_UNIT = DESIGN["cdac"]["unit_ff"] * 1e-15
DESIGN_PARASITIC = DESIGN["top_plate_load"]["tt"]["total_ff"] * 1e-15
# Least SFDR of an ideal quantiser. A finer phase sweep finds 44.49 dB at pi/128.
SFDR_FLOOR_DB = 44.45
PHASES = 16


def ideal_codes(inputs, full_scale):
    """An ideal 6-bit quantiser with its 31/32 transition at 0 V."""
    return np.clip(np.floor(inputs / (full_scale / 64) + 32), 0, 63).astype(int)


def hand_transitions(widths):
    """Transition levels in LSB from 62 code widths, with T_1 at -31 LSB."""
    return np.concatenate(([-31.0], -31.0 + np.cumsum(widths)))


def test_ideal_loop_gives_ideal_transfer():
    print("loop: 8 Cu, no Cp and no errors against transitions at (k - 32) beta VDD / 32")
    transitions = transition_levels(vdd=VDD)
    lsb = VDD / 32
    error = np.abs(transitions[0] / lsb - (np.arange(1, 64) - 32))
    result = linearity(transitions)
    print(f"loop: largest transition error {error.max():.2e} LSB, |DNL| {np.abs(result.dnl).max():.2e}, "
          f"|INL| {np.abs(result.inl).max():.2e}")
    assert transitions.shape == (1, 63)
    assert error.max() < 1e-3
    assert not result.missing.any()
    assert np.abs(result.dnl).max() < 5e-4
    assert np.abs(result.inl).max() < 5e-4
    assert result.lsb[0] == pytest.approx(lsb, rel=1e-5)


def test_ideal_loop_with_parasitic_matches_quantiser():
    print("loop: 5 fF units with 40 fF of Cp against an ideal quantiser of full scale 2 beta VDD")
    beta = 16 * 5e-15 / (16 * 5e-15 + 40e-15)
    full_scale = 2 * beta * VDD
    inputs = (np.arange(-40, 40) + 0.37) * full_scale / 64
    codes = convert(inputs, capacitors_p=UNITS * 5e-15, parasitic_p=40e-15, vdd=VDD)
    assert codes.shape == (1, 80)
    assert np.array_equal(codes[0], ideal_codes(inputs, full_scale))


def test_swapped_sides_mirror_the_transfer():
    print("loop: 50 mismatched DACs, the sides and the input swapped, give 63 less the code")
    generator = np.random.default_rng(3)
    capacitors_p, capacitors_n = (UNITS * UNIT * (1 + 0.05 * generator.standard_normal((2, 50, 5))))
    inputs = generator.uniform(-0.6, 0.6, (50, 400))
    codes = convert(inputs, capacitors_p, capacitors_n, 10e-15, 20e-15, VDD)
    mirrored = convert(-inputs, capacitors_n, capacitors_p, 20e-15, 10e-15, VDD)
    # Take the time-ordered path with a memory too small to move a decision
    ordered = convert(inputs, capacitors_p, capacitors_n, 10e-15, 20e-15, VDD, memory=1e-30)
    assert codes.shape == (50, 400)
    assert np.array_equal(codes, 63 - mirrored)
    assert np.array_equal(codes, ordered)


def test_ideal_quantiser_spectrum_over_phases():
    # Step the phase within one sample's advance, since whole advances only shift the record
    phases = np.arange(PHASES) / PHASES * 2 * np.pi / 128
    print(f"spectrum: ideal 6-bit quantiser, -0.5 dBFS, 61 cycles in 128 points, {PHASES} phases from 0 to 2 pi / 128")
    full_scale = 2.0
    records = np.array([ideal_codes(coherent_sine(full_scale, -0.5, phase), full_scale) for phase in phases])
    figures = spectrum_figures(records)
    expected = 6.02 * 6 + 1.76 - 0.5
    print(f"spectrum: SFDR {figures.sfdr_db.min():.2f} to {figures.sfdr_db.max():.2f} dB, "
          f"SNDR {figures.sndr_db.min():.2f} to {figures.sndr_db.max():.2f} dB against {expected:.2f} dB, "
          f"ENOB {figures.enob_bits.min():.3f} to {figures.enob_bits.max():.3f} bits")
    print(f"spectrum: lowest SFDR at phase {phases[np.argmin(figures.sfdr_db)]:.5f} rad")
    assert figures.sfdr_db.shape == (PHASES,)
    assert np.all(figures.sfdr_db >= SFDR_FLOOR_DB)
    assert np.all(np.abs(figures.sndr_db - expected) <= 1.5)
    assert figures.enob_bits == pytest.approx((figures.sndr_db - 1.76) / 6.02)


def test_spectrum_agrees_with_record_power():
    print("spectrum: signal plus noise and distortion equal the record's AC power, Nyquist bin included")
    full_scale = 2.0
    codes = ideal_codes(coherent_sine(full_scale, -3.0, 0.1), full_scale)
    # Add a tone at Nyquist and a few stray codes
    codes = codes + np.where(np.arange(128) % 2, 1, 0)
    codes[[5, 40, 77]] += 3
    figures = spectrum_figures(codes)
    alternating = codes - codes.mean()
    signal = 2 * abs(np.fft.rfft(codes)[61]) ** 2 / 128 ** 2
    by_power = 10 * math.log10(signal / (np.mean(alternating ** 2) - signal))
    print(f"spectrum: SNDR {float(figures.sndr_db):.4f} dB against {by_power:.4f} dB from the record's power, "
          f"SFDR {float(figures.sfdr_db):.2f} dB")
    assert float(figures.sndr_db) == pytest.approx(by_power, abs=1e-9)
    assert float(figures.sfdr_db) >= float(figures.sndr_db)


@pytest.mark.parametrize("wide, narrow", [(20, 43), (43, 20)])
def test_wide_code_in_both_orders(wide, narrow):
    print(f"linearity: code {wide} 1.5 LSB wide and code {narrow} 0.7 LSB wide, the other 60 codes sharing the rest")
    widths = np.full(62, (62 - 1.5 - 0.7) / 60)
    widths[wide - 1] = 1.5
    widths[narrow - 1] = 0.7
    result = linearity(hand_transitions(widths))
    other = (62 - 1.5 - 0.7) / 60 - 1
    print(f"linearity: DNL of codes {wide - 1}, {wide}, {wide + 1}: {result.dnl[wide - 2:wide + 1].round(5).tolist()}, "
          f"worst {float(result.worst_dnl):+.4f} at code {int(result.worst_dnl_code)}")
    assert float(result.lsb) == pytest.approx(1.0)
    assert result.dnl[wide - 1] == pytest.approx(0.5)
    assert result.dnl[wide - 2] == pytest.approx(other)
    assert result.dnl[wide] == pytest.approx(other)
    assert result.dnl[narrow - 1] == pytest.approx(-0.3)
    assert float(result.worst_dnl) == pytest.approx(0.5)
    assert int(result.worst_dnl_code) == wide
    # Expect the wide code's half LSB, and the narrow one's -0.3 LSB before it
    before = (wide - 1) - (1 if narrow < wide else 0)
    assert result.inl[wide] == pytest.approx(before * other + 0.5 - (0.3 if narrow < wide else 0))
    assert not result.missing.any()


@pytest.mark.parametrize("width", [0.0, -0.2])
def test_zero_width_code_is_missing(width):
    print(f"linearity: code 20 {width} LSB wide is reported missing, not as a DNL")
    widths = np.full(62, (62 - width) / 61)
    widths[19] = width
    result = linearity(hand_transitions(widths))
    print(f"linearity: missing codes {(np.flatnonzero(result.missing) + 1).tolist()}, "
          f"worst DNL {float(result.worst_dnl):+.4f} at code {int(result.worst_dnl_code)}")
    assert np.flatnonzero(result.missing).tolist() == [19]
    assert np.isnan(result.dnl[19])
    assert np.isfinite(np.delete(result.dnl, 19)).all()
    assert int(result.worst_dnl_code) != 20
    dnl_pass, inl_pass = passes(result, dnl_limit=10, inl_limit=10)
    assert not dnl_pass and not inl_pass


def test_msb_drawn_as_6cu():
    print("loop: the MSB drawn as 6 Cu, by hand: codes 28 to 35 missing, every other DNL 0.5 / (27/62) - 1")
    capacitors = np.array([6, 4, 2, 1, 1]) * UNIT
    u = VDD * UNIT / capacitors.sum()
    transitions = transition_levels(capacitors_p=capacitors, vdd=VDD)
    result = linearity(transitions)

    # Sweep the input off every transition and hold the codes to the hand formula
    inputs = (np.arange(-32, 32) + 0.5) * u / 2
    codes = convert(inputs, capacitors_p=capacitors, vdd=VDD)[0]
    by_hand = np.where(inputs < 0, np.minimum(np.floor((inputs + 14 * u) / (u / 2)), 27),
                       32 + np.maximum(np.floor((inputs + 2 * u) / (u / 2)), 4)).clip(0, 63)
    expected_dnl = 0.5 / (27 / 62) - 1
    present = ~result.missing[0]
    print(f"loop: missing codes {(np.flatnonzero(result.missing[0]) + 1).tolist()}, end-point LSB "
          f"{float(result.lsb[0]) / u:.5f} u against {27 / 62:.5f} u, DNL {np.nanmin(result.dnl):+.5f} to "
          f"{np.nanmax(result.dnl):+.5f} against {expected_dnl:+.5f}")
    assert np.array_equal(codes, by_hand.astype(int))
    assert (np.flatnonzero(result.missing[0]) + 1).tolist() == list(range(28, 36))
    assert np.all(transitions[0, 27:36] == transitions[0, 27])
    assert np.isnan(result.dnl[0, 27:35]).all()
    assert float(result.lsb[0]) == pytest.approx(27 * u / 62, rel=1e-5)
    assert np.abs(result.dnl[0, present] - expected_dnl).max() < 5e-4
    dnl_pass, inl_pass = passes(result)
    assert not dnl_pass[0] and not inl_pass[0]


def test_midscale_dnl_sigma_against_matching_formula():
    unit_sigma = 0.01
    beta = 16 * DESIGN_UNIT / (16 * DESIGN_UNIT + DESIGN_PARASITIC)
    print(f"monte carlo: 1000 draws, unit sigma 1%, design point Cu {DESIGN_UNIT * 1e15:.3f} fF, "
          f"Cp {DESIGN_PARASITIC * 1e15:.2f} fF (beta {beta:.3f}), against the matching bound's formula")
    result = monte_carlo(DESIGN_UNIT, DESIGN_PARASITIC, VDD, unit_sigma)
    hand = midscale_sigma(unit_sigma, beta)
    print(f"monte carlo: mid-scale DNL sigma {result.midscale_dnl_sigma:.4f} LSB against {hand:.4f} LSB "
          f"({result.midscale_dnl_sigma / hand - 1:+.1%}); sqrt(61) sigma_u is {math.sqrt(61) * unit_sigma:.4f} LSB")
    print(f"monte carlo: DNL yield {result.dnl_yield:.3f}, INL yield {result.inl_yield:.3f}, SNDR "
          f"{result.sndr_min_db:.2f} / {result.sndr_mean_db:.2f} / {result.sndr_max_db:.2f} dB (min / mean / max)")
    assert result.draws == 1000 and result.seed == 20261220
    assert abs(result.midscale_dnl_sigma / hand - 1) <= 0.15
    assert result.sndr_min_db <= result.sndr_mean_db <= result.sndr_max_db


def test_midscale_dnl_sigma_without_parasitic():
    unit_sigma = 0.01
    print("monte carlo: with no Cp (beta 1) the formula still holds, where sqrt(61) alone is 17% high")
    result = monte_carlo(DESIGN_UNIT, 0.0, VDD, unit_sigma)
    hand = midscale_sigma(unit_sigma, 1.0)
    print(f"monte carlo: mid-scale DNL sigma {result.midscale_dnl_sigma:.4f} LSB against {hand:.4f} LSB")
    assert abs(result.midscale_dnl_sigma / hand - 1) <= 0.05


@pytest.mark.parametrize("error_lsb, expected", [(0.805, 0.0), (0.795, 1.0)])
def test_yield_just_past_limit(error_lsb, expected):
    print(f"monte carlo: comparator 5 offset {error_lsb} LSB with a residual of 0.002 LSB, so codes 31 and 32 "
          f"sit at |DNL| {error_lsb} in every draw")
    lsb = VDD / 32
    offsets = np.zeros(6)
    offsets[0] = error_lsb * lsb
    result = monte_carlo(UNIT, 0.0, VDD, 0.0, offset_residual=0.002 * lsb, offsets=offsets)
    worst = np.abs(result.linearity.worst_dnl)
    print(f"monte carlo: |worst DNL| {worst.min():.4f} to {worst.max():.4f} LSB, DNL yield {result.dnl_yield}, "
          f"INL yield {result.inl_yield}")
    assert result.dnl_yield == expected
    assert result.inl_yield == expected


def test_comparator_noise_and_offset_sign():
    lsb = VDD / 32
    inputs = (np.arange(-32, 32) + 0.02) * lsb
    print("loop: no noise repeats with any generator, noise repeats with the same seed, offset +x moves T_32 by +x")
    quiet = [convert(inputs, vdd=VDD, generator=np.random.default_rng(seed)) for seed in (1, 2)]
    assert np.array_equal(quiet[0], quiet[1])
    noisy = [convert(inputs, vdd=VDD, noise=0.1 * lsb, generator=np.random.default_rng(7)) for _ in range(2)]
    changed = int(np.sum(noisy[0] != quiet[0]))
    print(f"loop: noise of 0.1 LSB changes {changed} of 64 codes, the same in both runs")
    assert np.array_equal(noisy[0], noisy[1])
    assert changed > 0

    shift = 0.3 * lsb
    offsets = np.array([shift, 0, 0, 0, 0, 0])
    moved = transition_levels(vdd=VDD, offsets=offsets)[0] - transition_levels(vdd=VDD)[0]
    print(f"loop: offset +{shift * 1e3:.2f} mV on comparator 5 moves T_32 by {moved[31] * 1e3:+.4f} mV")
    assert moved[31] == pytest.approx(shift, abs=1e-4 * lsb)
    assert np.abs(np.delete(moved, 31)).max() < 1e-4 * lsb


def test_kick_narrows_the_msb():
    lsb = VDD / 32
    kick = 0.25 * lsb
    print("loop: a kick of +0.25 LSB on comparator 5 narrows codes 31 and 32 to 0.75 LSB")
    kicks = np.array([kick, 0, 0, 0, 0, 0])
    widths = np.diff(transition_levels(vdd=VDD, kicks=kicks)[0]) / lsb
    print(f"loop: widths of codes 30 to 33 {widths[29:33].round(5).tolist()} LSB")
    assert widths[30] == pytest.approx(0.75, abs=1e-3)
    assert widths[31] == pytest.approx(0.75, abs=1e-3)
    assert np.abs(np.delete(widths, [30, 31]) - 1).max() < 1e-3


def test_memory_follows_previous_decision():
    lsb = VDD / 32
    memory = np.array([0.2 * lsb, 0, 0, 0, 0, 0])
    inputs = np.array([[5, 0.1], [5, -0.1], [-5, 0.1], [-5, -0.1], [5, 0.3], [-5, -0.3]]) * lsb
    print("loop: memory of 0.2 LSB on comparator 5, a first sample of +-5 LSB and a second of +-0.1 or +-0.3 LSB")
    plain = convert(inputs, vdd=VDD) >= 32
    remembered = convert(inputs, vdd=VDD, memory=memory) >= 32
    print(f"loop: second decisions of comparator 5 without memory {plain[:, 1].astype(int).tolist()}, "
          f"with memory {remembered[:, 1].astype(int).tolist()}")
    assert plain[:, 1].tolist() == [True, False, True, False, True, False]
    # Expect memory to flip decisions inside its reach only
    assert remembered[:, 1].tolist() == [False, False, True, True, True, False]
    assert np.array_equal(remembered[:, 0], plain[:, 0])


@pytest.mark.parametrize("arguments, message", [
    (dict(capacitors_p=np.ones(4) * UNIT), "five capacitors"),
    (dict(capacitors_p=np.ones((3, 2, 5)) * UNIT), "five capacitors"),
    (dict(capacitors_p=np.array([8, 4, -2, 1, 1]) * UNIT), "negative capacitance"),
    (dict(parasitic_n=-1e-15), "parasitic"),
    (dict(capacitors_p=np.ones((3, 5)) * UNIT, offsets=np.zeros((4, 6))), "disagree on the number of draws"),
    (dict(offsets=np.zeros(5)), "one value per comparator"),
    (dict(noise=np.full(6, 1e-3)), "Generator"),
    (dict(vdd=-1.2), "vdd"),
])
def test_garbled_loop_inputs_fail(arguments, message):
    print(f"loop: {sorted(arguments)} refused with a message naming '{message}'")
    with pytest.raises(BehaviourError, match=message):
        convert(np.zeros(4), **arguments)


@pytest.mark.parametrize("codes, cycles, message", [
    (np.zeros(64, dtype=int), 61, "128 points"),
    (np.full(128, 64), 61, "between 0 and 63"),
    (np.full(128, -1), 61, "between 0 and 63"),
    (np.full(128, 3.5), 61, "whole numbers"),
    (np.arange(128) % 64, 62, "not coprime"),
])
def test_garbled_records_fail(codes, cycles, message):
    print(f"spectrum: a record of {codes.shape[-1]} points and {cycles} cycles refused with '{message}'")
    with pytest.raises(SpectrumError, match=message):
        spectrum_figures(codes, cycles=cycles)


def test_garbled_transitions_fail():
    print("linearity: 62 levels and falling end points are refused")
    with pytest.raises(BehaviourError, match="63 transition levels"):
        linearity(np.arange(62.0))
    with pytest.raises(BehaviourError, match="does not lie above"):
        linearity(-np.arange(63.0))


@pytest.mark.parametrize("full_scale", [1e-300, 1.0])
def test_smallest_full_scale_passes(full_scale):
    print(f"spectrum: a full scale of {full_scale:g} V gives a sine")
    sine = coherent_sine(full_scale)
    assert np.all(np.isfinite(sine)) and np.abs(sine).max() > 0


@pytest.mark.parametrize("full_scale", [0.0, -1e-300, float("nan"), float("inf")])
def test_full_scale_at_zero_fails(full_scale):
    print(f"spectrum: a full scale of {full_scale:g} V is refused")
    with pytest.raises(SpectrumError, match="full scale must be positive and finite"):
        coherent_sine(full_scale)


@pytest.mark.parametrize("cycles", [1, 63])
def test_cycles_at_the_limits_pass(cycles):
    print(f"spectrum: {cycles} input cycles in 128 points give a sine")
    assert coherent_sine(1.0, cycles=cycles).shape == (128,)


@pytest.mark.parametrize("cycles", [0, 64])
def test_cycles_past_the_limits_fail(cycles):
    print(f"spectrum: {cycles} input cycles in 128 points are refused")
    with pytest.raises(SpectrumError, match="between 0 and 64"):
        coherent_sine(1.0, cycles=cycles)


@pytest.mark.parametrize("length", [127, 129])
def test_record_one_point_off_fails(length):
    print(f"spectrum: a record of {length} points is refused")
    with pytest.raises(SpectrumError, match="128 points"):
        coherent_sine(1.0, length=length)


def test_record_without_signal_power():
    print("spectrum: a record of zeros is refused and one with a single code of 1 is not")
    with pytest.raises(SpectrumError, match="no power at the input's bin"):
        spectrum_figures(np.zeros(128, dtype=int))
    codes = np.zeros(128, dtype=int)
    codes[0] = 1
    assert np.isfinite(spectrum_figures(codes).sndr_db)


@pytest.mark.parametrize("arguments", [
    dict(capacitors_p=np.array([8, 4, 2, 1, 0]) * UNIT),
    dict(capacitors_p=np.zeros(5), parasitic_p=1e-30),
    dict(parasitic_p=0.0, parasitic_n=0.0),
    dict(noise=np.zeros(6)),
    dict(vdd=1e-300),
    dict(offsets=np.zeros((1, 6))),
    dict(offsets=np.zeros(1)),
])
def test_loop_inputs_at_their_limits_pass(arguments):
    print(f"loop: {sorted(arguments)} at the limit of its check converts")
    assert convert(np.zeros(4), **arguments).shape == (1, 4)


@pytest.mark.parametrize("arguments, message", [
    (dict(capacitors_p=np.array([8, 4, 2, 1, -1e-30]) * UNIT), "negative capacitance"),
    (dict(capacitors_p=np.zeros(5)), "a side holds no capacitance"),
    (dict(parasitic_p=-1e-30), "parasitic"),
    (dict(noise=np.array([0, 0, 0, 0, 0, -1e-30])), "noise cannot be negative"),
    (dict(vdd=0.0), "vdd"),
    (dict(offsets=np.zeros((1, 1, 6))), "one value per comparator"),
    (dict(offsets=np.zeros(7)), "one value per comparator"),
])
def test_loop_inputs_just_past_their_limits_fail(arguments, message):
    print(f"loop: {sorted(arguments)} just past the limit of its check is refused with '{message}'")
    with pytest.raises(BehaviourError, match=message):
        convert(np.zeros(4), **arguments)


def test_inputs_of_three_dimensions_fail():
    print("loop: inputs shaped (1, 4) convert and inputs shaped (1, 1, 4) are refused")
    assert convert(np.zeros((1, 4))).shape == (1, 4)
    with pytest.raises(BehaviourError, match="at most 2 dimensions"):
        convert(np.zeros((1, 1, 4)))


def test_fewest_draws_pass():
    print("monte carlo: 2 draws with no unit sigma and no offset residual run")
    result = monte_carlo(UNIT, 0.0, VDD, 0.0, offset_residual=0.0, draws=2)
    assert result.draws == 2 and result.dnl_yield == 1.0


@pytest.mark.parametrize("arguments, message", [
    (dict(draws=1), "at least 2"),
    (dict(draws=2.0), "at least 2"),
    (dict(unit_sigma=-1e-30), "cannot be negative"),
    (dict(offset_residual=-1e-30), "cannot be negative"),
])
def test_monte_carlo_just_past_its_limits_fails(arguments, message):
    print(f"monte carlo: {arguments} is refused with '{message}'")
    settings = dict(unit=UNIT, parasitic=0.0, vdd=VDD, unit_sigma=0.0, draws=2)
    settings.update(arguments)
    with pytest.raises(BehaviourError, match=message):
        monte_carlo(**settings)


def test_transitions_without_span_fail():
    print("linearity: equal end points are refused and a span of 1 fV is not")
    with pytest.raises(BehaviourError, match="does not lie above"):
        linearity(np.zeros(63))
    transitions = np.zeros(63)
    transitions[-1] = 1e-15
    assert linearity(transitions).lsb == pytest.approx(1e-15 / 62)


def plate_steps(unit, ground_p, ground_n, coupling, vdd=VDD):
    """Each side's differential steps by hand: one plate's bottom plate moves, and both plates float.

    The plates' totals to ground are T_p and T_n and the coupling between them C_c, so charge conservation gives
    (T_p + C_c) dV_p - C_c dV_n = C_k dV_b and (T_n + C_c) dV_n - C_c dV_p = 0 for a move on the p side."""
    total_p, total_n = 16 * unit + ground_p, 16 * unit + ground_n
    nodes = np.array([[total_p + coupling, -coupling], [-coupling, total_n + coupling]])
    moves = np.array([1.0, 1.0, 1.0, 1.0, 0.5]) * vdd
    steps = {"p": [], "n": []}
    for units, move in zip(UNITS, moves):
        for side, charge in (("p", [units * unit * move, 0.0]), ("n", [0.0, units * unit * move])):
            plate_p, plate_n = np.linalg.solve(nodes, charge)
            steps[side].append(abs(plate_p - plate_n))
    return steps


def hand_midscale_dnl(steps):
    """DNL of code 32 against the end-point line, from the transitions that the switching sequence gives."""
    sp, sn = steps["p"], steps["n"]
    first = -(sp[0] + sp[1] + sp[2] + sn[3] + sn[4])
    last = sn[0] + sn[1] + sn[2] + sp[3] + sp[4]
    above = sn[0] - sp[1] - sp[2] - sn[3] - sn[4]
    return above / ((last - first) / 62) - 1


@pytest.mark.parametrize("extra_p, extra_n", [(5e-15, 0.0), (0.0, 5e-15)])
def test_unequal_plates_against_charge_conservation(extra_p, extra_n):
    heavier = "p" if extra_p else "n"
    print(f"loop: 5 fF more on the {heavier} plate, with 4.171 fF units, 43.45 fF to ground and 5 fF between the "
          f"plates, against the DNL of code 32 by hand (design review R23)")
    unit, ground, coupling = 4.171e-15, 43.45e-15, 5e-15
    capacitors = UNITS * unit
    hand = hand_midscale_dnl(plate_steps(unit, ground + extra_p, ground + extra_n, coupling))
    result = linearity(transition_levels(capacitors, capacitors, ground + extra_p, ground + extra_n, VDD,
                                         coupling=coupling))
    loop = result.dnl[0, 32 - 1]
    print(f"loop: DNL of code 32 {loop:+.4f} LSB, by hand {hand:+.4f} LSB")
    assert loop == pytest.approx(hand, rel=0.10)
    assert (loop > 0) == (heavier == "p")
    assert abs(hand) > 0.4


def test_unequal_plates_match_the_review():
    print("loop: 5 fF of difference with 4.171 fF units and 43.45 fF to ground gives 0.57 LSB at code 32 (design "
          "review R23), 1 fF gives 0.11 LSB")
    capacitors = UNITS * 4.171e-15
    for extra, expected in ((5e-15, 0.57), (1e-15, 0.11)):
        result = linearity(transition_levels(capacitors, capacitors, 43.45e-15 + extra, 43.45e-15, VDD))
        print(f"loop: {extra * 1e15:g} fF, DNL of code 32 {result.dnl[0, 31]:+.3f} LSB")
        assert abs(result.dnl[0, 31]) == pytest.approx(expected, abs=0.02)


def test_coupling_shrinks_the_differential_step():
    print("loop: 5 fF between two 100 fF plates shrinks every step to 100 / (100 + 2 x 5) of its size, and the "
          "full scale with it")
    unit = 4e-15
    ground = 100e-15 - 16 * unit
    plain = transition_levels(UNITS * unit, parasitic_p=ground, vdd=VDD)
    coupled = transition_levels(UNITS * unit, parasitic_p=ground, vdd=VDD, coupling=5e-15)
    span_plain = plain[0, -1] - plain[0, 0]
    span_coupled = coupled[0, -1] - coupled[0, 0]
    print(f"loop: span {span_plain * 1e3:.2f} mV alone, {span_coupled * 1e3:.2f} mV with the coupling")
    assert span_coupled / span_plain == pytest.approx(100 / 110, rel=1e-4)
    steps = plate_steps(unit, ground, ground, 5e-15)
    assert steps["p"][0] == pytest.approx(8 * unit * VDD / 110e-15, rel=1e-9)


def test_negative_coupling_fails():
    print("loop: a coupling of 0 F passes and one of -1e-30 F fails")
    transition_levels(coupling=0.0)
    with pytest.raises(BehaviourError, match="coupling"):
        transition_levels(coupling=-1e-30)
