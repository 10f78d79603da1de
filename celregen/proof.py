import math
import os
import re
import sys
from pathlib import Path

from . import decision
from .design import predictions_path
from .kits import ROOT, read_json

# bench: the measured figure and the ratio printed for it
RATIOS = {"decision": ("tau_ps", "tau_ratio"), "current": ("idd_ua", "idd_ratio")}
IDD = re.compile(r"\s*(?:const\.)?idd_ua\s*=\s*(\S+)\s*$")


class ProofError(Exception):
    pass


def prediction(kit_name, corner, root=ROOT):
    path = predictions_path(kit_name, root)
    data = read_json(path, ProofError, "make predictions writes no predictions yet:")
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict) or corner not in corners:
        raise ProofError(f"{path} has no prediction for the corner {corner!r}")
    return corners[corner]


def measured(bench, text):
    """The bench's own figures, and the one that the ratio is taken of (None when the run printed none)."""
    if bench == "decision":
        figures = decision.figures(decision.read(text))
        return figures, figures.get("tau_ps")
    found = []
    for line in text.splitlines():
        match = IDD.match(line)
        if match:
            try:
                found.append(float(match[1]))
            except ValueError:
                raise ProofError(f"idd_ua is {match[1]!r}, not a number") from None
    if len(found) > 1:
        raise ProofError("idd_ua is printed twice")
    if found and not math.isfinite(found[0]):
        raise ProofError(f"idd_ua is {found[0]}")
    return {}, found[0] if found else None


def ratios(kit_name, bench, text, corner, root=ROOT):
    if bench not in RATIOS:
        raise ProofError(f"no ratio is taken for the bench {bench!r}; the benches are {', '.join(RATIOS)}")
    figure, ratio = RATIOS[bench]
    try:
        figures, value = measured(bench, text)
    except decision.LogError as error:
        raise ProofError(str(error)) from None
    predicted = prediction(kit_name, corner, root)
    if figure not in predicted or not predicted[figure] > 0:
        raise ProofError(f"the prediction for {corner} has no positive {figure}")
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
