import math
from pathlib import Path

import pytest
from scipy.stats import norm

from celregen import noise

CASES = Path(__file__).parent / "cases"
LEVELS = [-450.0 + 150.0 * k for k in range(7)]


def expected(levels, centre, sigma, decisions=100):
    return [round(decisions * norm.cdf((level - centre) / sigma)) for level in levels]


def log(levels, ones, per=100, bracket=1):
    lines = [f"bracket = {bracket:e}", f"per = {per:e}", "cxn_ff = 2.0e+01", "cxp_ff = 2.0e+01"]
    lines += [f"level_{k} = {level:e}" for k, level in enumerate(levels)]
    lines += [f"ones_{k} = {count:e}" for k, count in enumerate(ones)]
    return "\n".join(lines) + "\n"


def test_a_known_s_curve_gives_its_sigma_and_centre():
    found = noise.figures(noise.read(log(LEVELS, expected(LEVELS, 50.0, 300.0))))
    assert found["vn_uv"] == pytest.approx(300.0, rel=0.01)
    assert found["vn_centre_uv"] == pytest.approx(50.0, abs=3.0)
    # seven levels of 100 decisions within 1.5 sigma give sigma an error of about 6.5 %
    assert found["vn_error_uv"] == pytest.approx(0.065 * 300.0, rel=0.1)


def test_levels_given_out_of_order_give_the_same_fit():
    ones = expected(LEVELS, -80.0, 250.0)
    order = [3, 0, 6, 1, 5, 2, 4]
    shuffled = noise.figures(noise.read(log([LEVELS[k] for k in order], [ones[k] for k in order])))
    assert shuffled == pytest.approx(noise.figures(noise.read(log(LEVELS, ones))))


@pytest.mark.parametrize("centre, printed", [(440.0, True), (460.0, False), (-440.0, True), (-460.0, False)])
def test_a_centre_just_inside_and_just_outside_the_levels(centre, printed):
    # the counts of a curve centred there; a centre beyond the last level is an extrapolation and prints no sigma
    ones = [100 * norm.cdf((level - centre) / 300.0) for level in LEVELS]
    result = noise.fit(LEVELS, ones, 100)
    assert (result is not None) == printed


def test_a_curve_with_no_step_prints_no_sigma():
    assert noise.figures(noise.read(log(LEVELS, [100] * 7))) == {}
    assert noise.figures(noise.read(log(LEVELS, [0] * 7))) == {}


def test_a_search_whose_range_ends_agree_prints_nothing():
    assert noise.figures(noise.read("bracket = 0.000000e+00\n")) == {}


@pytest.mark.parametrize("text, message", [
    ("", "no noise run"),
    (log(LEVELS, expected(LEVELS, 0.0, 300.0)).rsplit("ones_6", 1)[0], "no ones_6"),
    (log(LEVELS, expected(LEVELS, 0.0, 300.0)).replace("ones_2 = ", "ones_2 = x"), "not a number"),
    (log(LEVELS, expected(LEVELS, 0.0, 300.0)) + "per = 1e2\n", "printed twice"),
    (log(LEVELS, [1, 2, 3, 150, 5, 6, 7]), "outside 0 to 100"),
    (log(LEVELS, [1, 2, 3.5, 50, 60, 70, 80]), "not a whole number"),
    (log([0.0] * 7, [10, 20, 30, 40, 50, 60, 70]), "do not spread"),
])
def test_a_missing_truncated_or_garbled_log_fails(text, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.figures(noise.read(text))


def test_the_error_follows_the_spread_of_repeated_fits():
    # 80 seeded curves of 700 decisions: the printed error is the spread of sigma over them within 25 %
    import random
    generator = random.Random(7)
    fits = []
    for _ in range(80):
        ones = [sum(generator.random() < norm.cdf(level / 300.0) for _ in range(100)) for level in LEVELS]
        fits.append(noise.fit(LEVELS, ones, 100))
    sigmas = [entry["sigma"] for entry in fits]
    mean = sum(sigmas) / len(sigmas)
    spread = math.sqrt(sum((value - mean) ** 2 for value in sigmas) / len(sigmas))
    assert mean == pytest.approx(300.0, rel=0.03)
    assert sum(entry["error"] for entry in fits) / len(fits) == pytest.approx(spread, rel=0.25)



def test_the_bench_log_at_tt_gives_its_sigma_and_error():
    found = noise.figures(noise.read((CASES / "noise_rc_tt.txt").read_text()))
    assert found["vn_uv"] == pytest.approx(513.05, abs=0.01)
    assert found["vn_error_uv"] == pytest.approx(41.34, abs=0.01)
    assert -537.0 < found["vn_centre_uv"] < 512.0


@pytest.mark.parametrize("count, accepted", [(100, True), (101, False), (0, True), (-1, False)])
def test_a_count_just_inside_and_just_outside_its_decisions(count, accepted):
    ones = [count, 20, 40, 50, 60, 80, 90] if count <= 0 else [10, 20, 40, 50, 60, 80, count]
    text = log(LEVELS, ones)
    if accepted:
        assert noise.figures(noise.read(text))["vn_uv"] > 0
    else:
        with pytest.raises(noise.NoiseError, match="outside 0 to 100"):
            noise.figures(noise.read(text))


@pytest.mark.parametrize("count, accepted", [(40.009, True), (40.011, False)])
def test_a_count_just_inside_and_just_outside_a_whole_number(count, accepted):
    text = log(LEVELS, [10, 20, count, 50, 60, 80, 90])
    if accepted:
        assert "vn_uv" in noise.figures(noise.read(text))
    else:
        with pytest.raises(noise.NoiseError, match="not a whole number"):
            noise.figures(noise.read(text))


@pytest.mark.parametrize("per", [100.5, 0.0])
def test_a_count_of_decisions_that_is_not_one_fails(per):
    with pytest.raises(noise.NoiseError, match="not a count of decisions"):
        noise.figures(noise.read(log(LEVELS, [10, 20, 40, 50, 60, 80, 90], per=per)))


@pytest.mark.parametrize("case, message", [
    ("noise_short.txt", "no ones_0, ones_1"),
    ("noise_garbled.txt", "ones_2 is '4.2000O0e\\+01', not a number"),
    ("noise_twice.txt", "m5_open_pa is printed twice"),
])
def test_a_bench_log_cut_short_garbled_or_doubled_fails(case, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.figures(noise.read((CASES / case).read_text()))


def test_the_command_exits_non_zero_on_a_missing_or_garbled_log(tmp_path, capsys):
    assert noise.main([str(tmp_path / "absent.log")]) == 2
    assert noise.main([str(CASES / "noise_garbled.txt")]) == 2
    assert noise.main([str(CASES / "noise_rc_tt.txt")]) == 0
    assert "vn_uv = 513.05" in capsys.readouterr().out
