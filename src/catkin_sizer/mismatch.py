"""Pelgrom coefficients from pair Monte Carlo"""

import json
from pathlib import Path

import numpy as np

from catkin_sizer.kits import load_kit
from catkin_sizer.simulate import ngspice_version, prepare_folder, run_decks
from catkin_sizer.tables import TableError, device_settings, instance_line, model_lines, read_raw, vgs_axis

DRAIN_VOLTAGE = 0.05
# Threshold by the constant-current method, at this current times W/L
THRESHOLD_CURRENT = 100e-9


def pair_deck(kit_data, device, width, length, samples, seed):
    """Matched pairs in the linear region, one drain source each, with the gate swept."""
    settings = device_settings(kit_data, device)
    sign = 1 if settings["polarity"] == "n" else -1
    models, _ = model_lines(kit_data, device, "tt", mismatch=True)
    lines = [f"* mismatch of {device}, {samples} pairs of W = {width:g} um, L = {length:g} um"]
    lines += models

    # Seed the draws in the deck, where a seed in .spiceinit does not reach the parameters
    lines += [".temp 27", f".options seed={int(seed)}"]
    for index in range(1, 2 * samples + 1):
        lines.append(instance_line(kit_data, device, f"x{index}", f"d{index}", "g", "0", "0", width, length))
        lines.append(f"vd{index} d{index} 0 {sign * DRAIN_VOLTAGE:g}")
    lines.append("vg g 0 0")
    saves = " ".join(f"i(vd{index})" for index in range(1, 2 * samples + 1))
    lines += [".control", f"save {saves}", f"dc vg 0 {sign * settings['vgs_max']:g} {sign * 0.01:g}", "write run.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


def peak_value(values):
    """The peak of a sampled curve, refined by a parabola through the greatest sample and its neighbours."""
    index = int(np.argmax(values))
    if index in (0, len(values) - 1):
        raise TableError("mismatch: the peak gm lies at the end of the VGS sweep")
    before, top, after = values[index - 1], values[index], values[index + 1]
    curvature = before - 2 * top + after
    return float(top - (after - before) ** 2 / (8 * curvature)) if curvature < 0 else float(top)


def pair_figures(currents, vgs, width, length):
    """sigma(dVT) in mV and sigma(dbeta/beta) in percent from drain currents shaped (2 N, VGS)."""
    currents = np.abs(np.asarray(currents, dtype=float))
    if currents.ndim != 2 or currents.shape[0] % 2 or currents.shape[0] < 4:
        raise TableError(f"mismatch: expected currents of an even number of devices, at least four, got {currents.shape}")
    target = THRESHOLD_CURRENT * width / length
    thresholds = []
    betas = []
    for current in currents:
        if not (current[0] < target < current[-1]) or np.any(np.diff(current) <= 0):
            raise TableError("mismatch: a device's current does not rise through the threshold current")
        thresholds.append(np.interp(np.log(target), np.log(current), vgs))
        betas.append(peak_value(np.gradient(current, vgs)))
    thresholds = np.array(thresholds)
    betas = np.array(betas)
    delta_vt = (thresholds[0::2] - thresholds[1::2]) * 1e3
    delta_beta = (betas[0::2] - betas[1::2]) / ((betas[0::2] + betas[1::2]) / 2) * 100
    return float(np.std(delta_vt, ddof=1)), float(np.std(delta_beta, ddof=1))


def pelgrom_fit(areas, sigmas):
    """The coefficient A of sigma = A / sqrt(W L), by least squares on the relative error.

    A sigma from N samples is uncertain in proportion to itself, so each area weighs by its relative error.
    """
    x = 1 / np.sqrt(np.array([width * length for width, length in areas], dtype=float))
    y = np.asarray(sigmas, dtype=float)
    if x.size == 0 or x.size != y.size or np.any(y <= 0):
        raise TableError("pelgrom: needs one positive sigma for each area")
    return float(np.sum(x / y) / np.sum((x / y) ** 2))


def fit_error(areas, sigmas, coefficient):
    """The largest relative deviation of the fit from its own points, in percent."""
    x = 1 / np.sqrt(np.array([width * length for width, length in areas], dtype=float))
    return float(np.max(np.abs(coefficient * x / np.asarray(sigmas) - 1)) * 100)


def run_pairs(kit, device, areas, samples, out, workers=None, progress=print, first_seed=None):
    """Simulate the pairs of every area and return sigma(dVT) and sigma(dbeta/beta) for each.

    Each area draws with a seed of its own, so that the areas' sampling errors are independent.
    """
    kit_data = load_kit(kit)
    settings = device_settings(kit_data, device)
    first_seed = kit_data["tables"]["mismatch_seed"] if first_seed is None else first_seed
    decks = []
    for seed, (width, length) in enumerate(areas, first_seed):
        folder = prepare_folder(Path(out) / "runs" / f"mismatch_{device}_W{width:g}_L{length:g}", kit_data)
        (folder / "run.raw").unlink(missing_ok=True)
        (folder / "deck.sp").write_text(pair_deck(kit_data, device, width, length, samples, seed))
        decks.append(folder / "deck.sp")
    run_decks(decks, kit_data, workers, progress, label=f"mismatch {device}")
    results = []
    vgs = vgs_axis(settings)
    for deck, (width, length) in zip(decks, areas):
        names = [f"i(vd{index})" for index in range(1, 2 * samples + 1)]
        raw = read_raw(deck.parent / "run.raw", names, vgs.size)
        currents = np.array([raw[name] for name in names])
        results.append(pair_figures(currents, vgs, width, length))
    return results


def build_pelgrom(kit, out=None, workers=None, devices=None, progress=print):
    """Fit Pelgrom coefficients for every device of a kit, and store them beside its tables."""
    kit_data = load_kit(kit)
    out = Path(out or Path("build") / "tables" / kit)
    devices = devices or list(kit_data["tables"]["devices"])
    samples = kit_data["tables"]["mismatch_samples"]
    version = ngspice_version()
    fitted = {}
    for device in devices:
        areas = [tuple(area) for area in device_settings(kit_data, device)["mismatch_areas"]]
        results = run_pairs(kit, device, areas, samples, out, workers, progress)
        sigma_vt = [result[0] for result in results]
        sigma_beta = [result[1] for result in results]
        fitted[device] = {
            "areas_um": [list(area) for area in areas],
            "sigma_dvt_mv": sigma_vt,
            "sigma_dbeta_pct": sigma_beta,
            "a_vt_mv_um": pelgrom_fit(areas, sigma_vt),
            "a_beta_pct_um": pelgrom_fit(areas, sigma_beta),
        }
        fitted[device]["fit_error_vt_pct"] = fit_error(areas, sigma_vt, fitted[device]["a_vt_mv_um"])
        fitted[device]["fit_error_beta_pct"] = fit_error(areas, sigma_beta, fitted[device]["a_beta_pct_um"])
        progress(f"pelgrom: {device} A_VT = {fitted[device]['a_vt_mv_um']:.2f} mV um, "
                 f"A_beta = {fitted[device]['a_beta_pct_um']:.3f} % um")
    record = {
        "generator": f"catkin-sizer tables --kit {kit}",
        "kit": kit,
        "ngspice": version,
        "samples": samples,
        "seed": kit_data["tables"]["mismatch_seed"],
        "method": f"pairs at VDS = {DRAIN_VOLTAGE} V, threshold at {THRESHOLD_CURRENT:g} A x W/L, beta from the peak gm",
        "devices": fitted,
    }
    out.mkdir(parents=True, exist_ok=True)
    path = out / "pelgrom.json"
    path.write_text(json.dumps(record, indent=2) + "\n")
    progress(f"pelgrom: wrote {path}")
    return path


def load_pelgrom(kit, root="build/tables"):
    path = Path(root) / kit / "pelgrom.json"
    if not path.exists():
        raise TableError(f"{path}: no Pelgrom coefficients; build them with catkin-sizer tables --kit {kit}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: unreadable ({error})") from error
