import os
import re
import sys
from pathlib import Path

from . import decision, noise
from .design import predictions_path
from .kits import ROOT, read_json, read_printed

# bench: the measured figure and the ratio printed for it
RATIOS = {"decision": ("tau_ps", "tau_ratio", "tau_ps"), "current": ("idd_ua", "idd_ratio", "idd_ua"),
          "offset": ("vos_mv", "vos_ratio", "offset_sigma_mv"), "noise": ("vn_uv", "vn_ratio", "noise_uv")}
PRINTED = {name: re.compile(rf"\s*(?:const\.)?({name})\s*=\s*(\S+)\s*$") for name in ("idd_ua", "vos_mv")}


class ProofError(Exception):
    pass


def prediction(kit_name, corner, root=ROOT):
    path = predictions_path(kit_name, root)
    data = read_json(path, ProofError, "no predictions yet in {path}; make predictions writes them")
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict) or corner not in corners:
        raise ProofError(f"{path} has no prediction for the corner {corner!r}")
    return corners[corner]


def measured(bench, text):
    """The bench's own figures, and the one that the ratio is taken of (None when the run printed none)."""
    if bench == "decision":
        figures = decision.figures(decision.read(text))
        return figures, figures.get("tau_ps")
    if bench == "noise":
        figures = noise.figures(noise.read(text))
        return figures, figures.get("vn_uv")
    name = RATIOS[bench][0]
    return {}, read_printed(text, PRINTED[name], ProofError).get(name)


def ratios(kit_name, bench, text, corner, root=ROOT):
    if bench not in RATIOS:
        raise ProofError(f"no ratio is taken for the bench {bench!r}; the benches are {', '.join(RATIOS)}")
    _, ratio, figure = RATIOS[bench]
    try:
        figures, value = measured(bench, text)
    except (decision.LogError, noise.NoiseError) as error:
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
