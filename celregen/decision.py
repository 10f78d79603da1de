import math
import os
import re
import sys
from pathlib import Path

from .kits import read_printed

STEPS = {"p1mv": 1e-3, "m1mv": -1e-3, "p100uv": 1e-4, "m100uv": -1e-4, "p10uv": 1e-5, "m10uv": -1e-5}
STRAY = 0.1
MEMORY_SHARE = 0.5
BRACKETS = 40
ITERATIONS = 200
SETTLED = 1e-13
LINE = re.compile(r"\s*(?:const\.)?(bracket|trip_uv|trip_fresh_uv|(?:td|end|growth)_\w+)\s*=\s*(\S+)\s*$")


class LogError(Exception):
    pass


def read(text):
    values = read_printed(text, LINE, LogError)
    if "bracket" not in values:
        raise LogError("no decision run: the search range was never tried")
    if values["bracket"] and "trip_uv" not in values:
        raise LogError("the run ends before the trip point was found")
    return values


def decided(values, name, step):
    return f"td_{name}" in values and values.get(f"end_{name}", 0) * step > 0


def effective(step, memory, error):
    """The input a step sees: its size less the memory, and less the trip point error on its own side."""
    return abs(step) - memory - error * math.copysign(1.0, step)


def fit(points, memory=0.0, error=0.0):
    """Least squares of decision time against the log of each step's effective input: (tau, time at 1 V,
    largest distance from the line)."""
    xs = [math.log(effective(step, memory, error)) for step, _ in points]
    ys = [time for _, time in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    intercept = mean_y - slope * mean_x
    stray = max(abs(y - intercept - slope * x) for x, y in zip(xs, ys))
    return -slope, intercept, stray


def inputs_at_trip(values, tau, intercept):
    """The signed input that each run at the trip point saw, read off the line: (after a low, after a high)."""
    return tuple(math.copysign(math.exp((intercept - values[f"td_{name}"]) / tau), values[f"end_{name}"])
                 for name in ("after_low", "after_high"))


def measured(values, tau, intercept):
    """Memory at the trip point, positive where the latch repeats its last decision, and the trip point's
    error, positive where the bench's trip point lies above the middle of the two runs at it."""
    after_low, after_high = inputs_at_trip(values, tau, intercept)
    return (after_high - after_low) / 2, -(after_low + after_high) / 2


def bisect(excess, low, high):
    """The root of a falling function between low and high, or None where it has no sign change there."""
    if (found := excess(low)) is None or found <= 0 or (found := excess(high)) is None or found >= 0:
        return None
    for _ in range(ITERATIONS):
        middle = (low + high) / 2
        if (found := excess(middle)) is None:
            return None
        if found > 0:
            low = middle
        else:
            high = middle
        if high - low <= SETTLED:
            return (low + high) / 2
    return None


def settled(values, points):
    """The memory and trip point error at which the line fitted with them reads the same two back off the
    runs at the trip point; both are measured there, so that only tau and the intercept are fitted."""
    smallest = min(abs(step) for step, _ in points)

    def error_for(memory):
        room = (smallest - memory) * (1 - 1e-6)

        def excess(error):
            tau, intercept, _ = fit(points, memory, error)
            return None if tau <= 0 else measured(values, tau, intercept)[1] - error

        return bisect(excess, -room, room)

    def excess(memory):
        error = error_for(memory)
        if error is None:
            return None
        tau, intercept, _ = fit(points, memory, error)
        return None if tau <= 0 else measured(values, tau, intercept)[0] - memory

    # bracket, then bisect: the plain iteration oscillates and can diverge above about 5 uV
    high = smallest * (1 - 1e-6)
    low = -smallest
    for _ in range(BRACKETS):
        if (found := excess(low)) is None:
            return None
        if found > 0:
            break
        low *= 2
    else:
        return None
    memory = bisect(excess, low, high)
    if memory is None:
        return None
    return memory, error_for(memory)


def figures(values):
    found = {}
    if not values["bracket"]:
        return found
    good = {name: step for name, step in STEPS.items() if decided(values, name, step)}

    if {"p1mv", "m1mv"} <= good.keys():
        found["td_1mv_ns"] = max(values["td_p1mv"], values["td_m1mv"]) * 1e9
        if "growth_p1mv" in values and "growth_m1mv" in values:
            found["tau_growth_ps"] = max(values["growth_p1mv"], values["growth_m1mv"]) / math.log(10) * 1e12

    if len(good) < len(STEPS) or not all(f"td_{name}" in values and values.get(f"end_{name}")
                                         for name in ("after_low", "after_high")):
        return found
    points = [(step, values[f"td_{name}"]) for name, step in STEPS.items()]
    found_both = settled(values, points)
    if found_both is None:
        return found
    memory, error = found_both
    tau, intercept, stray = fit(points, memory, error)
    found["memory_uv"] = measured(values, tau, intercept)[0] * 1e6
    if memory >= MEMORY_SHARE * min(abs(step) for step in STEPS.values()):
        return found
    found["memory_fit_uv"] = memory * 1e6
    found["trip_error_uv"] = error * 1e6
    found["tau_stray_pct"] = stray / tau * 100
    if stray <= STRAY * tau:
        found["tau_ps"] = tau * 1e12
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        print("usage: python3 -m celregen.decision [LOG], or with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        values = read(path.read_text(errors="replace"))
    except OSError as error:
        print(f"celregen.decision: {error}", file=sys.stderr)
        return 2
    except LogError as error:
        print(f"celregen.decision: {path}: {error}", file=sys.stderr)
        return 2
    for name, value in figures(values).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
