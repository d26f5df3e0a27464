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


def trajectory(unit, parasitic, vdd, vcm_in, kick_charge=None, fired_extra=0.0):
    """The common mode of both top plates at each comparator's clock edge, before its own kick.

    unit and parasitic are per side in F, and parasitic holds every load of the node but the DAC. kick_charge(vcm)
    gives the charge in C that a firing comparator draws from each top plate, and fired_extra the capacitance in F
    that a fired comparator adds to each plate. Either may be a list with one entry a comparator.
    """
    step = step_function()
    kicks = kick_charge if isinstance(kick_charge, (list, tuple)) else [kick_charge] * len(COMPARATORS)
    extras = fired_extra if isinstance(fired_extra, (list, tuple)) else [fired_extra] * len(COMPARATORS)
    node = 16 * unit + parasitic
    vcm = vcm_in
    cycles = []
    for index, comparator in enumerate(COMPARATORS):
        at_edge = vcm
        kick = -kicks[index](at_edge) / node if kicks[index] else 0.0
        vcm += kick
        node += extras[index]
        shift = 0.0
        if index < len(CAPACITORS):
            _, units, start, end = CAPACITORS[index]
            moved = units * unit

            # Move one side only, so the common mode moves by half its step
            shift = step(moved, 16 * unit - moved, node - 16 * unit, (end - start) * vdd) / 2
            vcm += shift
        cycles.append(Cycle(comparator, at_edge, kick, shift))
    return cycles


def ideal_steps(vdd, beta):
    """The common-mode steps of a DAC with no kick, as the plan states them."""
    return np.array([beta * vdd / 4, beta * vdd / 8, beta * vdd / 16, -beta * vdd / 32, -beta * vdd / 64])
