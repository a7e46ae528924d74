"""Statistical checks of the fits, per arc and per class, with intervals from the measured data."""

import math

import numpy as np
from scipy.stats import beta, norm

from . import config, lognormal

# The delay class: the delay tables of every arc
DELAY_TABLES = ("cell_rise", "cell_fall")
INTERVAL = (2.5, 97.5)

# The separate lists' error comes from the spread between whole lists, so a check needs this many
LEAST_LISTS = 3

# g(sigma) = E[ln HD(exp(sigma Z))] is tabulated on this many lists of standard normal draws, and on
# this grid of sigma_ln, once per list length
TABLE_LISTS = 4000
TABLE_SIGMAS = np.linspace(0.0, 2.0, 801)
TABLE_SEED = 4101
WEIGHT_FLOOR = 1e-15


class CheckError(ValueError):
    pass


def harrell_davis_weights(count, probability):
    """Weights of the sorted sample in the Harrell-Davis estimate of one quantile."""
    a, b = probability * (count + 1), (1 - probability) * (count + 1)
    edges = np.arange(count + 1) / count
    return np.diff(beta.cdf(edges, a, b))


def harrell_davis(values, probability):
    """Harrell-Davis estimate of the quantile at probability, per row of a 2-D array or of one list."""
    values = np.sort(np.atleast_2d(np.asarray(values, dtype=float)), axis=1)
    return values @ harrell_davis_weights(values.shape[1], probability)


_TABLES = {}


def log_estimate_table(count, probability):
    """g(sigma_ln) on TABLE_SIGMAS: the mean of ln HD over lists of count draws of exp(sigma_ln Z)."""
    key = (count, probability)
    if key not in _TABLES:
        rng = np.random.default_rng(TABLE_SEED)
        normals = np.sort(rng.standard_normal((TABLE_LISTS, count)), axis=1)
        weights = harrell_davis_weights(count, probability)

        # Order statistics of negligible weight are left out, which keeps the table quick to build
        kept = weights > WEIGHT_FLOOR * weights.max()
        normals, weights = normals[:, kept], weights[kept]
        _TABLES[key] = np.array([np.mean(np.log(np.exp(sigma * normals) @ weights)) for sigma in TABLE_SIGMAS])
    return _TABLES[key]


def expected_log_estimate(mu_ln, sigma_ln, count, probability):
    """E[ln HD] of count draws of the log-normal (mu_ln, sigma_ln), which is mu_ln + g(sigma_ln)."""
    sigma_ln = np.asarray(sigma_ln, dtype=float)
    if np.any(sigma_ln > TABLE_SIGMAS[-1]) or np.any(sigma_ln < 0):
        raise CheckError(f"sigma_ln {sigma_ln.max()} lies outside the table of the estimator, 0 to "
                         f"{TABLE_SIGMAS[-1]}")
    return mu_ln + np.interp(sigma_ln, TABLE_SIGMAS, log_estimate_table(count, probability))


def fit_rows(values):
    """mu_ln and sigma_ln by equation 1 of every row of a 2-D array of samples."""
    values = np.atleast_2d(values)
    return lognormal.equation_one(values.mean(axis=1), values.std(axis=1, ddof=1))


def two_sided(interval, bound):
    low, high = interval
    if not (math.isfinite(low) and math.isfinite(high) and low <= high):
        raise CheckError(f"interval {interval} is not a finite interval")
    if -bound <= low and high <= bound:
        return "pass"
    if high < -bound or low > bound:
        return "fail"
    return "undecided"


def one_sided(interval, bound):
    low, high = interval
    if not (math.isfinite(low) and math.isfinite(high) and low <= high):
        raise CheckError(f"interval {interval} is not a finite interval")
    if high <= bound:
        return "pass"
    if low > bound:
        return "fail"
    return "undecided"


def checked(lists, what):
    """Sample lists as float arrays; a missing, short or garbled list fails with its name."""
    found = []
    for name, values in lists:
        try:
            values = lognormal.check_samples(values)
        except ValueError as error:
            raise CheckError(f"{what} {name}: {error}") from None
        found.append(values)
    return found


# Intervals from the measured data

def fit_picks(sizes, groups, draws, rng):
    """Rows drawn with replacement from each item's fit samples, alike for the items of one group.

    The arcs of one cell are measured on the same instances, so their fit samples are resampled together
    and the correlation between them stays in the class figures."""
    picks, shared = {}, {}
    for name in sorted(sizes):
        key = (groups.get(name, name), sizes[name])
        if key not in shared:
            shared[key] = rng.integers(0, sizes[name], size=(draws, sizes[name]))
        picks[name] = shared[key]
    return picks


def list_errors(residuals, draws, rng):
    """Errors of the list means, the lists' own noise estimate, and the Student's t scale, per draw.

    residuals holds each item's per-list figures less their mean (items by lists). Each draw makes a new
    set of lists as random mixtures of the measured residual vectors, which keeps their covariance across
    items. Multiplied by the scale sqrt((L - 1) / chi-square(L - 1)) of its draw, the error of one item's
    mean follows Student's t with L - 1 degrees of freedom about the measured spread."""
    items, count = residuals.shape
    if count < LEAST_LISTS:
        raise CheckError(f"{count} separate lists; the spread between whole lists needs at least {LEAST_LISTS}")
    scale = np.sqrt((count - 1) / rng.chisquare(count - 1, size=draws))
    mixing = rng.standard_normal((draws, count, count)) / math.sqrt(count - 1)
    made = np.einsum("il,dlm->dim", residuals, mixing)
    return made.mean(axis=2), made.var(axis=2, ddof=1) / count, scale


def reflected(observed, errors):
    """95% interval of a figure from the draws of its error: observed less the error's upper and lower points."""
    low, high = np.percentile(errors, INTERVAL)
    return [float(observed - high), float(observed - low)]


def class_figures(names, observed, residuals, fit_effects, bound, per_item, rng):
    """Class mean and mean square less noise with their intervals and verdicts, and each item's interval.

    observed holds one difference per item, residuals its per-list figures less their mean (items by
    lists) and fit_effects the change of the difference in each resample of the fit samples (items by
    draws). An item's noise is its lists' variance over L plus the variance of its fit effect."""
    draws = fit_effects.shape[1]
    fit_effects = fit_effects - fit_effects.mean(axis=1, keepdims=True)
    fit_noise = fit_effects.var(axis=1)
    noise = residuals.var(axis=1, ddof=1) / residuals.shape[1] + fit_noise
    made, made_noise, scale = list_errors(residuals, draws, rng)
    errors = made * scale[:, None] + fit_effects.T

    # The mean square's draws keep the measured spread, because its noise term carries that spread's own
    # error, and the Student's t scale would count it twice
    plain = made + fit_effects.T

    mean = float(observed.mean())
    square = float(np.mean(observed**2 - noise))
    square_errors = np.mean((observed + plain)**2 - made_noise - fit_noise, axis=1) - np.mean(observed**2)
    mean_interval = reflected(mean, errors.mean(axis=1))
    square_interval = reflected(square, square_errors)
    for number, name in enumerate(names):
        interval = reflected(float(observed[number]), errors[:, number])
        per_item[name].update({"noise": float(noise[number]), "interval": interval,
                               "verdict": two_sided(interval, bound)})
    return {"mean": mean, "mean_interval": mean_interval, "mean_verdict": two_sided(mean_interval, bound),
            "square": square, "square_interval": square_interval,
            "square_verdict": one_sided(square_interval, bound**2), "bound": bound, "items": per_item}


def list_count(lists, what):
    counts = {name: len(found) for name, found in lists.items()}
    if len(set(counts.values())) != 1:
        raise CheckError(f"{what}: items have unequal numbers of separate lists {sorted(set(counts.values()))}")
    return counts


# Independent seed check

def seed_check(items, bound, draws, seed, groups=None):
    """sigma_ln of each item from the fit samples and from the separate lists, as a class mean, a mean
    square and per item.

    items maps a name (arc and table) to its fit samples and its separate lists. The fit's error comes
    from resampling the fit samples and repeating equation 1, the lists' error from the spread of sigma_ln
    between whole lists."""
    if not items:
        raise CheckError("seed check: no arc of the delay class")
    names = sorted(items)
    groups = groups or {}
    rng = np.random.default_rng(seed)
    fits, lists = {}, {}
    for name in names:
        fit_values, separate = items[name]
        [fits[name]] = checked([(f"{name} fit samples", fit_values)], "seed check")
        lists[name] = checked([(f"{name} list {number + 1}", values) for number, values in enumerate(separate)],
                              "seed check")
    list_count(lists, "seed check")
    picks = fit_picks({name: fits[name].size for name in names}, groups, draws, rng)

    observed, residuals, effects, per_item = [], [], [], {}
    for name in names:
        _, sigma_fit = fit_rows(fits[name])
        _, sigma_pooled = fit_rows(np.concatenate(lists[name]))
        each = np.array([float(fit_rows(values)[1][0]) for values in lists[name]])
        difference = float(sigma_fit[0] - sigma_pooled[0])
        observed.append(difference)

        # The pooled lists' error from the spread of the lists, the fit's from its resamples
        residuals.append(-(each - each.mean()))
        effects.append(fit_rows(fits[name][picks[name]])[1])
        per_item[name] = {"sigma_ln": [float(sigma_fit[0]), float(sigma_pooled[0])], "difference": difference,
                          "samples": [int(fits[name].size), int(sum(values.size for values in lists[name]))],
                          "lists": len(lists[name])}
    return class_figures(names, np.array(observed), np.array(residuals), np.array(effects), bound, per_item, rng)


# Quantile check

def quantile_check(items, level, list_size, bound, draws, seed, groups=None):
    """Harrell-Davis at the level's probability on separate lists against its expected value under the fit.

    items maps a name to (fit samples, [separate lists]); a negative level is the early check. Each list
    is cut to list_size. The fit's error comes from resampling the fit samples and repeating equation 1,
    the lists' error from the spread between whole lists, and draws of the fitted log-normal give only
    the estimator's expected value."""
    if not items:
        raise CheckError("quantile check: no arc of the delay class")
    probability = float(norm.cdf(level))
    names = sorted(items)
    groups = groups or {}
    rng = np.random.default_rng(seed)
    fits, lists = {}, {}
    for name in names:
        fit_values, separate = items[name]
        [fits[name]] = checked([(f"{name} fit samples", fit_values)], "quantile check")
        found = checked([(f"{name} list {number + 1}", values) for number, values in enumerate(separate)],
                        "quantile check")
        if not found:
            raise CheckError(f"quantile check {name}: no separate list")
        short = [number + 1 for number, values in enumerate(found) if values.size < list_size]
        if short:
            raise CheckError(f"quantile check {name}: lists {short} hold fewer than {list_size} samples")
        lists[name] = np.array([values[:list_size] for values in found])
    list_count(lists, "quantile check")
    picks = fit_picks({name: fits[name].size for name in names}, groups, draws, rng)

    observed, residuals, effects, per_item = [], [], [], {}
    for name in names:
        mu, sigma = (float(value[0]) for value in fit_rows(fits[name]))
        estimates = np.log(harrell_davis(lists[name], probability))
        expected = float(expected_log_estimate(mu, sigma, list_size, probability))
        difference = float(np.mean(estimates) - expected)
        observed.append(difference)

        # The lists' error from their spread, the fit's from its resamples
        residuals.append(estimates - estimates.mean())
        mu_again, sigma_again = fit_rows(fits[name][picks[name]])
        effects.append(expected - expected_log_estimate(mu_again, sigma_again, list_size, probability))

        fitted_quantile = mu + level * sigma
        per_item[name] = {"mu_ln": mu, "sigma_ln": sigma, "fit_samples": int(fits[name].size),
                          "lists": len(lists[name]), "estimates": [float(value) for value in estimates],
                          "expected": expected, "difference": difference,
                          "plain": float(fitted_quantile - np.mean(estimates)),
                          "plain_bias": float(fitted_quantile - expected)}
    return class_figures(names, np.array(observed), np.array(residuals), np.array(effects), bound, per_item, rng)


# Counts that decide a correct log-normal

def decided_counts(sigmas, level, list_size, bound, draws, seed, fit_options, list_options):
    """The cheapest (fit samples, lists) at which a correct log-normal with these sigma_ln is decided as a
    pass by the quantile check, or None within the options. Cost counts samples."""
    probability = float(norm.cdf(level))
    candidates = sorted(((fit, lists) for fit in fit_options for lists in list_options if lists >= LEAST_LISTS),
                        key=lambda pair: (pair[0] + pair[1] * list_size, pair))
    for fit, lists in candidates:
        items = {}
        rng = np.random.default_rng(seed)
        for number, sigma in enumerate(sigmas):
            items[f"item {number}"] = (np.exp(sigma * rng.standard_normal(fit)),
                                       [np.exp(sigma * rng.standard_normal(list_size)) for _ in range(lists)])
        found = quantile_check(items, level, list_size, bound, draws, seed + 1)
        if null_decided(found, bound):
            return {"fit_samples": fit, "lists": lists, "probability": probability}
    return None


def decided_seed_counts(sigmas, list_size, bound, draws, seed, fit_options, list_options):
    """The cheapest (fit samples, lists) at which a correct log-normal with these sigma_ln is decided as a
    pass by the independent seed check, or None within the options."""
    candidates = sorted(((fit, lists) for fit in fit_options for lists in list_options if lists >= LEAST_LISTS),
                        key=lambda pair: (pair[0] + pair[1] * list_size, pair))
    for fit, lists in candidates:
        rng = np.random.default_rng(seed)
        items = {f"item {number}": (np.exp(sigma * rng.standard_normal(fit)),
                                    [np.exp(sigma * rng.standard_normal(list_size)) for _ in range(lists)])
                 for number, sigma in enumerate(sigmas)}
        if null_decided(seed_check(items, bound, draws, seed + 1), bound):
            return {"fit_samples": fit, "lists": lists}
    return None


def null_decided(found, bound):
    """Both class figures of a correct model decided, judged by the widths of their intervals about zero."""
    mean_low, mean_high = (value - found["mean"] for value in found["mean_interval"])
    square_high = found["square_interval"][1] - found["square"]
    return -bound <= mean_low and mean_high <= bound and square_high <= bound**2


# Tail score

def tail_score(values, level, fitted_quantile):
    """Skewness of ln(value), and the tail estimate at the level over the fitted quantile.

    The tail estimate fits a line to the top fifth of ln(value) against its normal scores and reads it at
    the level."""
    values = lognormal.check_samples(values)
    logs = np.sort(np.log(values))
    count = logs.size
    centred = logs - logs.mean()
    skewness = float(np.mean(centred**3) / np.mean(centred**2) ** 1.5) if np.any(centred) else 0.0
    scores = norm.ppf((np.arange(1, count + 1) - 0.5) / count)
    top = max(3, int(math.ceil(count / 5)))
    slope, intercept = np.polyfit(scores[-top:], logs[-top:], 1)
    tail = float(np.exp(intercept + slope * level))
    return {"skewness": skewness, "tail": tail, "ratio": tail / fitted_quantile, "top": top}


# The checks of one corner from the samples of its cells

SEED_BOUND = 0.05          # the specification's bound on both class figures, squared for the mean square
QUANTILE_BOUND = 0.05


def lists_of(samples, list_samples):
    """Per item (arc and delay table) the fit samples at the centre and the separate lists, whole lists of
    list_samples, which share no seed with the fit. Both checks take the same items."""
    centre = tuple(samples["centre"])
    found = {}
    for name, arc in samples["arcs"].items():
        if centre not in arc["points"]:
            raise CheckError(f"{name}: no samples at the centre {list(centre)}")
        point = arc["points"][centre]
        separate = samples.get("lists", {}).get(name)
        if separate is None:
            raise CheckError(f"{name}: no separate lists")
        shared = set(point["seeds"]) & set(separate["seeds"])
        if shared:
            raise CheckError(f"{name}: the separate lists share the seeds {sorted(shared)} with the fit")
        for table in DELAY_TABLES:
            values = np.asarray(point["tables"][table], dtype=float)
            item = f"{name} {table}"
            others = np.asarray(separate["tables"][table], dtype=float)
            if others.size % list_samples:
                raise CheckError(f"{item}: {others.size} separate samples are not whole lists of {list_samples}")
            found[item] = (values, list(others.reshape(-1, list_samples)))
    return found


def subset(items, names):
    return {name: items[name] for name in names}


def class_checks(items, groups, level, settings, seed):
    """The seed check and the quantile check at level of some items, with the counts that would decide a
    correct log-normal of their sigma_ln."""
    draws, size = settings["bootstrap_draws"], settings["list_samples"]
    found_seed = seed_check(items, SEED_BOUND, draws, seed, groups)
    found_quantile = quantile_check(items, level, size, QUANTILE_BOUND, draws, seed + 1, groups)
    fit_options = count_options(min(values[0].size for values in items.values()), settings["most_fit_samples"])
    list_options = [count for count in (LEAST_LISTS, *count_options(4, settings["most_lists"]))
                    if count <= settings["most_lists"]]
    sigmas = [item["sigma_ln"] for item in found_quantile["items"].values()]
    return {"seed": found_seed, "quantile": found_quantile,
            "counts": decided_counts(sigmas, level, size, QUANTILE_BOUND, draws, seed + 2, fit_options,
                                     list_options),
            "seed_counts": decided_seed_counts(sigmas, size, SEED_BOUND, draws, seed + 3, fit_options,
                                               list_options)}


def item_text(check, name, item):
    low, high = item["interval"]
    return f"{check} check {name} {item['difference']:+.4f}, 95% interval {low:+.4f} to {high:+.4f}"


def library_verdict(items, groups, owner, seed_found, quantile_found, level, settings, seed):
    """Cells that one yield-level library leaves out, and whether it is written.

    An arc whose own interval lies wholly outside the bound in the seed check or in this library's
    quantile check leaves its cell out. The class figures are then taken again over the items of the
    cells that remain; one that fails, or stays undecided where no count within the configured bound
    decides a correct log-normal, leaves the library unwritten."""
    left = {}
    label = "quantile" if level > 0 else "early quantile"
    for check, found in (("seed", seed_found), (label, quantile_found)):
        for name, item in found["items"].items():
            if item["verdict"] == "fail":
                left.setdefault(owner[name], []).append(item_text(check, name, item))
    remaining = [name for name in sorted(items) if owner[name] not in left]
    verdict = {"left_out": {cell: "; ".join(texts) for cell, texts in sorted(left.items())},
               "items": remaining}
    if not remaining:
        return {**verdict, "written": False, "reason": "every sampled cell is left out by its own arcs"}
    found = class_checks(subset(items, remaining), groups, level, settings, seed)
    verdict.update(found)
    blocking = []
    for check, name, counts in (("seed", "seed", found["seed_counts"]), ("quantile", label, found["counts"])):
        for figure, words in (("mean", "class mean"), ("square", "mean square")):
            state = found[check][f"{figure}_verdict"]
            low, high = found[check][f"{figure}_interval"]
            if state == "fail":
                blocking.append(f"the {name} check's {words} over the remaining arcs fails "
                                f"({found[check][figure]:.4g}, 95% interval {low:.4g} to {high:.4g})")
            elif state == "undecided" and counts is None:
                blocking.append(f"the {name} check's {words} over the remaining arcs is undecided "
                                f"({found[check][figure]:.4g}, 95% interval {low:.4g} to {high:.4g}) and no count "
                                "within the configured bound decides a correct log-normal")
    verdict["written"] = not blocking
    verdict["reason"] = "; ".join(blocking) if blocking else None
    return verdict


def corner_checks(cells, level, settings):
    """Per-arc and class checks of one corner, each yield-level library's verdict, and the tail scores.

    cells maps a cell name to its samples dict and its fit dict."""
    items, owner, tails = {}, {}, []
    for cell, (samples, fitted) in sorted(cells.items()):
        short = cell.removeprefix("sky130_fd_sc_hd__")
        for name, values in lists_of(samples, settings["list_samples"]).items():
            items[f"{short} {name}"] = values
            owner[f"{short} {name}"] = cell
        tails += tail_scores(short, samples, fitted, level)
    groups = dict(owner)
    seed = settings["bootstrap_seed"]
    draws, size = settings["bootstrap_draws"], settings["list_samples"]
    found_seed = seed_check(items, SEED_BOUND, draws, seed, groups)
    upper = quantile_check(items, level, size, QUANTILE_BOUND, draws, seed + 1, groups)
    early = quantile_check(items, -level, size, QUANTILE_BOUND, draws, seed + 2, groups)
    libraries = {config.level_name(level): library_verdict(items, groups, owner, found_seed, upper, level,
                                                           settings, seed + 10),
                 config.level_name(level, True): library_verdict(items, groups, owner, found_seed, early, -level,
                                                                 settings, seed + 20)}
    return {"seed": found_seed, "quantile": upper, "early": early, "libraries": libraries, "tails": tails,
            "level": level, "bounds": {"seed": SEED_BOUND, "quantile": QUANTILE_BOUND}}


def count_options(first, most):
    """first, twice first and so on, up to most."""
    found, value = [], first
    while value <= most:
        found.append(value)
        value *= 2
    return found


def tail_scores(cell, samples, fitted, level):
    """Tail score of every table of every arc at the centre, against the fitted quantile there."""
    centre = tuple(samples["centre"])
    scores = []
    for arc in fitted["arcs"]:
        name = f"{arc['related_pin']}->{arc['pin']}"
        point = next(point for point in arc["points"]
                     if (point["slew_index"], point["load_index"]) == centre)
        for table, entry in sorted(point["tables"].items()):
            values = np.asarray(samples["arcs"][name]["points"][centre]["tables"][table], dtype=float)
            quantile = next(value for key, value in entry["upper"].items() if math.isclose(float(key), level))
            scores.append({"cell": cell, "arc": name, "table": table, "samples": int(values.size),
                           "sigma_ln": entry["sigma_ln"], **tail_score(values, level, quantile)})
    return scores


def library_reasons(found, library):
    """{cell: reason} of the cells that a yield-level library of the corner may not hold, and the reason
    the whole library is not written or None."""
    verdict = found["libraries"].get(library)
    if verdict is None:
        raise CheckError(f"no verdict of the statistical checks for the library {library}")
    return {cell: f"the statistical checks miss at its own arcs, {text}" for cell, text in
            verdict["left_out"].items()}, (None if verdict["written"] else verdict["reason"])


def counts_text(counts):
    return (f"a correct log-normal is decided at {counts['fit_samples']} fit samples and {counts['lists']} lists"
            if counts else "no count within the configured bound decides a correct log-normal")


def open_items(corner, found):
    """Lines KEY: TEXT for every class figure of a yield-level library that did not pass, for the pending
    list."""
    lines = []
    for library, verdict in sorted(found["libraries"].items()):
        for check, counts in (("seed", "seed_counts"), ("quantile", "counts")):
            if check not in verdict:
                continue
            result = verdict[check]
            for figure in ("mean", "square"):
                state = result[f"{figure}_verdict"]
                if state == "pass":
                    continue
                low, high = result[f"{figure}_interval"]
                lines.append(f"{check}-check/{corner}/{library}/{figure}: {check} check {figure} "
                             f"{result[figure]:.5g} over {len(verdict['items'])} items, 95% interval {low:.5g} to "
                             f"{high:.5g}, {state}, {counts_text(verdict[counts])}")
    return lines


# Report

def interval_text(result, figure, digits=4):
    low, high = result[f"{figure}_interval"]
    return f"{result[figure]:.{digits}g} ({low:.{digits}g} to {high:.{digits}g})"


def item_cell(item):
    low, high = item["interval"]
    return f"{item['difference']:+.4f} ({low:+.4f} to {high:+.4f}) {item['verdict']}"


def corner_text(corner, found, level):
    seed, upper, early = found["seed"], found["quantile"], found["early"]
    lines = [f"## {corner}", "", "### Per arc", "",
             f"Each figure is in ln units with its 95% interval and verdict against {SEED_BOUND}.", "",
             "| item | sigma_ln, fit and lists | seed check | quantile check, n = " f"{level:g} | early check, n = "
             f"{-level:g} | plain difference | its bias |",
             "|---|---|---|---|---|---|---|"]
    for name in sorted(seed["items"]):
        fitted, pooled = seed["items"][name]["sigma_ln"]
        item = upper["items"][name]
        lines.append(f"| {name} | {fitted:.4f}, {pooled:.4f} | {item_cell(seed['items'][name])} | {item_cell(item)} "
                     f"| {item_cell(early['items'][name])} | {item['plain']:+.4f} | {item['plain_bias']:+.4f} |")
    for library, verdict in sorted(found["libraries"].items()):
        lines += ["", f"### Library {library}", ""]
        if verdict["left_out"]:
            lines += ["| cell left out | arcs outside the bound |", "|---|---|"]
            lines += [f"| {cell} | {text} |" for cell, text in verdict["left_out"].items()]
            lines.append("")
        else:
            lines += ["No arc lies wholly outside the bound.", ""]
        if "seed" not in verdict:
            lines.append("No item remains, so the library is not written.")
            continue
        lines += [f"Class figures over the {len(verdict['items'])} remaining items:", "",
                  "| check | class mean (95% interval) | verdict | mean square less noise (95% interval) | verdict |",
                  "|---|---|---|---|---|"]
        for check in ("seed", "quantile"):
            result = verdict[check]
            lines.append(f"| {'independent seed' if check == 'seed' else 'quantile'} | {interval_text(result, 'mean')} "
                         f"| {result['mean_verdict']} | {interval_text(result, 'square')} | {result['square_verdict']} |")
        lines += ["", f"For a correct log-normal with these sigma_ln, the quantile check: {counts_text(verdict['counts'])}; "
                  f"the seed check: {counts_text(verdict['seed_counts'])}. "
                  + ("The library is written." if verdict["written"] else f"The library is not written, because "
                     f"{verdict['reason']}.")]
    lines += ["", f"### Tail scores at the centre, n = {level:g}", "",
              "| cell | arc | table | samples | sigma_ln | skewness of ln | tail over fitted quantile |",
              "|---|---|---|---|---|---|---|"]
    for score in found["tails"]:
        lines.append(f"| {score['cell']} | {score['arc']} | {score['table']} | {score['samples']} | "
                     f"{score['sigma_ln']:.4f} | {score['skewness']:+.3f} | {score['ratio']:.4f} |")
    return "\n".join(lines) + "\n"


def report_text(sections, run):
    head = ["# Statistical checks", "",
            f"From the {run}.", "",
            "Both checks take their 95% interval from the measured data. The fit's error comes from resampling "
            "the fit samples with replacement and repeating equation 1, and the separate lists' error from the "
            "spread between whole lists with Student's t. Draws of the fitted log-normal give only the expected "
            "value of the Harrell-Davis estimator. A figure passes when its interval lies within "
            f"{SEED_BOUND} (the mean square within {SEED_BOUND}^2), fails when it lies outside, and is undecided "
            "otherwise.", "",
            "An arc whose own interval lies wholly outside the bound in the seed check, or in the quantile check "
            "of one library, leaves its cell out of that library. The class figures are then taken over the arcs "
            "that remain, and a library whose class figure fails, or stays undecided where no count within the "
            "configured bound decides a correct log-normal, is not written. The plain difference is the fitted "
            "n = 3 quantile less the mean Harrell-Davis estimate, with the bias that a correct fit gives it.", ""]
    return "\n".join(head) + "\n" + "\n".join(sections)
