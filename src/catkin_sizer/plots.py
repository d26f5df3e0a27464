"""gm/ID figures"""

from pathlib import Path

from catkin_sizer.kits import load_kit
from catkin_sizer.lookup import open_table


def plot_device(kit, device, root="build/tables", out="doc/figures", temperature=27):
    """gm/ID against current density, and transit frequency and intrinsic gain against gm/ID, at tt."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    kit_data = load_kit(kit)
    table = open_table(kit, device, "tt", temperature, root)
    settings = kit_data["tables"]["devices"][device]
    vds = min(table.axes["vds"], key=lambda value: abs(value - settings["vgs_max"] / 2))
    lengths = [length for length in table.axes["length"] if length in (table.axes["length"][0], 0.5, 1.0, 2.0)]
    figure, axes = plt.subplots(1, 3, figsize=(13, 4))
    for length in lengths:
        ratio = table.curve("gm/id", length, vds)
        density = table.curve("id/w", length, vds)
        frequency = table.curve("ft", length, vds)
        gain = table.curve("gm/gds", length, vds)

        # Keep the points from weak to strong inversion with a measurable current
        keep = density > 1e-10
        axes[0].semilogx(density[keep] * 1e6, ratio[keep], label=f"L = {length:g} um")
        axes[1].semilogy(ratio[keep], frequency[keep] / 1e9)
        axes[2].plot(ratio[keep], gain[keep])
    axes[0].set_xlabel("ID/W (uA/um)")
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[1].set_xlabel("gm/ID (1/V)")
    axes[1].set_ylabel("fT (GHz)")
    axes[2].set_xlabel("gm/ID (1/V)")
    axes[2].set_ylabel("gm/gds")
    axes[0].legend()
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"{device}, tt, {temperature} C, VDS = {vds:g} V, VSB = 0 V")
    figure.tight_layout()
    Path(out).mkdir(parents=True, exist_ok=True)
    path = Path(out) / f"gmid_{device}.png"
    figure.savefig(path, dpi=80, metadata={"Software": f"catkin-sizer plots --kit {kit}"})
    plt.close(figure)
    return path


def plot_kit(kit, root="build/tables", out="doc/figures", progress=print):
    paths = []
    for device in load_kit(kit)["tables"]["devices"]:
        paths.append(plot_device(kit, device, root, out))
        progress(f"plots: wrote {paths[-1]}")
    return paths

