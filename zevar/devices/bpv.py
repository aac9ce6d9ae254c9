# ---------------------------------------------------------------------------
#  bpv.py                  back propagation of variance and geometry laws
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import lmfit
import numpy as np
from scipy import optimize, stats

from zevar.devices.models import BASE_SCALINGS, law_shape

LAW_TERMS = ("a", "b", "c")


class FitError(RuntimeError):
    pass


# ===========================================================================
#  Sampling
# ===========================================================================

def pair_variance(samples):
    # twice the single-device variance
    samples = np.asarray(samples, dtype=float)
    if samples.shape[-1] < 2:
        raise FitError("a variance needs at least two instances")
    if not np.all(np.isfinite(samples)):
        raise FitError("a response holds a value that is not a number")
    return 2.0 * np.var(samples, axis=-1, ddof=1)


def sampling_deviation(pair_variances, instances):
    # E sqrt(2/(n-1)) for n samples
    return np.asarray(pair_variances, dtype=float) * math.sqrt(2.0 / (instances - 1))


# ===========================================================================
#  Columns: zero check, correlation, merging
# ===========================================================================

def zero_columns(changes, floor):
    # zero at or under floor
    return [float(change) <= floor for change in changes]


def column_correlation(columns):
    # Uncentred correlation (cosine of the angle) of the weighted squared
    # sensitivity columns: E = S P has no intercept, so this is the
    # collinearity that the fit sees (Drennan §5.3.1).
    columns = np.asarray(columns, dtype=float)
    norms = np.sqrt((columns ** 2).sum(axis=0))
    count = columns.shape[1]
    result = np.eye(count)
    for i in range(count):
        for j in range(i + 1, count):
            if norms[i] == 0 or norms[j] == 0:
                value = 0.0
            else:
                value = float(columns[:, i] @ columns[:, j] / (norms[i] * norms[j]))
            result[i, j] = result[j, i] = value
    return result


def merge_groups(names, correlation, threshold):
    # join the first close leader
    groups = []
    for position, name in enumerate(names):
        for group in groups:
            leader = names.index(group[0])
            if correlation[leader][position] > threshold:
                group.append(name)
                break
        else:
            groups.append([name])
    return groups


def equivalent_ratio(leader_squared, member_squared, weights):
    # least-squares g, member over leader
    leader = np.asarray(leader_squared, float) * np.asarray(weights, float)
    member = np.asarray(member_squared, float) * np.asarray(weights, float)
    denominator = float(leader @ leader)
    if denominator <= 0:
        raise FitError("the leading column of a merge is zero")
    return float(leader @ member) / denominator


# ===========================================================================
#  Fit at one geometry
# ===========================================================================

@dataclass
class GeometryFit:
    names: list             # parameter names, columns of the fit
    variances: list         # pair variances, unit² of the parameter
    errors: list            # stated standard errors, the larger of the two below
    asymptotic: list        # from the weights, scaled up by a residual mean square over one
    resampled: list         # spread of refits over instances drawn again, or zeros
    anova: dict             # rows of the ANOVA table
    condition: float        # condition number of the scaled design matrix
    weights: list           # 1 / sampling standard deviation of each point
    predicted: list         # fitted pair variances of the responses

    def value(self, name):
        # variance and standard error
        index = self.names.index(name)
        return self.variances[index], self.errors[index]


def _weighted_design(measured, squared, instances, names):
    # weighted points, unit columns
    weights = 1.0 / sampling_deviation(measured, instances)
    design = squared * weights[:, None]
    norms = np.sqrt((design ** 2).sum(axis=0))
    if np.any(norms == 0):
        zero = [name for name, norm in zip(names, norms) if norm == 0]
        raise FitError(f"zero sensitivity column {', '.join(zero)} reached the fit")
    return weights, design / norms, measured * weights, norms


def _check_fit_input(measured, squared):
    rows, count = squared.shape
    if measured.shape != (rows,):
        raise FitError(f"{measured.shape[0]} measured points for {rows} sensitivity rows")
    if rows <= count:
        raise FitError(f"{rows} points cannot fit {count} parameters")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(squared))):
        raise FitError("a measured variance or sensitivity is not a number")
    if np.any(measured <= 0):
        raise FitError("a measured pair variance is not positive")


def fit_geometry(measured, squared, instances, names, resampled=None):
    # bounded Levenberg-Marquardt, Drennan Eq. 3.23
    measured = np.asarray(measured, dtype=float)
    squared = np.asarray(squared, dtype=float)
    _check_fit_input(measured, squared)
    rows, count = squared.shape
    weights, scaled, target, norms = _weighted_design(measured, squared, instances, names)

    # start at non-negative least squares
    start, _ = optimize.nnls(scaled, target)
    parameters = lmfit.Parameters()
    for index in range(count):
        parameters.add(f"p{index}", value=float(start[index]), min=0.0)

    def residual(values):
        trial = np.array([values[f"p{index}"].value for index in range(count)])
        return scaled @ trial - target

    result = lmfit.minimize(residual, parameters, method="leastsq")
    if not result.success:
        raise FitError(f"Levenberg-Marquardt did not converge: {result.message}")
    solution = np.array([result.params[f"p{index}"].value for index in range(count)])
    fitted = scaled @ solution

    # analysis of variance
    residual_sum = float(((target - fitted) ** 2).sum())
    regression_sum = float((fitted ** 2).sum())
    total_sum = float((target ** 2).sum())
    freedom = rows - count
    mean_square = residual_sum / freedom

    # The weights are absolute sampling variances, so the covariance is never
    # scaled below them. Every bias shares the same instances, and their
    # common sampling error never shows in the residuals, so the stated error
    # is the larger of this and the spread of refits over resampled instances.
    information = scaled.T @ scaled
    covariance = max(1.0, mean_square) * np.linalg.pinv(information)
    asymptotic = np.sqrt(np.clip(np.diag(covariance), 0.0, None)) / norms
    if resampled is None:
        resampled = np.zeros(count)
    resampled = np.asarray(resampled, dtype=float)
    if resampled.shape != (count,) or not np.all(np.isfinite(resampled)):
        raise FitError(f"{resampled.size} resampled errors for {count} parameters")
    errors = np.maximum(asymptotic, resampled)
    singular = np.linalg.svd(scaled, compute_uv=False)
    condition = float(singular[0] / singular[-1]) if singular[-1] > 0 else math.inf

    anova = {
        "regression":        {"degrees_of_freedom": count, "sum_of_squares": regression_sum,
                              "mean_square": regression_sum / count},
        "residual":          {"degrees_of_freedom": freedom, "sum_of_squares": residual_sum,
                              "mean_square": mean_square},
        "uncorrected_total": {"degrees_of_freedom": rows, "sum_of_squares": total_sum},
        "f_ratio":           (regression_sum / count) / mean_square if mean_square > 0
                             else math.inf,
    }
    return GeometryFit(names=list(names), variances=list(solution / norms), errors=list(errors),
                       asymptotic=list(asymptotic), resampled=list(resampled), anova=anova,
                       condition=condition, weights=list(weights),
                       predicted=list(fitted / weights))


# ===========================================================================
#  Resampled instances
# ===========================================================================

def solve(measured, squared, instances, names):
    # The fit's estimate without its statistics: weighted non-negative least
    # squares, which is where the bounded Levenberg-Marquardt fit ends.
    measured = np.asarray(measured, dtype=float)
    squared = np.asarray(squared, dtype=float)
    _check_fit_input(measured, squared)
    _, scaled, target, norms = _weighted_design(measured, squared, instances, names)
    solution, _ = optimize.nnls(scaled, target)
    return solution / norms


def resampled_errors(samples, squared, names, replicates, seed):
    # Standard deviation of the fitted variances over refits on instances
    # drawn again with replacement. samples holds one row a response point
    # and one column an instance, so every point of a refit shares its draw.
    samples = np.asarray(samples, dtype=float)
    squared = np.asarray(squared, dtype=float)
    if samples.ndim != 2 or samples.shape[0] != squared.shape[0]:
        raise FitError(f"{samples.shape[0] if samples.ndim == 2 else 0} sample rows for "
                       f"{squared.shape[0]} sensitivity rows")
    if replicates < 2:
        raise FitError("a resampled error needs at least two refits")
    instances = samples.shape[1]
    generator = np.random.default_rng(seed)
    fits = np.empty((replicates, squared.shape[1]))
    for replicate in range(replicates):
        chosen = generator.integers(0, instances, size=instances)
        fits[replicate] = solve(pair_variance(samples[:, chosen]), squared, instances, names)
    return fits.std(axis=0, ddof=1)


def shares(squared, variances):
    # shares of each point's variance
    squared = np.asarray(squared, dtype=float)
    parts = squared * np.asarray(variances, dtype=float)[None, :]
    totals = parts.sum(axis=1)
    if np.any(totals <= 0):
        raise FitError("a point has no predicted variance")
    return parts / totals[:, None]


# ===========================================================================
#  Linearity screen
# ===========================================================================

SPREAD = math.sqrt(3.0)     # outer node of the three-point Gauss-Hermite rule, in sigma


def three_point_variance(down, nominal, up):
    # Variance of a response to a Gaussian handle by the three-point
    # Gauss-Hermite rule, with nodes at -sqrt(3), 0 and +sqrt(3) sigma and
    # weights 1/6, 2/3 and 1/6. It is exact for a response of second order.
    down, nominal, up = (np.asarray(values, dtype=float) for values in (down, nominal, up))
    if not (down.shape == nominal.shape == up.shape):
        raise FitError("the three nodes of a linearity step differ in length")
    if not (np.all(np.isfinite(down)) and np.all(np.isfinite(nominal))
            and np.all(np.isfinite(up))):
        raise FitError("a linearity step holds a response that is not a number")
    rise, fall = up - nominal, down - nominal
    return (rise ** 2 + fall ** 2) / 6.0 - ((rise + fall) / 6.0) ** 2


def linearity_errors(linear, nonlinear):
    # The stepped handles' variance beyond their linear terms, over the
    # linear variance of all. A handle not stepped has one column in both.
    linear = np.asarray(linear, dtype=float)
    nonlinear = np.asarray(nonlinear, dtype=float)
    if linear.shape != nonlinear.shape or linear.ndim != 2:
        raise FitError("linear and stepped variances differ in shape")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(nonlinear))):
        raise FitError("a linearity variance is not a number")
    totals = linear.sum(axis=1)
    if np.any(totals <= 0):
        raise FitError("a point has no predicted variance")
    return (nonlinear - linear).sum(axis=1) / totals


def linearity_keep(errors, bound):
    # points within the bound
    errors = np.asarray(errors, dtype=float)
    if not np.all(np.isfinite(errors)):
        raise FitError("a linearity error is not a number")
    return np.abs(errors) <= bound


def worst_index(errors):
    # largest magnitude, first wins
    errors = [float(error) for error in errors]
    if not errors:
        raise FitError("no error to judge")
    if not all(math.isfinite(error) for error in errors):
        raise FitError("an error is not a number")
    return max(range(len(errors)), key=lambda index: (abs(errors[index]), -index))


# ===========================================================================
#  Carry rule
# ===========================================================================

def carried(variances, errors, share_rows, errors_needed, share_needed):
    # significant and visible somewhere
    significant = any(variance > errors_needed * error
                      for variance, error in zip(variances, errors))
    visible = any(float(share) >= share_needed for share in share_rows)
    return significant and visible


def share_left_out(share_matrix, kept):
    # greatest share left out
    share_matrix = np.asarray(share_matrix, dtype=float)
    left = [index for index in range(share_matrix.shape[1]) if not kept[index]]
    if not left:
        return 0.0
    return float(share_matrix[:, left].sum(axis=1).max())


# ===========================================================================
#  Geometry law
# ===========================================================================

def law_value(base, coefficient, a_um, b_um, c_um2, w_um, l_um):
    w_um = np.asarray(w_um, dtype=float)
    l_um = np.asarray(l_um, dtype=float)
    return coefficient * BASE_SCALINGS[base](w_um, l_um) * law_shape(w_um, l_um, a_um, b_um, c_um2)


def f_test(reduced_residual, full_residual, points, parameters_full, added=1):
    # F and upper-tail probability
    freedom = points - parameters_full
    if freedom <= 0:
        return math.inf, 1.0
    if full_residual <= 0:
        return math.inf, 0.0
    statistic = ((reduced_residual - full_residual) / added) / (full_residual / freedom)
    if statistic <= 0:
        return statistic, 1.0
    return statistic, float(stats.f.sf(statistic, added, freedom))


@dataclass
class Decision:
    term: str
    f_value: float
    p_value: float
    kept: bool


@dataclass
class Law:
    base: str
    coefficient: float
    a_um: float
    b_um: float
    c_um2: float
    decisions: list
    residual: float         # weighted residual sum of squares
    points: int

    def value(self, w_um, l_um):
        return law_value(self.base, self.coefficient, self.a_um, self.b_um, self.c_um2, w_um, l_um)


def _fit_terms(base, widths, lengths, variances, errors, terms, previous=None):
    # Weighted fit of the law with the given local terms. Terms kept before
    # start from their last values and a new term from a few values, because
    # the shape terms make the problem non-linear.
    scaling = BASE_SCALINGS[base](widths, lengths)
    previous = previous or {}
    start_coefficient = previous.get(
        "coefficient",
        float(np.sum(variances / scaling / errors ** 2) / np.sum(1 / errors ** 2)))
    new = [term for term in terms if term not in previous]
    starts = [0.01, 0.1, 1.0] if new else [None]
    best = None
    for start in starts:
        parameters = lmfit.Parameters()
        parameters.add("coefficient", value=max(start_coefficient, 1e-300), min=0.0)
        for name in LAW_TERMS:
            if name in terms:
                value = start if name in new else previous[name]
                parameters.add(name, value=value, min=0.0)
            else:
                parameters.add(name, value=0.0, vary=False)

        def residual(values):
            model = law_value(base, values["coefficient"].value, values["a"].value,
                              values["b"].value, values["c"].value, widths, lengths)
            return (model - variances) / errors

        result = lmfit.minimize(residual, parameters, method="leastsq")
        residual_sum = float((residual(result.params) ** 2).sum())
        if best is None or residual_sum < best[0]:
            best = (residual_sum, {name: result.params[name].value
                                   for name in ("coefficient", *LAW_TERMS)})
    return best


def fit_law(base, w_um, l_um, variances, errors, terms, alpha):
    # Backward elimination: from the law with every term, the term whose
    # F-test supports it least is dropped while its probability is not
    # below alpha. The local terms act together, so adding them one at a
    # time can miss a law that needs all three.
    widths = np.asarray(w_um, dtype=float)
    lengths = np.asarray(l_um, dtype=float)
    variances = np.asarray(variances, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if (np.any(errors <= 0) or not np.all(np.isfinite(errors))
            or not np.all(np.isfinite(variances))):
        raise FitError("a geometry law needs finite variances and positive standard errors")
    if base not in BASE_SCALINGS:
        raise FitError(f"unknown base scaling {base}")
    for term in terms:
        if term not in LAW_TERMS:
            raise FitError(f"unknown geometry term {term}")

    # variances of 1e-21 m² stall the fit, so it runs on a scale of order one
    scale = float(max(np.max(np.abs(variances)), np.max(errors)))
    variances, errors = variances / scale, errors / scale

    # backward elimination
    kept = [term for term in LAW_TERMS if term in terms]
    residual, values = _fit_terms(base, widths, lengths, variances, errors, kept)
    decisions = []
    while kept:
        trials = []
        for term in kept:
            reduced = [other for other in kept if other != term]
            previous = {"coefficient": values["coefficient"],
                        **{name: values[name] for name in reduced}}
            trial_residual, trial_values = _fit_terms(base, widths, lengths, variances, errors,
                                                     reduced, previous)
            statistic, probability = f_test(trial_residual, residual, len(variances),
                                            len(kept) + 1)
            trials.append((probability, term, statistic, trial_residual, trial_values))
        probability, term, statistic, trial_residual, trial_values = max(
            trials, key=lambda trial: (trial[0], -LAW_TERMS.index(trial[1])))
        if probability < alpha:
            decisions += [Decision(trial[1], trial[2], trial[0], True) for trial in trials]
            break
        decisions.append(Decision(term, statistic, probability, False))
        kept.remove(term)
        residual, values = trial_residual, trial_values
    return Law(base=base, coefficient=values["coefficient"] * scale, a_um=values["a"],
               b_um=values["b"], c_um2=values["c"], decisions=decisions, residual=residual,
               points=len(variances))
