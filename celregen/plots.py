import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
import numpy as np

from .kits import KITS, ROOT, KitError, number
from .mismatch import MismatchError, fit_path, load as load_laws, widths
from .tables import Table, TableError

LENGTH_UM = 0.5
WIDTH_IN = 8.0
DPI = 80
# a date or version in the metadata would change the file on every run
METADATA = {"Software": None}
STYLES = {"tt": ("black", "-"), "ss_hot": ("tab:red", "--"), "ss_cold": ("tab:blue", "--"),
          "ff_hot": ("tab:red", "-."), "ff_cold": ("tab:blue", "-.")}
WIDTH_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:purple")


def figures_folder(root=ROOT):
    return Path(root, "doc", "figures")


def branches(kit, root=ROOT):
    """Per corner and device, the sweep at L = 0.5 um and half the supply, from the peak of gm/ID up."""
    found = {}
    for corner in kit.corners(root):
        table = Table.load(kit.name, corner.name, root)
        for device in kit.devices:
            sweep = table.sweep(device, LENGTH_UM, round(corner.vdd / 2, 4))
            start = int(np.argmax(sweep["gm_id"]))
            found[(corner, device)] = {key: sweep[key][start:] for key in ("id_w", "gm_id", "gm_cgg")}
    return found


def mismatch_points(kit, root=ROOT):
    laws = load_laws(kit.name, root)
    path = fit_path(kit.name, root)
    data = json.loads(path.read_text())
    points = {}
    for device in kit.devices:
        if device not in laws:
            raise MismatchError(f"{path}: no fitted law of {device}")
        try:
            points[device] = [(float(point["w_um"]), float(point["l_um"]), float(point["vth"]))
                              for point in data["devices"][device]["points"]]
        except (KeyError, TypeError, ValueError) as error:
            raise MismatchError(f"{path}: the points of {device} are missing or garbled ({error!r})") from None
        if not points[device]:
            raise MismatchError(f"{path}: no measured point of {device}")
    return laws, points


def panels(count, height_in):
    columns = 2 if count > 1 else 1
    rows = math.ceil(count / columns)
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH_IN, height_in * rows), squeeze=False,
                                layout="constrained")
    axes = axes.ravel()
    for spare in axes[count:]:
        spare.remove()
    return figure, axes[:count]


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata=METADATA, pil_kwargs={"optimize": True})
    plt.close(figure)
    return path


def legend(figure, handles, columns):
    figure.legend(handles=handles, loc="outside lower center", ncol=columns, fontsize=9, frameon=False,
                  handlelength=2.6, columnspacing=1.6)


def plot_corners(kit, found, x_key, y_key, scale, x_label, y_label):
    corners = list(dict.fromkeys(corner for corner, _ in found))
    figure, axes = panels(len(kit.devices), 2.9)
    for axis, device in zip(axes, kit.devices):
        for corner in corners:
            curve = found[(corner, device)]
            colour, line = STYLES.get(corner.name, ("grey", ":"))
            axis.plot(curve[x_key], curve[y_key] * scale, color=colour, linestyle=line, linewidth=1.2,
                      label=corner.name)
        axis.set_title(device, fontsize=10)
        axis.set_xlabel(x_label)
        axis.set_ylabel(y_label)
        axis.grid(True, which="major", linewidth=0.4, alpha=0.6)
    return figure, axes


def plot_gm_id(kit, found, path):
    figure, axes = plot_corners(kit, found, "id_w", "gm_id", 1.0, "ID/W (A/µm)", "gm/ID (1/V)")
    for axis in axes:
        axis.set_xscale("log")
        axis.set_xlim(1e-10, None)
        axis.set_ylim(0, None)
    legend(figure, axes[0].get_lines(), len(axes[0].get_lines()))
    return save(figure, path)


def plot_gm_cgg(kit, found, path):
    # gm/Cgg is tabulated in rad/s
    scale = 1 / (2 * math.pi * 1e9)
    figure, axes = plot_corners(kit, found, "gm_id", "gm_cgg", scale, "gm/ID (1/V)", "fT (GHz)")
    for axis in axes:
        axis.set_yscale("log")
        axis.set_ylim(1e-3, None)
    legend(figure, axes[0].get_lines(), len(axes[0].get_lines()))
    return save(figure, path)


def plot_mismatch(kit, laws, points, path):
    figure, axes = panels(len(kit.devices), 2.9)
    colours = {width: WIDTH_COLOURS[index % len(WIDTH_COLOURS)] for index, width in enumerate(widths(kit))}
    for axis, device in zip(axes, kit.devices):
        law = laws[device]["vth"]
        shortest = min(length for _, length, _ in points[device])
        longest = max(length for _, length, _ in points[device])
        lengths = np.geomspace(shortest, longest, 60)
        for width, colour in colours.items():
            measured = [(length, sigma) for w_um, length, sigma in points[device] if abs(w_um - width) < 1e-6]
            axis.plot(1 / np.sqrt(width * lengths), [law.sigma(width, length) for length in lengths],
                      color=colour, linewidth=1.0)
            axis.plot([1 / math.sqrt(width * length) for length, _ in measured], [sigma for _, sigma in measured],
                      "o", color=colour, markersize=4.5)
        axis.set_title(device, fontsize=10)
        axis.set_xlabel("1/sqrt(WL) (1/µm)")
        axis.set_ylabel("σ(ΔVth) (mV)")
        axis.set_xlim(0, None)
        axis.set_ylim(0, None)
        axis.grid(True, linewidth=0.4, alpha=0.6)
    handles = [Line2D([], [], color=colour, linewidth=1.0, marker="o", markersize=4.5, label=f"W = {number(width)} µm")
               for width, colour in colours.items()]
    legend(figure, handles, len(handles))
    return save(figure, path)


def build(names=tuple(KITS), root=ROOT):
    """Every figure of every kit; all data is read before the first file is written."""
    gathered = []
    for name in names:
        kit = KITS[name]
        gathered.append((kit, branches(kit, root), *mismatch_points(kit, root)))

    folder = figures_folder(root)
    written = []
    for kit, found, laws, points in gathered:
        written.append(plot_gm_id(kit, found, folder / f"{kit.name}_gm_id.png"))
        written.append(plot_gm_cgg(kit, found, folder / f"{kit.name}_gm_cgg.png"))
        written.append(plot_mismatch(kit, laws, points, folder / f"{kit.name}_mismatch.png"))
    return written


def main():
    try:
        written = build()
    except (KitError, TableError, MismatchError) as error:
        print(f"celregen.plots: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
