import os
import re
import sys
from pathlib import Path

from . import decision
from .design import predictions_path
from .kits import ROOT, KitError, kit, read_json, read_printed

# bench: the measured figure and the ratio printed for it
RATIOS = {"decision": ("tau_ps", "tau_ratio", "tau_ps"), "current": ("idd_ua", "idd_ratio", "idd_ua"),
          "offset": ("vos_mv", "vos_ratio", "offset_sigma_mv"), "noise": ("vn_uv", "vn_ratio", "noise_uv")}
PRINTED = {name: re.compile(rf"\s*(?:const\.)?({pattern})\s*=\s*(\S+)\s*$")
           for name, pattern in (("idd_ua", "idd_ua"), ("vos_mv", "vos_mv|vos_shift_mv|vos_shift_bound"))}


class ProofError(Exception):
    pass


def prediction(kit_name, corner, root=ROOT):
    path = predictions_path(kit_name, root)
    data = read_json(path, ProofError, "no predictions yet in {path}; make predictions writes them")
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict) or corner not in corners:
        raise ProofError(f"{path} has no prediction for the corner {corner!r}")
    return corners[corner]


def band(kit_name, row, root=ROOT):
    """The least and greatest value that a row of the kit's limits allows."""
    try:
        found = kit(kit_name)
        rows = [entry for entry in found.specification(root) if entry.get("name") == row]
    except KitError as error:
        raise ProofError(f"no limits of the row {row}: {error}") from None
    if len(rows) != 1 or not {"min", "max"} <= rows[0].keys():
        raise ProofError(f"{found.limits} has no row {row} with both a min and a max")
    return rows[0]["min"], rows[0]["max"]


def check_bound(kit_name, printed):
    """A stepped search that left its window prints the window's edge as a bound, which must fail supply_step."""
    shift, bound = printed.get("vos_shift_mv"), printed.get("vos_shift_bound")
    if (shift is None) != (bound is None):
        raise ProofError("vos_shift_mv and vos_shift_bound must be printed together")
    if bound is None or bound == 0:
        return
    if bound != 1:
        raise ProofError(f"vos_shift_bound is {bound:g}, neither 0 nor 1")
    low, high = band(kit_name, "supply_step")
    if low <= shift <= high:
        raise ProofError(f"vos_shift_mv = {shift:g} is a bound, and it lies within the supply_step row's "
                         f"{low:g} to {high:g} mV, so the stepped search's window is too narrow to fail the row")


def measured(kit_name, bench, text):
    """The bench's own figures, and the one that the ratio is taken of (None when the run printed none)."""
    if bench == "decision":
        figures = decision.figures(decision.read(text))
        return figures, figures.get("tau_ps")
    if bench == "noise":
        # imported here, since SciPy takes most of a second to load and every offset run would pay it
        from . import noise
        try:
            figures = noise.figures(noise.read(text))
        except noise.NoiseError as error:
            raise ProofError(str(error)) from None
        return figures, figures.get("vn_uv")
    name = RATIOS[bench][0]
    printed = read_printed(text, PRINTED[name], ProofError)
    if bench == "offset":
        check_bound(kit_name, printed)
    return {}, printed.get(name)


def ratios(kit_name, bench, text, corner, root=ROOT):
    if bench not in RATIOS:
        raise ProofError(f"no ratio is taken for the bench {bench!r}; the benches are {', '.join(RATIOS)}")
    _, ratio, figure = RATIOS[bench]
    try:
        figures, value = measured(kit_name, bench, text)
    except decision.LogError as error:
        raise ProofError(str(error)) from None
    predicted = prediction(kit_name, corner, root)
    if figure not in predicted or not predicted[figure] > 0:
        raise ProofError(f"the prediction for {corner} has no positive {figure}")
    # an offset sample over the predicted sigma, so that the sigma of the ratios is measured over predicted
    if value is not None:
        figures[ratio] = value / predicted[figure]
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python3 -m celregen.proof KIT BENCH [LOG], with SIGNOFF_CORNER and, without LOG, SIGNOFF_DIR set",
              file=sys.stderr)
        return 2
    kit_name, bench = argv[:2]
    corner = os.environ.get("SIGNOFF_CORNER")
    path = Path(argv[2]) if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", ""), "run.log")
    if not corner:
        print("celregen.proof: SIGNOFF_CORNER is not set", file=sys.stderr)
        return 2
    try:
        found = ratios(kit_name, bench, path.read_text(errors="replace"), corner)
    except OSError as error:
        print(f"celregen.proof: {error}", file=sys.stderr)
        return 2
    except ProofError as error:
        print(f"celregen.proof: {path}: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
