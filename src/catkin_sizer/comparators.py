"""Comparator sizing at each cycle's common mode"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from catkin_sizer.mismatch import load_pelgrom
from catkin_sizer.simulate import expand
from catkin_sizer.sizer import SizingError
from catkin_sizer.trajectory import COMPARATORS

# Input device widths tried, each drawn as two halves of two fingers
PAIR_WIDTHS = (2.0, 2.4, 3.2, 4.0, 4.8, 5.6, 6.4, 8.0)
# Varactor lengths tried, at the width of comparator 5's
VARACTOR_LENGTHS = (0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0)
TRIM_SIGMAS = 3
TRIM_MARGIN = 1.2
# A pair may be this much slower than comparator 5's hand sizing at the same Vcm, where it saves input capacitance
SLOWER_ALLOWED = 0.10
HALVES = 2


@dataclass
class ComparatorSize:
    name: str
    vcm: float
    pair_width: float
    varactor_length: float
    sigma: float
    parts: dict
    reach: float
    decision_slow: float
    decision_cold: float

    @property
    def covered(self):
        return self.reach >= TRIM_SIGMAS * self.sigma


def instance_spread(kit_data, polarity):
    """The PDK's width and length spread of one instance, in m, where its mismatch model draws them."""
    if kit_data["name"] != "sg13g2":
        return 0.0, 0.0
    path = Path(expand(kit_data["model_root"])) / "sg13g2_moslv_mismatch.lib"
    text = path.read_text()
    device = "nmos" if polarity == "n" else "pmos"
    values = []
    for part in ("dw", "dl"):
        match = re.search(rf"sg13g2_lv_{device}_{part}_mm\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise SizingError(f"{path}: no sg13g2_lv_{device}_{part}_mm")
        values.append(float(match.group(1)))
    return tuple(values)


class ComparatorSizer:
    """Sizes the six comparators' input pairs and varactors from the tables and the Pelgrom coefficients."""

    def __init__(self, sizer, timing_factory, reference):
        self.sizer = sizer
        self.kit_data = sizer.kit_data
        self.timing_factory = timing_factory
        self.reference = reference
        self.pelgrom = load_pelgrom(sizer.kit, sizer.tables)["devices"]
        self.spread_n = instance_spread(self.kit_data, "n")
        self.spread_p = instance_spread(self.kit_data, "p")

    def pair_coefficients(self, role):
        device = self.sizer.devices[role]
        if device not in self.pelgrom:
            raise SizingError(f"no Pelgrom coefficients of {device}; rebuild the tables")
        values = self.pelgrom[device]
        return values["a_vt_mv_um"] * 1e-3, values["a_beta_pct_um"] * 1e-2

    def offset(self, corner, devices, vcm):
        """Input-referred offset sigma of a comparator, in V, with each part's share.

        The pair carries its threshold and current-factor spread from the fitted coefficients, and the PDK's width
        and length spread of each instance, which a device drawn as two halves averages. The latch pairs' spread is
        divided by the preamplifier gain, gm/ID of the pair above its tail times the latch threshold.
        """
        pair = devices["input"]
        half = corner.vdd / 2
        _, ratio, _ = self.timing_factory(devices).operating_point(corner, vcm, devices)
        threshold = self.sizer.lookup("nmos", corner, "vt", devices["latch_n"]["l"], half, half, half)
        gain = ratio * threshold
        a_vt, a_beta = self.pair_coefficients("nmos")
        a_vt_p, _ = self.pair_coefficients("pmos")
        area = pair["w"] * pair["l"]
        width_spread, length_spread = self.spread_n
        finger = pair["w"] / HALVES
        instance = math.sqrt(2 / HALVES) * math.hypot(width_spread / (finger * 1e-6), length_spread / (pair["l"] * 1e-6))
        parts = {
            "pair threshold": a_vt / math.sqrt(area),
            "pair current factor": a_beta / math.sqrt(area) / ratio,
            "pair width and length": instance / ratio,
            "latch NMOS": a_vt / math.sqrt(devices["latch_n"]["w"] * devices["latch_n"]["l"]) / gain,
            "latch PMOS": a_vt_p / math.sqrt(devices["latch_p"]["w"] * devices["latch_p"]["l"]) / gain,
        }
        return math.sqrt(sum(value ** 2 for value in parts.values())), parts

    def reach(self, corner, devices, reference_devices, vcm):
        """Trim reach at a comparator's Vcm, scaled from comparator 5's reach by varactor area over drain capacitance,
        and by the pair's gm/ID at the reference's Vcm over that at its own: the same drain imbalance is a larger
        input offset where gm/ID is lower.

        A reference from a schematic has no drain wiring, so the scaled reach adds the wiring that the timing
        model expects of a layout, and errs low until the kit's comparator is drawn."""
        timing = self.timing_factory()
        _, ratio, _ = timing.operating_point(corner, vcm, devices)
        _, reference_ratio, _ = timing.operating_point(corner, self.reference["vcm"], reference_devices)

        def drain(sizes, wiring):
            pair = sizes["input"]
            half = corner.vdd / 2
            return (timing.capacitance("nmos", corner, pair, "cdd", 0.7, half)
                    + timing.varactor_capacitance(corner, sizes["varactor"]) + (timing.drain_wiring if wiring else 0.0))

        area = devices["varactor"]["w"] * devices["varactor"]["l"]
        reference_area = reference_devices["varactor"]["w"] * reference_devices["varactor"]["l"]
        return (self.reference["reach"] * area / reference_area * reference_ratio / ratio
                * drain(reference_devices, self.reference["wiring"]) / drain(devices, True))

    def size_one(self, index, vcm, base, corners, residue, narrowest=0.0):
        """The narrowest pair, of at least narrowest, whose offset some varactor of the list covers three times with
        margin, and whose decision at ss_hot on its smallest residue is at most a tenth slower than comparator 5's
        hand sizing."""
        slow, cold = corners
        limit = (1 + SLOWER_ALLOWED) * self.timing_factory(base).decision(slow, vcm, residue).total
        for width in (width for width in PAIR_WIDTHS if width >= narrowest):
            devices = {name: dict(size) for name, size in base.items()}
            devices["input"] = dict(devices["input"], w=width, ng=4)
            sigma, parts = self.offset(slow, devices, vcm)
            for length in VARACTOR_LENGTHS:
                devices["varactor"] = dict(base["varactor"], l=length)
                reach = self.reach(slow, devices, base, vcm)
                timing = self.timing_factory(devices)
                if reach >= TRIM_SIGMAS * TRIM_MARGIN * sigma and timing.decision(slow, vcm, residue).total <= limit:
                    return ComparatorSize(COMPARATORS[index], vcm, width, length, sigma, parts, reach,
                                          timing.decision(slow, vcm, 1e-3).total, timing.decision(cold, vcm, 1e-3).total)
        raise SizingError(f"{COMPARATORS[index]}: no pair up to {PAIR_WIDTHS[-1]} um and varactor up to "
                          f"{VARACTOR_LENGTHS[-1]} um covers three offset sigmas at {vcm:.3f} V")


def read_reference(kit, root="."):
    """Comparator 5's trim reach at its weakest corner, from its extracted layout, or from its schematic where the
    kit has no layout yet; wiring says whether the reach carries the drain wiring."""
    folder = Path(root) / "designs" / kit
    for name, wiring in (("comparator_extracted.toml", True), ("comparator_schematic.toml", False)):
        path = folder / name
        if not path.exists():
            continue
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        ranges = data.get("trim_range_mv")
        if not isinstance(ranges, dict) or not ranges:
            raise SizingError(f"{path}: no trim_range_mv by corner")
        if not isinstance(data.get("trim_vcm"), (int, float)):
            raise SizingError(f"{path}: no trim_vcm, the Vcm at which the trim range was measured")
        return {"reach": min(float(value) for value in ranges.values()) * 1e-3, "vcm": float(data["trim_vcm"]),
                "wiring": wiring, "source": str(path)}
    return None
