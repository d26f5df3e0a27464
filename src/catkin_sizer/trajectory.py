"""Top-plate common mode under bidirectional single-side switching"""

from dataclasses import dataclass

import numpy as np
import sympy

# DAC capacitors in units, the bottom-plate level at sampling and after the switch, as fractions of VDD
CAPACITORS = (
    ("8 Cu", 8, 0.0, 1.0),
    ("4 Cu", 4, 0.0, 1.0),
    ("2 Cu", 2, 0.0, 1.0),
    ("left Cu", 1, 1.0, 0.0),
    ("right Cu", 1, 0.5, 0.0),
)
BITS = 6
COMPARATORS = ("c5", "c4", "c3", "c2", "c1", "c0")
# The vcm testbench's input over VDD and the side of each DAC step
TESTBENCH_SHARE = 0.39375
TESTBENCH_SIDES = ("n", "n", "p", "p", "n")


def derive_step():
    """The top-plate step when one bottom plate moves, from charge conservation on the node."""
    top, top_after, bottom, step, moved, others, parasitic = sympy.symbols(
        "V_top V_top' V_b Delta_V_b C_k C_rest C_p", real=True)
    before = moved * (top - bottom) + others * top + parasitic * top
    after = moved * (top_after - bottom - step) + others * top_after + parasitic * top_after
    solved = sympy.solve(sympy.Eq(before, after), top_after)[0]
    return sympy.simplify(solved - top), (moved, others, parasitic, step)


def step_function():
    """The derived step as a number function of (C_k, C_rest, C_p, Delta_V_b)."""
    expression, symbols = derive_step()
    return sympy.lambdify(symbols, expression, "math")


@dataclass
class Cycle:
    comparator: str
    vcm: float
    kick: float
    step: float


@dataclass(frozen=True)
class Timeline:
    """A conversion's sequence in s: the sampling phase, then from the switches opening the lift's rise, the
    spacing of the comparators' clock edges (comparator 5's one spacing in) and each DAC step after its edge."""
    sampling: float
    lift: float
    cycle: float
    step: float


@dataclass
class Recharge:
    """The unfired comparators' common sources over a conversion: their model at the corner, the timeline, the
    plates' level while the switches are on, the lift's step, the coupling between the plates (F), the sampled
    difference (p less n, V) and the side that each DAC step moves, "p" or "n", by default the side that the
    difference's own decisions move."""
    sources: object
    timeline: Timeline
    input_cm: float
    lift: float
    coupling: float = 0.0
    differential: float = 0.0
    sides: tuple = None


def moves_p(index, differential):
    """Whether step index moves the p side: an upward step moves the lower side, a downward one the higher."""
    _, _, start, end = CAPACITORS[index]
    return (differential <= 0) if end > start else (differential > 0)


def trajectory(unit, parasitic, vdd, vcm_in, kick_charge=None, fired_extra=0.0, recharge=None):
    """The common mode of both top plates at each comparator's clock edge, before its own kick.

    unit and parasitic are per side in F, and parasitic holds every load of the node but the DAC. kick_charge(vcm)
    gives the charge in C that a firing comparator draws from each top plate, and fired_extra the capacitance in F
    that a fired comparator adds to each plate. Either may be a list with one entry a comparator. With recharge,
    the unfired comparators' rising common sources push their charge onto the plates along its timeline.
    """
    step = step_function()
    kicks = kick_charge if isinstance(kick_charge, (list, tuple)) else [kick_charge] * len(COMPARATORS)
    extras = fired_extra if isinstance(fired_extra, (list, tuple)) else [fired_extra] * len(COMPARATORS)
    node = 16 * unit + parasitic
    vcm = vcm_in
    differential = 0.0

    def recharged(duration):
        """The common-mode rise while the unfired common sources recharge for duration."""
        if recharge is None:
            return 0.0
        push_p, push_n = recharge.sources.advance(duration, vcm + differential / 2, vcm - differential / 2)
        return (push_p + push_n) / (2 * node)

    if recharge is not None:
        timeline = recharge.timeline
        differential = recharge.differential

        # Recharge while the switches hold the plates, then before and after the lift
        vcm = recharge.input_cm
        recharged(timeline.sampling)
        vcm = vcm_in - recharge.lift
        vcm += recharged(timeline.lift)
        vcm += recharge.lift
        vcm += recharged(timeline.cycle - timeline.lift)
    cycles = []
    for index, comparator in enumerate(COMPARATORS):
        at_edge = vcm
        kick = -kicks[index](at_edge) / node if kicks[index] else 0.0
        vcm += kick
        node += extras[index]
        if recharge is not None:
            recharge.sources.fire(index)
        shift = 0.0
        if index < len(CAPACITORS):
            _, units, start, end = CAPACITORS[index]
            moved = units * unit
            if recharge is not None:
                vcm += recharged(recharge.timeline.step)

            # Move one side only, so the common mode moves by half its step
            shift = step(moved, 16 * unit - moved, node - 16 * unit, (end - start) * vdd) / 2
            vcm += shift
            if recharge is not None:
                sides = recharge.sides
                sign = 1 if (sides[index] == "p" if sides else moves_p(index, differential)) else -1

                # Take the difference's step with the coupling seen twice
                differential += 2 * sign * shift * node / (node + 2 * recharge.coupling)
                if index < len(COMPARATORS) - 1:
                    vcm += recharged(recharge.timeline.cycle - recharge.timeline.step)
        cycles.append(Cycle(comparator, at_edge, kick, shift))
    return cycles


def ideal_steps(vdd, beta):
    """The common-mode steps of a DAC with no kick, as the plan states them."""
    return np.array([beta * vdd / 4, beta * vdd / 8, beta * vdd / 16, -beta * vdd / 32, -beta * vdd / 64])
