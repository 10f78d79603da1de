import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.stats import norm

from .kits import read_printed

LEVELS = 7
LINE = re.compile(r"\s*(?:const\.)?(bracket|per|centre_uv|spread_uv|density_nv|preamp_pa|cdiff_ff|cx[np]_ff|guess_uv|m[1357]_(?:open|rms)_pa"
                  r"|open_(?:xn|pp|lt|outn|outp|clk|vdd)|level_\d|ones_\d)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


def read(text):
    values = read_printed(text, LINE, NoiseError)
    if "bracket" not in values:
        raise NoiseError("no noise run: the trip point search never decided its range ends")
    if values["bracket"]:
        missing = [name for name in ("per", *(f"level_{k}" for k in range(LEVELS)), *(f"ones_{k}" for k in range(LEVELS)))
                   if name not in values]
        if missing:
            raise NoiseError(f"the run ends before the S-curve was counted: no {', '.join(missing)}")
        missing = [name for name in ("cxn_ff", "cxp_ff") if name not in values]
        if missing:
            raise NoiseError(f"the run injects no charge at the sources of M5 and M6: no {', '.join(missing)}")
    return values


def fit(levels, ones, decisions):
    """Probit fit by maximum likelihood: the centre and sigma of the input noise, and the standard error
    of sigma from the Fisher information. None where the curve has no step inside its levels."""
    points = sorted(zip(levels, ones))
    xs = [level for level, _ in points]
    counts = [count for _, count in points]
    if any(not 0 <= count <= decisions for count in counts):
        raise NoiseError(f"a count lies outside 0 to {decisions}")
    if all(count == 0 for count in counts) or all(count == decisions for count in counts):
        return None
    span = xs[-1] - xs[0]
    if span <= 0:
        raise NoiseError("the levels do not spread")

    inputs, ones = np.array(xs), np.array(counts)

    def negative_log_likelihood(parameters):
        centre, log_sigma = parameters
        z = (inputs - centre) / math.exp(log_sigma)
        return -float(np.sum(ones * norm.logcdf(z) + (decisions - ones) * norm.logsf(z)))

    start = [sum(xs) / len(xs), math.log(span / 4)]
    result = minimize(negative_log_likelihood, start, method="Nelder-Mead",
                      options={"xatol": 1e-7, "fatol": 1e-10, "maxiter": 20000})
    if not result.success:
        raise NoiseError(f"the probit fit did not converge: {result.message}")
    centre, sigma = result.x[0], math.exp(result.x[1])
    # a centre outside the levels means the curve was not bracketed, and its sigma is an extrapolation
    if not xs[0] <= centre <= xs[-1]:
        return None

    information = [[0.0, 0.0], [0.0, 0.0]]
    for x in xs:
        z = (x - centre) / sigma
        probability = min(max(norm.cdf(z), 1e-12), 1 - 1e-12)
        slope = norm.pdf(z) / sigma
        gradient = (-slope, -slope * z)
        weight = decisions / (probability * (1 - probability))
        for row in range(2):
            for column in range(2):
                information[row][column] += weight * gradient[row] * gradient[column]
    determinant = information[0][0] * information[1][1] - information[0][1] ** 2
    if determinant <= 0:
        raise NoiseError("the probit fit has no standard error: the levels carry no information")
    error = math.sqrt(information[0][0] / determinant)
    return {"centre": centre, "sigma": sigma, "error": error}


def figures(values):
    found = {}
    if not values["bracket"]:
        return found
    decisions = values["per"]
    if decisions < 1 or decisions != int(decisions):
        raise NoiseError(f"per is {decisions}, not a count of decisions")
    levels = [values[f"level_{k}"] for k in range(LEVELS)]
    ones = [round(values[f"ones_{k}"], 3) for k in range(LEVELS)]
    if any(abs(count - round(count)) > 0.01 for count in ones):
        raise NoiseError(f"a count is not a whole number of decisions: {ones}")
    result = fit(levels, [round(count) for count in ones], int(decisions))
    if result is None:
        return found
    found["vn_uv"] = result["sigma"]
    found["vn_error_uv"] = result["error"]
    found["vn_centre_uv"] = result["centre"]
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ""), "run.log")
    try:
        found = figures(read(path.read_text(errors="replace")))
    except OSError as error:
        print(f"celregen.noise: {error}", file=sys.stderr)
        return 2
    except NoiseError as error:
        print(f"celregen.noise: {path}: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
