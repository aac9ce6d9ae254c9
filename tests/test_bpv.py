# ---------------------------------------------------------------------------
#  test_bpv.py             BPV fit, merging, geometry law and carry rule
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import stats

from zevar.devices import bpv, models


# ===========================================================================
#  Sampling
# ===========================================================================

def test_pair_variance_is_twice_the_single_variance():
    # var([1, 2, 3, 4], ddof=1) = 5/3 by hand, so the pair variance is 10/3
    assert bpv.pair_variance([1.0, 2.0, 3.0, 4.0]) == pytest.approx(10 / 3, rel=1e-12)


def test_sampling_deviation_by_hand():
    # E sqrt(2/(n-1)) with n = 1001: 2 x sqrt(2/1000)
    assert bpv.sampling_deviation(2.0, 1001) == pytest.approx(2 * math.sqrt(0.002), rel=1e-12)


@pytest.mark.parametrize("samples, message", [
    ([1.0],                    "at least two instances"),
    ([1.0, float("nan"), 2.0], "value that is not a number"),
])
def test_garbled_samples_fail(samples, message):
    with pytest.raises(bpv.FitError, match=message):
        bpv.pair_variance(samples)


# ===========================================================================
#  Fit at one geometry
# ===========================================================================

def synthetic(points=40, seed=3):
    rng = np.random.default_rng(seed)
    squared = rng.uniform(0.1, 2.0, size=(points, 3)) ** 2
    truth = np.array([4e-3, 0.0, 2.5e-4])
    return squared, truth, squared @ truth


def test_fit_recovers_exact_variances_and_anova_adds_up():
    squared, truth, measured = synthetic()
    fit = bpv.fit_geometry(measured, squared, 1000, ["a", "b", "c"])
    assert fit.variances == pytest.approx(truth, rel=1e-6, abs=1e-12)
    anova = fit.anova
    assert anova["regression"]["degrees_of_freedom"] == 3
    assert anova["residual"]["degrees_of_freedom"] == 37
    assert anova["uncorrected_total"]["degrees_of_freedom"] == 40
    assert anova["regression"]["sum_of_squares"] + anova["residual"]["sum_of_squares"] == (
        pytest.approx(anova["uncorrected_total"]["sum_of_squares"], rel=1e-9))


def test_bound_holds_a_negative_variance_at_zero():
    squared, truth, measured = synthetic()
    measured = measured - 1e-5 * squared[:, 1]
    assert np.all(measured > 0)
    fit = bpv.fit_geometry(measured, squared, 1000, ["a", "b", "c"])
    assert fit.variances[1] == 0.0
    assert min(fit.variances) >= 0.0


def one_column_by_hand(measured, n):
    # One column s, weights w = 1/(E sqrt(2/(n-1))): the estimate is the
    # weighted least squares p = sum(w² s E)/sum(w² s²), with the residual
    # mean square MS = residual SS / (points - 1).
    s = np.array([1.0, 2.0, 3.0, 4.0])
    w = 1 / (measured * math.sqrt(2 / (n - 1)))
    p = (w ** 2 * s * measured).sum() / (w ** 2 * s * s).sum()
    ms = ((w * (measured - p * s)) ** 2).sum() / 3
    return s[:, None], p, ms, (w ** 2 * s * s).sum()


def test_standard_error_below_the_weights_is_not_scaled_down():
    # MS 0.26 here, so the error stays at the weights' own sqrt(1 / sum(w² s²))
    measured = np.array([1.1, 1.9, 3.2, 3.9])
    squared, p, ms, information = one_column_by_hand(measured, 101)
    assert ms < 1
    fit = bpv.fit_geometry(measured, squared, 101, ["only"])
    assert fit.variances[0] == pytest.approx(p, rel=1e-7)
    assert fit.errors[0] == pytest.approx(math.sqrt(1 / information), rel=1e-7)


def test_standard_error_above_the_weights_takes_the_mean_square():
    # MS 2.3 here, so the error is sqrt(MS / sum(w² s²))
    measured = np.array([1.3, 1.7, 3.4, 3.7])
    squared, p, ms, information = one_column_by_hand(measured, 101)
    assert ms > 1
    fit = bpv.fit_geometry(measured, squared, 101, ["only"])
    assert fit.errors[0] == pytest.approx(math.sqrt(ms / information), rel=1e-7)


def test_stated_error_is_the_greater_of_the_two_in_either_order():
    measured = np.array([1.1, 1.9, 3.2, 3.9])
    squared, p, ms, information = one_column_by_hand(measured, 101)
    own = math.sqrt(1 / information)
    larger = bpv.fit_geometry(measured, squared, 101, ["only"], resampled=[3 * own])
    smaller = bpv.fit_geometry(measured, squared, 101, ["only"], resampled=[own / 3])
    assert larger.errors[0] == pytest.approx(3 * own, rel=1e-12)
    assert smaller.errors[0] == pytest.approx(own, rel=1e-7)


@pytest.mark.parametrize("resampled", [[1.0, 2.0], [float("nan")]])
def test_garbled_resampled_errors_fail(resampled):
    measured = np.array([1.1, 1.9, 3.2, 3.9])
    squared, *_ = one_column_by_hand(measured, 101)
    with pytest.raises(bpv.FitError, match="resampled errors for 1 parameters"):
        bpv.fit_geometry(measured, squared, 101, ["only"], resampled=resampled)


# ===========================================================================
#  Resampled instances
# ===========================================================================

def device_draws(seed, instances=1000):
    # A synthetic device: 24 response points linear in three Gaussian
    # parameters of sigma 3, 1 and 0.5, every point from the same instances,
    # as in the kit's Monte Carlo. The pair variances are 2 sigma².
    rng = np.random.default_rng(seed)
    sensitivity = np.random.default_rng(11).uniform(0.2, 1.5, size=(24, 3))
    sensitivity[:12, 1] *= 0.2
    draws = rng.normal(size=(instances, 3)) * np.array([3.0, 1.0, 0.5])
    noise = rng.normal(scale=0.05, size=(instances, 24))
    return (draws @ sensitivity.T + noise).T, sensitivity ** 2


def test_stated_error_matches_the_spread_over_fresh_instances():
    # Truth: the spread of fits over 300 independent Monte Carlo runs of
    # the synthetic device. The stated error of one run must lie within a
    # factor of 1.5 of it for every parameter.
    names = ["first", "second", "third"]
    fits = []
    for seed in range(300):
        samples, squared = device_draws(1000 + seed)
        fits.append(bpv.solve(bpv.pair_variance(samples), squared, 1000, names))
    spread = np.std(fits, axis=0, ddof=1)
    samples, squared = device_draws(7)
    resampled = bpv.resampled_errors(samples, squared, names, 200, seed=5)
    fit = bpv.fit_geometry(bpv.pair_variance(samples), squared, 1000, names, resampled)
    ratio = np.asarray(fit.errors) / spread
    assert np.all((ratio > 1 / 1.5) & (ratio < 1.5)), ratio
    # the residual mean square alone states errors far below the spread
    mean_square = fit.anova["residual"]["mean_square"]
    assert np.all(np.sqrt(mean_square) * np.asarray(fit.asymptotic) < spread / 1.5)


def test_resampled_errors_repeat_with_their_seed():
    names = ["first", "second", "third"]
    samples, squared = device_draws(7, instances=200)
    one = bpv.resampled_errors(samples, squared, names, 20, seed=5)
    two = bpv.resampled_errors(samples, squared, names, 20, seed=5)
    other = bpv.resampled_errors(samples, squared, names, 20, seed=6)
    assert np.array_equal(one, two)
    assert not np.array_equal(one, other)


@pytest.mark.parametrize("rows, replicates, message", [
    (23, 20, "23 sample rows for 24 sensitivity rows"),
    (24, 1,  "at least two refits"),
])
def test_resampling_with_garbled_input_fails(rows, replicates, message):
    samples, squared = device_draws(7, instances=200)
    with pytest.raises(bpv.FitError, match=message):
        bpv.resampled_errors(samples[:rows], squared, ["a", "b", "c"], replicates, seed=5)


@pytest.mark.parametrize("change, message", [
    ("negative", "pair variance is not positive"),
    ("nan",      "variance or sensitivity is not a number"),
    ("shape",    "39 measured points for 40 sensitivity rows"),
    ("points",   "3 points cannot fit 3 parameters"),
])
def test_garbled_fit_input_fails(change, message):
    squared, truth, measured = synthetic()
    names = ["a", "b", "c"]
    if change == "negative":
        measured[4] = -1.0
    elif change == "nan":
        squared[2, 1] = float("nan")
    elif change == "shape":
        measured = measured[:-1]
    else:
        squared, measured = squared[:3], measured[:3]
    with pytest.raises(bpv.FitError, match=message):
        bpv.fit_geometry(measured, squared, 1000, names)


def test_zero_column_reaching_the_fit_fails():
    squared, truth, measured = synthetic()
    squared[:, 2] = 0.0
    with pytest.raises(bpv.FitError, match="zero sensitivity column c"):
        bpv.fit_geometry(measured, squared, 1000, ["a", "b", "c"])


def test_shares_by_hand():
    rows = bpv.shares([[1.0, 3.0]], [2.0, 1.0])
    assert rows[0] == pytest.approx([0.4, 0.6])


# ===========================================================================
#  Zero columns, correlation and merging
# ===========================================================================

def test_zero_column_just_past_the_floor():
    assert bpv.zero_columns([1e-9, 1.0001e-9], 1e-9) == [True, False]


def columns_at(cosine):
    return np.array([[1.0, cosine], [0.0, math.sqrt(1 - cosine ** 2)]])


def test_correlation_is_the_cosine_by_hand():
    matrix = bpv.column_correlation(columns_at(0.6))
    assert matrix[0][1] == pytest.approx(0.6, rel=1e-12)


@pytest.mark.parametrize("cosine, merged", [(0.9501, True), (0.9499, False)])
def test_merge_just_past_the_threshold(cosine, merged):
    matrix = bpv.column_correlation(columns_at(cosine))
    groups = bpv.merge_groups(["delvto", "toxe"], matrix, 0.95)
    assert groups == ([["delvto", "toxe"]] if merged else [["delvto"], ["toxe"]])


def test_merge_joins_the_first_leader_it_follows():
    correlation = np.array([[1.0, 0.2, 0.97],
                            [0.2, 1.0, 0.99],
                            [0.97, 0.99, 1.0]])
    assert bpv.merge_groups(["a", "b", "c"], correlation, 0.95) == [["a", "c"], ["b"]]


def test_equivalent_ratio_by_hand():
    assert bpv.equivalent_ratio([1.0, 2.0], [2.0, 4.0], [1.0, 1.0]) == pytest.approx(2.0)
    with pytest.raises(bpv.FitError, match="leading column of a merge is zero"):
        bpv.equivalent_ratio([0.0, 0.0], [1.0, 1.0], [1.0, 1.0])


# ===========================================================================
#  Carry rule
# ===========================================================================

@pytest.mark.parametrize("variance, share, carried", [
    (2.01, 0.0101, True),
    (1.99, 0.0101, False),
    (2.01, 0.0099, False),
])
def test_carry_rule_just_past_each_limit(variance, share, carried):
    assert bpv.carried([variance], [1.0], [share], 2.0, 0.01) is carried


@pytest.mark.parametrize("rows", [[[0.9, 0.1], [0.7, 0.3]], [[0.7, 0.3], [0.9, 0.1]]])
def test_share_left_out_takes_the_greatest_row_in_both_orders(rows):
    assert bpv.share_left_out(rows, [True, False]) == pytest.approx(0.3)
    assert bpv.share_left_out(rows, [True, True]) == 0.0


# ===========================================================================
#  Linearity screen
# ===========================================================================

def nodes(a, b, sigma):
    # f = a x + b x² at the three Gauss-Hermite nodes
    x = np.array([-bpv.SPREAD * sigma, 0.0, bpv.SPREAD * sigma])
    return a * x + b * x ** 2


def test_three_point_variance_of_a_quadratic_by_hand():
    # Var(a x + b x²) = a² s² + 2 b² s⁴ for x normal with sigma s, which is
    # 0.04 + 0.00005 for a 2, b 0.5 and s 0.1.
    assert bpv.three_point_variance(*nodes(2.0, 0.5, 0.1)) == pytest.approx(0.04005, rel=1e-12)
    assert bpv.three_point_variance(*nodes(2.0, 0.0, 0.1)) == pytest.approx(0.04, rel=1e-12)


def test_linearity_error_by_hand():
    # Handle one bends 1 to 1.2 and handle two stays at 3, so 0.2 / 4.
    errors = bpv.linearity_errors([[1.0, 3.0], [2.0, 2.0]], [[1.2, 3.0], [1.0, 2.0]])
    assert errors == pytest.approx([0.05, -0.25], rel=1e-12)


def test_linearity_screen_just_past_its_bound():
    kept = bpv.linearity_keep([0.0449, 0.0451, -0.0449, -0.0451], 0.045)
    assert kept.tolist() == [True, False, True, False]


@pytest.mark.parametrize("errors, index", [([0.01, -0.03], 1), ([-0.03, 0.01], 0),
                                           ([0.02, -0.02], 0)])
def test_worst_index_in_both_orders(errors, index):
    assert bpv.worst_index(errors) == index


@pytest.mark.parametrize("call, message", [
    (lambda: bpv.three_point_variance([1.0, float("nan")], [1.0, 1.0], [1.0, 1.0]),
     "response that is not a number"),
    (lambda: bpv.three_point_variance([1.0], [1.0, 1.0], [1.0, 1.0]), "differ in length"),
    (lambda: bpv.linearity_errors([[1.0, 2.0]], [[1.0]]), "differ in shape"),
    (lambda: bpv.linearity_errors([[0.0, 0.0]], [[0.1, 0.0]]), "no predicted variance"),
    (lambda: bpv.linearity_errors([[1.0, float("inf")]], [[1.0, 1.0]]),
     "linearity variance is not a number"),
    (lambda: bpv.linearity_keep([0.01, float("nan")], 0.045), "linearity error is not a number"),
    (lambda: bpv.worst_index([]), "no error to judge"),
    (lambda: bpv.worst_index([0.1, float("nan")]), "an error is not a number"),
])
def test_garbled_linearity_input_fails(call, message):
    with pytest.raises(bpv.FitError, match=message):
        call()


# ===========================================================================
#  Geometry law and F-test
# ===========================================================================

def test_law_and_device_model_by_hand():
    # law at two geometries by hand, base 1/(WL), a 0.1, b 0.2, c 0.05
    parameter = models.Parameter("Vfb", "delvto", "V", "1/(WL)", 2e-5, 0.1, 0.2, 0.05)
    for w, l, hand in [
        (1.0, 0.5,  1.0036224e-4),    # 2e-5 / 0.5 x (1.2 x 1.2 x 1.1)² = 2e-5 x 2 x 2.509056
        (0.5, 0.25, 1.20472576e-3),   # 2e-5 / 0.125 x (1.4 x 1.4 x 1.4)² = 2e-5 x 8 x 7.529536
    ]:
        law = bpv.law_value("1/(WL)", 2e-5, 0.1, 0.2, 0.05, w, l)
        assert law == pytest.approx(hand, rel=1e-12)
        assert parameter.variance(w, l) == pytest.approx(hand, rel=1e-12)


def test_f_test_just_past_the_threshold():
    alpha, points, full = 0.05, 7, 3
    critical = stats.f.ppf(1 - alpha, 1, points - full)
    full_residual = 4.0
    for factor, kept in ((1.000001, True), (0.999999, False)):
        reduced_residual = full_residual * (1 + factor * critical / (points - full))
        statistic, probability = bpv.f_test(reduced_residual, full_residual, points, full)
        assert statistic == pytest.approx(factor * critical, rel=1e-9)
        assert (probability < alpha) is kept


GEOMETRY = [(0.42, 0.15), (7.0, 4.0), (0.79, 0.29), (0.42, 0.29), (0.79, 0.15), (0.42, 4.0),
            (7.0, 0.15)]


def test_law_with_all_local_terms_is_recovered():
    w = [width for width, _ in GEOMETRY]
    l = [length for _, length in GEOMETRY]
    truth = bpv.law_value("1/(WL)", 1e-5, 0.0645, 0.254, 0.056, w, l)
    errors = truth * 0.02
    law = bpv.fit_law("1/(WL)", w, l, truth, errors, ["a", "b", "c"], 0.05)
    assert [decision.kept for decision in law.decisions] == [True, True, True]
    assert law.value(0.42, 0.15) == pytest.approx(truth[0], rel=1e-4)
    assert law.coefficient == pytest.approx(1e-5, rel=1e-3)


def test_law_of_a_plain_area_variance_keeps_no_term():
    w = [width for width, _ in GEOMETRY]
    l = [length for _, length in GEOMETRY]
    truth = bpv.law_value("1/(WL)", 2e-5, 0, 0, 0, w, l)
    noise = np.array([1.01, 0.99, 1.005, 0.995, 1.0, 1.01, 0.99])
    law = bpv.fit_law("1/(WL)", w, l, truth * noise, truth * 0.02, ["a", "b", "c"], 0.05)
    assert not any(decision.kept for decision in law.decisions)
    assert (law.a_um, law.b_um, law.c_um2) == (0.0, 0.0, 0.0)


def test_area_term_alone_by_hand():
    # With no local term the estimate is sum(v b / e²) / sum(b² / e²).
    w, l = [0.36, 0.42], [0.15, 0.18]
    v = np.array([3.0e-4, 2.0e-4])
    e = np.array([2e-5, 1e-5])
    base = 1 / (np.array(w) * np.array(l))
    expected = (v * base / e ** 2).sum() / (base ** 2 / e ** 2).sum()
    law = bpv.fit_law("1/(WL)", w, l, v, e, [], 0.05)
    assert law.decisions == []
    assert law.coefficient == pytest.approx(expected, rel=1e-6)


def test_tiny_variances_are_fitted_on_their_own_scale():
    w = [width for width, _ in GEOMETRY]
    l = [length for _, length in GEOMETRY]
    truth = bpv.law_value("1/(WL)", 3e-21, 0, 0, 0, w, l)
    law = bpv.fit_law("1/(WL)", w, l, truth, truth * 0.05, [], 0.05)
    assert law.coefficient == pytest.approx(3e-21, rel=1e-6)


@pytest.mark.parametrize("errors, base, terms, message", [
    ([0.0, 1.0], "1/(WL)", [],    "positive standard errors"),
    ([1.0, 1.0], "1/(W²)", [],    "unknown base scaling"),
    ([1.0, 1.0], "1/(WL)", ["d"], "unknown geometry term d"),
])
def test_garbled_law_input_fails(errors, base, terms, message):
    with pytest.raises(bpv.FitError, match=message):
        bpv.fit_law(base, [0.4, 0.5], [0.15, 0.2], [1.0, 2.0], errors, terms, 0.05)
