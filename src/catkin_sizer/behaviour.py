"""Behavioural SAR loop"""

from dataclasses import dataclass

import numpy as np

from catkin_sizer.spectrum import CODES, coherent_sine, spectrum_figures
from catkin_sizer.trajectory import CAPACITORS, COMPARATORS

# DAC capacitors of a side in units, from the switching sequence
UNITS = np.array([units for _, units, _, _ in CAPACITORS])
UNIT_CAPACITOR = 1e-15
IDEAL_CAPACITORS = UNITS * UNIT_CAPACITOR
TRANSITIONS = CODES - 1
# Bottom-plate moves in VDD, and which raise the lower plate
MOVES = tuple(end - start for _, _, start, end in CAPACITORS)
RAISES_LOWER = tuple(move > 0 for move in MOVES)
DNL_LIMIT = 0.8
INL_LIMIT = 0.8
DRAWS = 1000
SEED = 20261220
AMPLITUDE_DBFS = -0.5
# Start the sine off the mid-scale transition, so no sample sits on comparator 5's threshold
PHASE = 0.3
TOLERANCE_LSB = 1e-4
MOST_BISECTIONS = 200


class BehaviourError(ValueError):
    pass


@dataclass
class Loop:
    """A converter's steps and comparator errors, broadcast to (draws, ...) and checked."""
    steps_p: np.ndarray
    steps_n: np.ndarray
    offsets: np.ndarray
    noise: np.ndarray
    memory: np.ndarray
    kicks: np.ndarray
    draws: int
    vdd: float

    def nominal_lsb(self):
        """The LSB that the steps give, half their sum over 31, per draw."""
        return (self.steps_p.sum(axis=-1) + self.steps_n.sum(axis=-1)) / (2 * 31)


@dataclass
class Linearity:
    """DNL and end-point INL in LSB, over the leading axes of the transition levels.

    dnl holds codes 1 to 62 and is NaN at a missing code, which missing marks. inl holds transitions 1 to 63. The
    worst figures are the signed values of largest magnitude, over the codes that are present.
    """
    dnl: np.ndarray
    inl: np.ndarray
    missing: np.ndarray
    lsb: np.ndarray
    worst_dnl: np.ndarray
    worst_dnl_code: np.ndarray
    worst_inl: np.ndarray
    worst_inl_transition: np.ndarray

    @property
    def has_missing(self):
        return self.missing.any(axis=-1)


@dataclass
class MonteCarlo:
    """Yields, the mid-scale DNL sigma in LSB and the SNDR spread in dB over the draws."""
    draws: int
    seed: int
    dnl_yield: float
    inl_yield: float
    midscale_dnl_sigma: float
    sndr_min_db: float
    sndr_mean_db: float
    sndr_max_db: float
    missing_draws: int
    linearity: Linearity
    sndr_db: np.ndarray


def leading_draws(name, values, ndim):
    """The draw count that an array of ndim dimensions or fewer names, 1 when it names none."""
    if values.ndim > ndim:
        raise BehaviourError(f"{name}: expected at most {ndim} dimensions, got shape {values.shape}")
    return values.shape[0] if values.ndim == ndim else 1


def side_capacitors(name, capacitors):
    capacitors = np.asarray(capacitors, dtype=float)
    if capacitors.ndim not in (1, 2) or capacitors.shape[-1] != len(UNITS):
        raise BehaviourError(f"{name}: expected the five capacitors of a side (8, 4, 2, 1 and 1 Cu) in the last axis, "
                             f"shaped (5,) or (draws, 5), got shape {capacitors.shape}")
    if not np.all(np.isfinite(capacitors)):
        raise BehaviourError(f"{name}: capacitances must be finite numbers")
    if np.any(capacitors < 0):
        raise BehaviourError(f"{name}: negative capacitance {capacitors[capacitors < 0].ravel()[:3].tolist()} F")
    return capacitors


def side_parasitic(name, parasitic):
    parasitic = np.asarray(parasitic, dtype=float)
    if parasitic.ndim > 1:
        raise BehaviourError(f"{name}: expected a number or one per draw, got shape {parasitic.shape}")
    if not np.all(np.isfinite(parasitic)) or np.any(parasitic < 0):
        raise BehaviourError(f"{name}: the parasitic capacitance must be a finite number of 0 F or more")
    return parasitic


def comparator_values(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim > 2 or (values.ndim >= 1 and values.shape[-1] not in (1, len(COMPARATORS))):
        raise BehaviourError(f"{name}: expected one value per comparator (comparator 5 first), broadcastable to "
                             f"(draws, {len(COMPARATORS)}), got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise BehaviourError(f"{name}: values must be finite numbers")
    return values


def prepare_loop(capacitors_p, capacitors_n, parasitic_p, parasitic_n, vdd, offsets, noise, memory, kicks,
                 inputs=None, coupling=0.0):
    """Check a converter's plain data and broadcast it over the draws."""
    capacitors_p = side_capacitors("capacitors_p", capacitors_p)
    capacitors_n = capacitors_p if capacitors_n is None else side_capacitors("capacitors_n", capacitors_n)
    parasitic_p = side_parasitic("parasitic_p", parasitic_p)
    parasitic_n = parasitic_p if parasitic_n is None else side_parasitic("parasitic_n", parasitic_n)
    coupling = side_parasitic("coupling", coupling)
    if not (np.ndim(vdd) == 0 and np.isfinite(vdd) and vdd > 0):
        raise BehaviourError(f"vdd: expected one positive number in V, got {vdd!r}")
    errors = {name: comparator_values(name, values)
              for name, values in (("offsets", offsets), ("noise", noise), ("memory", memory), ("kicks", kicks))}
    if np.any(errors["noise"] < 0):
        raise BehaviourError("noise: an rms noise cannot be negative")

    # Find the draw count that every array agrees on
    counts = {
        "capacitors_p": leading_draws("capacitors_p", capacitors_p, 2),
        "capacitors_n": leading_draws("capacitors_n", capacitors_n, 2),
        "parasitic_p": leading_draws("parasitic_p", parasitic_p, 1),
        "parasitic_n": leading_draws("parasitic_n", parasitic_n, 1),
        "coupling": leading_draws("coupling", coupling, 1),
    }
    counts.update({name: leading_draws(name, values, 2) for name, values in errors.items()})
    if inputs is not None:
        counts["inputs"] = leading_draws("inputs", inputs, 2)
    named = {count for count in counts.values() if count != 1}
    if len(named) > 1:
        listed = ", ".join(f"{name} {count}" for name, count in counts.items() if count != 1)
        raise BehaviourError(f"the arrays disagree on the number of draws: {listed}")
    draws = named.pop() if named else 1

    # Take each side's differential steps from charge conservation on both floating plates
    totals = {}
    for capacitors, parasitic, side in ((capacitors_p, parasitic_p, "p"), (capacitors_n, parasitic_n, "n")):
        totals[side] = capacitors.sum(axis=-1) + parasitic
        if np.any(totals[side] <= 0):
            raise BehaviourError(f"capacitors_{side}: a side holds no capacitance")
    shared = totals["p"] * totals["n"] + coupling * (totals["p"] + totals["n"])
    steps = []
    for capacitors, other in ((capacitors_p, totals["n"]), (capacitors_n, totals["p"])):
        step = capacitors * np.abs(MOVES) * vdd * np.expand_dims(other / shared, -1)
        steps.append(np.broadcast_to(step, (draws, len(UNITS))))
    broadcast = {name: np.broadcast_to(values, (draws, len(COMPARATORS))) for name, values in errors.items()}
    return Loop(steps[0], steps[1], broadcast["offsets"], broadcast["noise"], broadcast["memory"],
                broadcast["kicks"], draws, float(vdd))


def resolve(loop, residue, thresholds):
    """Six decisions on residues shaped (draws, samples), with thresholds shaped (draws, samples, 6)."""
    residue = residue.copy()
    codes = np.zeros(residue.shape, dtype=np.int64)
    decisions = np.zeros(thresholds.shape, dtype=bool)
    for cycle in range(len(COMPARATORS)):
        decision = residue > thresholds[..., cycle]
        decisions[..., cycle] = decision
        codes = 2 * codes + decision
        if cycle == len(COMPARATORS) - 1:
            break

        # Move the lower plate up or the higher plate down
        step_p = loop.steps_p[:, cycle, None]
        step_n = loop.steps_n[:, cycle, None]
        if RAISES_LOWER[cycle]:
            residue += np.where(decision, -step_n, step_p)
        else:
            residue += np.where(decision, -step_p, step_n)

        # Add the differential kick
        residue += np.where(decision, 1.0, -1.0) * loop.kicks[:, cycle, None]
    return codes, decisions


def convert(inputs, capacitors_p=IDEAL_CAPACITORS, capacitors_n=None, parasitic_p=0.0, parasitic_n=None, vdd=1.2,
            offsets=0.0, noise=0.0, generator=None, memory=0.0, kicks=0.0, coupling=0.0):
    """Output codes shaped (draws, samples) for differential inputs vinp - vinn in V.

    inputs is broadcastable to (draws, samples). Each side's capacitors (8, 4, 2, 1 and 1 Cu, in F) are broadcastable
    to (draws, 5), and its parasitic to ground to (draws,). capacitors_n and parasitic_n default to the p side's.
    coupling is the capacitance between the two plates, in F, broadcastable to (draws,). offsets,
    noise, memory and kicks are in V, one per comparator with comparator 5 first, broadcastable to (draws, 6).

    Comparator k decides 1 when the residue exceeds its offset, plus a Gaussian noise of rms noise[k] drawn per
    decision from generator, plus memory[k] after a 1 or less memory[k] after a 0 in the previous sample of the
    record. The first sample has no previous decision. After comparator k decides d, the residue moves by
    (2 d - 1) kicks[k].
    """
    inputs = np.asarray(inputs, dtype=float)
    if not np.all(np.isfinite(inputs)):
        raise BehaviourError("inputs: values must be finite numbers")
    loop = prepare_loop(capacitors_p, capacitors_n, parasitic_p, parasitic_n, vdd, offsets, noise, memory, kicks,
                        inputs, coupling)
    residue = np.broadcast_to(np.atleast_1d(inputs), (loop.draws, np.atleast_1d(inputs).shape[-1])).copy()
    samples = residue.shape[1]

    # Draw the noise of every decision at once
    thresholds = np.broadcast_to(loop.offsets[:, None, :], (loop.draws, samples, len(COMPARATORS))).copy()
    if np.any(loop.noise > 0):
        if not isinstance(generator, np.random.Generator):
            raise BehaviourError("generator: a numpy Generator is needed to draw comparator noise")
        thresholds += loop.noise[:, None, :] * generator.standard_normal((loop.draws, samples, len(COMPARATORS)))

    if not np.any(loop.memory):
        codes, _ = resolve(loop, residue, thresholds)
        return codes

    # Convert in time order, since each decision moves the next sample's offset
    codes = np.zeros((loop.draws, samples), dtype=np.int64)
    previous = None
    for sample in range(samples):
        shifted = thresholds[:, sample:sample + 1, :]
        if previous is not None:
            shifted = shifted + loop.memory[:, None, :] * np.where(previous, 1.0, -1.0)
        codes[:, sample:sample + 1], previous = resolve(loop, residue[:, sample:sample + 1], shifted)
    return codes


def transition_levels(capacitors_p=IDEAL_CAPACITORS, capacitors_n=None, parasitic_p=0.0, parasitic_n=None, vdd=1.2,
                      offsets=0.0, kicks=0.0, tolerance_lsb=TOLERANCE_LSB, coupling=0.0):
    """The inputs in V at which the code rises from below k to k or above, for k = 1 to 63, shaped (draws, 63).

    Each level is bisected on the loop without noise or memory to tolerance_lsb of the nominal LSB. All levels of a draw share one
    bracket, so a code that the loop skips gets two exactly equal levels and a width of exactly zero.
    """
    loop = prepare_loop(capacitors_p, capacitors_n, parasitic_p, parasitic_n, vdd, offsets, 0.0, 0.0, kicks,
                        coupling=coupling)
    targets = np.arange(1, TRANSITIONS + 1)

    # Bracket past every step, offset and kick
    reach = 2 * loop.vdd + np.abs(loop.offsets).max(axis=-1) + np.abs(loop.kicks).sum(axis=-1)
    low = np.broadcast_to(-reach[:, None], (loop.draws, TRANSITIONS)).copy()
    high = -low
    zeros = np.zeros((loop.draws, TRANSITIONS, len(COMPARATORS)))
    thresholds = zeros + loop.offsets[:, None, :]
    if np.any(resolve(loop, low, thresholds)[0] >= 1) or np.any(resolve(loop, high, thresholds)[0] < TRANSITIONS):
        raise BehaviourError("transition_levels: the bracket does not hold codes 0 and 63")

    # Halve every bracket until it is narrow enough
    width = tolerance_lsb * loop.nominal_lsb()[:, None]
    for _ in range(MOST_BISECTIONS):
        if np.all(high - low <= width):
            break
        middle = (low + high) / 2
        above = resolve(loop, middle, thresholds)[0] >= targets
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    else:
        raise BehaviourError("transition_levels: the bisection did not reach its tolerance")
    return (low + high) / 2


def linearity(transitions):
    """DNL and INL in LSB from transition levels shaped (..., 63), transition 1 first.

    The LSB is the end-point LSB, (T_63 - T_1) / 62. DNL of code k = (T_{k+1} - T_k) / LSB - 1 for k = 1 to 62. INL
    is end-point INL: INL_k = (T_k - T_1) / LSB - (k - 1) for k = 1 to 63. A code whose width is zero or negative is
    missing: it is marked in missing and its DNL is NaN, never a number.
    """
    transitions = np.asarray(transitions, dtype=float)
    if transitions.ndim == 0 or transitions.shape[-1] != TRANSITIONS:
        raise BehaviourError(f"linearity: expected {TRANSITIONS} transition levels in the last axis, "
                             f"got shape {transitions.shape}")
    if not np.all(np.isfinite(transitions)):
        raise BehaviourError("linearity: transition levels must be finite numbers")
    span = transitions[..., -1] - transitions[..., 0]
    if np.any(span <= 0):
        raise BehaviourError("linearity: transition 63 does not lie above transition 1")
    lsb = span / (TRANSITIONS - 1)

    # Measure each code against the end-point line
    widths = np.diff(transitions, axis=-1)
    missing = widths <= 0
    dnl = np.where(missing, np.nan, widths / lsb[..., None] - 1)
    inl = (transitions - transitions[..., :1]) / lsb[..., None] - np.arange(TRANSITIONS)

    # Pick the largest magnitudes among the codes present
    magnitude = np.where(missing, -1.0, np.abs(dnl))
    worst_code = np.argmax(magnitude, axis=-1)
    worst_dnl = np.take_along_axis(dnl, worst_code[..., None], axis=-1)[..., 0]
    worst_transition = np.argmax(np.abs(inl), axis=-1)
    worst_inl = np.take_along_axis(inl, worst_transition[..., None], axis=-1)[..., 0]
    return Linearity(dnl, inl, missing, lsb, worst_dnl, worst_code + 1, worst_inl, worst_transition + 1)


def passes(result, dnl_limit=DNL_LIMIT, inl_limit=INL_LIMIT):
    """Whether each draw holds every |DNL| and every |INL| to its limit, a missing code failing both."""
    present = ~result.has_missing
    dnl_pass = present & (np.abs(np.where(result.missing, 0.0, result.dnl)) <= dnl_limit).all(axis=-1)
    inl_pass = present & (np.abs(result.inl) <= inl_limit).all(axis=-1)
    return dnl_pass, inl_pass


def draw_capacitors(generator, unit, unit_sigma, draws):
    """Both sides' capacitors shaped (draws, 5), each unit drawn apart with a relative sigma of unit_sigma."""
    units = unit * (1 + unit_sigma * generator.standard_normal((2, draws, int(UNITS.sum()))))
    edges = np.concatenate(([0], np.cumsum(UNITS)))
    sides = [np.stack([side[:, start:end].sum(axis=-1) for start, end in zip(edges[:-1], edges[1:])], axis=-1)
             for side in units]
    return sides[0], sides[1]


def monte_carlo(unit, parasitic, vdd, unit_sigma, offset_residual=0.0, draws=DRAWS, seed=SEED, offsets=0.0,
                noise=0.0, kicks=0.0, amplitude_dbfs=AMPLITUDE_DBFS, phase=PHASE, dnl_limit=DNL_LIMIT,
                inl_limit=INL_LIMIT, coupling=0.0, parasitic_n=None):
    """Linearity yields and the SNDR spread over capacitor mismatch and calibrated comparator offsets.

    unit is in F and unit_sigma is one unit's relative sigma. parasitic is the p side's load to ground in F,
    parasitic_n the n side's (the p side's by default), and coupling the capacitance between the plates. Each
    comparator's offset is offsets plus a residual drawn uniform between -offset_residual and +offset_residual in V,
    one residual or one a comparator. noise and kicks pass to the loop as they are. The SNDR comes from a coherent
    sine at amplitude_dbfs of the full scale 2 beta VDD of the p side, with beta = 16 unit / (16 unit + parasitic +
    2 coupling). The mid-scale DNL sigma is taken over the draws in which code 32 is present.
    """
    if not (isinstance(draws, (int, np.integer)) and draws >= 2):
        raise BehaviourError(f"monte_carlo: expected a whole number of draws, at least 2, got {draws!r}")
    if unit_sigma < 0 or np.any(np.asarray(offset_residual) < 0):
        raise BehaviourError("monte_carlo: unit_sigma and offset_residual cannot be negative")
    generator = np.random.default_rng(seed)
    capacitors_p, capacitors_n = draw_capacitors(generator, unit, unit_sigma, draws)
    drawn_offsets = comparator_values("offsets", offsets) + generator.uniform(
        -offset_residual, offset_residual, (draws, len(COMPARATORS)))
    loop_data = dict(capacitors_p=capacitors_p, capacitors_n=capacitors_n, parasitic_p=parasitic,
                     parasitic_n=parasitic_n, vdd=vdd, offsets=drawn_offsets, kicks=kicks, coupling=coupling)

    # Judge the transfer of every draw
    result = linearity(transition_levels(**loop_data))
    dnl_pass, inl_pass = passes(result, dnl_limit, inl_limit)
    midscale = result.dnl[:, 32 - 1]
    midscale = midscale[~np.isnan(midscale)]

    # Convert one coherent record per draw
    beta = 16 * unit / (16 * unit + parasitic + 2 * coupling)
    sine = coherent_sine(2 * beta * vdd, amplitude_dbfs, phase)
    codes = convert(sine[None, :], noise=noise, generator=generator, **loop_data)
    sndr = spectrum_figures(codes).sndr_db

    return MonteCarlo(draws, seed, float(dnl_pass.mean()), float(inl_pass.mean()),
                      float(np.std(midscale, ddof=1)) if midscale.size > 1 else float("nan"),
                      float(sndr.min()), float(sndr.mean()), float(sndr.max()), int(result.has_missing.sum()),
                      result, sndr)
