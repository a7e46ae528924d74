"""Statistical checks of the fits, each decided by a parametric bootstrap of the whole comparison."""

import math

import numpy as np
from scipy.stats import beta, norm

from . import lognormal

# The delay class: the delay tables of every arc
DELAY_TABLES = ("cell_rise", "cell_fall")
INTERVAL = (2.5, 97.5)

# g(sigma) = E[ln HD(exp(sigma Z))] is tabulated on this many lists of standard normal draws, and on
# this grid of sigma_ln, once per list length
TABLE_LISTS = 4000
TABLE_SIGMAS = np.linspace(0.0, 2.0, 801)
TABLE_SEED = 4101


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


def interval_of(observed, draws):
    """The observed figure plus the 2.5% and 97.5% points of the bootstrap draws about their mean."""
    low, high = np.percentile(draws - np.mean(draws), INTERVAL)
    return [float(observed + low), float(observed + high)]


def two_sided(interval, bound):
    low, high = interval
    if -bound <= low and high <= bound:
        return "pass"
    if high < -bound or low > bound:
        return "fail"
    return "undecided"


def one_sided(interval, bound):
    low, high = interval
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


# Independent seed check

def seed_check(items, bound, draws, seed):
    """sigma_ln of each item from two disjoint seed lists, as a class mean and a mean square.

    items maps a name (arc and table) to its two lists. The bootstrap draws both lists again from the
    log-normal fitted to both together, and repeats equation 1 on each."""
    if not items:
        raise CheckError("seed check: no arc of the delay class")
    names = sorted(items)
    rng = np.random.default_rng(seed)
    observed, simulated, per_item = [], [], {}
    for name in names:
        first, second = checked([(f"{name} list 1", items[name][0]), (f"{name} list 2", items[name][1])],
                                "seed check")
        _, sigma_first = fit_rows(first)
        _, sigma_second = fit_rows(second)
        mu, sigma = fit_rows(np.concatenate([first, second]))
        difference = float(sigma_first[0] - sigma_second[0])
        observed.append(difference)

        # Both lists drawn again from the joint fit
        again_first = np.exp(mu[0] + sigma[0] * rng.standard_normal((draws, first.size)))
        again_second = np.exp(mu[0] + sigma[0] * rng.standard_normal((draws, second.size)))
        simulated.append(fit_rows(again_first)[1] - fit_rows(again_second)[1])
        per_item[name] = {"sigma_ln": [float(sigma_first[0]), float(sigma_second[0])], "difference": difference,
                          "samples": [int(first.size), int(second.size)]}

    observed, simulated = np.array(observed), np.array(simulated)
    return class_figures(names, observed, simulated, bound, per_item)


def class_figures(names, observed, simulated, bound, per_item):
    """Class mean and mean square less sampling variance, each with its bootstrap interval and verdict.

    observed holds one difference per item, simulated the same per bootstrap draw (items by draws)."""
    variance = simulated.var(axis=1)
    mean = float(observed.mean())
    square = float(np.mean(observed**2 - variance))
    mean_draws = simulated.mean(axis=0)
    square_draws = np.mean(simulated**2 - variance[:, None], axis=0)
    mean_interval = interval_of(mean, mean_draws)
    square_interval = interval_of(square, square_draws)
    for name, value in zip(names, variance):
        per_item[name]["variance"] = float(value)
    return {"mean": mean, "mean_interval": mean_interval, "mean_verdict": two_sided(mean_interval, bound),
            "square": square, "square_interval": square_interval,
            "square_verdict": one_sided(square_interval, bound**2), "bound": bound, "items": per_item}


# Quantile check

def quantile_check(items, level, list_size, bound, draws, seed):
    """Harrell-Davis at the level's probability on separate lists against its expected value under the fit.

    items maps a name to (fit samples, [separate lists]). Each list is cut to list_size. The bootstrap
    draws the fit samples and the lists from the fitted log-normal, refits equation 1 and repeats the
    whole comparison, so that the fit's own error is in the interval."""
    if not items:
        raise CheckError("quantile check: no arc of the delay class")
    probability = float(norm.cdf(level))
    names = sorted(items)
    rng = np.random.default_rng(seed)
    observed, simulated, per_item = [], [], {}
    for name in names:
        fit_values, lists = items[name]
        [fit_values] = checked([(f"{name} fit samples", fit_values)], "quantile check")
        lists = checked([(f"{name} list {number + 1}", values) for number, values in enumerate(lists)],
                        "quantile check")
        if not lists:
            raise CheckError(f"quantile check {name}: no separate list")
        short = [number + 1 for number, values in enumerate(lists) if values.size < list_size]
        if short:
            raise CheckError(f"quantile check {name}: lists {short} hold fewer than {list_size} samples")
        lists = np.array([values[:list_size] for values in lists])
        mu, sigma = (float(value[0]) for value in fit_rows(fit_values))
        estimates = np.log(harrell_davis(lists, probability))
        expected = float(expected_log_estimate(mu, sigma, list_size, probability))
        difference = float(np.mean(estimates) - expected)
        observed.append(difference)

        # The whole comparison again on draws of the fitted log-normal
        fit_again = np.exp(mu + sigma * rng.standard_normal((draws, fit_values.size)))
        mu_again, sigma_again = fit_rows(fit_again)
        lists_again = np.exp(mu + sigma * rng.standard_normal((draws * len(lists), list_size)))
        estimates_again = np.log(harrell_davis(lists_again, probability)).reshape(draws, len(lists)).mean(axis=1)
        simulated.append(estimates_again - expected_log_estimate(mu_again, sigma_again, list_size, probability))

        fitted_quantile = mu + level * sigma
        per_item[name] = {"mu_ln": mu, "sigma_ln": sigma, "fit_samples": int(fit_values.size), "lists": len(lists),
                          "estimates": [float(value) for value in estimates], "expected": expected,
                          "difference": difference,
                          "plain": float(fitted_quantile - np.mean(estimates)),
                          "plain_bias": float(fitted_quantile - expected)}
    return class_figures(names, np.array(observed), np.array(simulated), bound, per_item)


# Counts that decide a correct log-normal

def decided_counts(sigmas, level, list_size, bound, draws, seed, fit_options, list_options):
    """The cheapest (fit samples, lists) at which a correct log-normal with these sigma_ln is decided as a
    pass by the quantile check, or None within the options. Cost counts samples."""
    probability = float(norm.cdf(level))
    candidates = sorted(((fit, lists) for fit in fit_options for lists in list_options),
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


def decided_seed_count(sigmas, bound, draws, seed, options):
    """The smallest list length at which a correct log-normal with these sigma_ln is decided as a pass by
    the independent seed check, or None within the options."""
    for count in sorted(options):
        rng = np.random.default_rng(seed)
        items = {f"item {number}": (np.exp(sigma * rng.standard_normal(count)),
                                    np.exp(sigma * rng.standard_normal(count)))
                 for number, sigma in enumerate(sigmas)}
        if null_decided(seed_check(items, bound, draws, seed + 1), bound):
            return count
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
    """Per item (arc and delay table) the two seed lists of the seed check, and the fit samples and separate
    lists of the quantile check.

    The seed check compares sigma_ln of the fit, from every seed list at the centre, with sigma_ln of the
    separate lists, which share no seed with it."""
    centre = tuple(samples["centre"])
    seed_items, quantile_items = {}, {}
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
            seed_items[item] = (values, others)
            quantile_items[item] = (values, list(others.reshape(-1, list_samples)))
    return seed_items, quantile_items


def corner_checks(cells, level, settings):
    """Both class checks, the counts a correct log-normal needs, and the tail scores of one corner.

    cells maps a cell name to its samples dict and its fit dict."""
    seed_items, quantile_items, tails = {}, {}, []
    for cell, (samples, fitted) in sorted(cells.items()):
        short = cell.removeprefix("sky130_fd_sc_hd__")
        found_seed, found_quantile = lists_of(samples, settings["list_samples"])
        seed_items.update({f"{short} {name}": values for name, values in found_seed.items()})
        quantile_items.update({f"{short} {name}": values for name, values in found_quantile.items()})
        tails += tail_scores(short, samples, fitted, level)
    seed = seed_check(seed_items, SEED_BOUND, settings["bootstrap_draws"], settings["bootstrap_seed"])
    quantile = quantile_check(quantile_items, level, settings["list_samples"], QUANTILE_BOUND,
                              settings["bootstrap_draws"], settings["bootstrap_seed"] + 1)
    sigmas = [item["sigma_ln"] for item in quantile["items"].values()]
    counts = decided_counts(sigmas, level, settings["list_samples"], QUANTILE_BOUND,
                            settings["bootstrap_draws"], settings["bootstrap_seed"] + 2,
                            count_options(samples_count(cells), settings["most_fit_samples"]),
                            count_options(1, settings["most_lists"]))
    seed_count = decided_seed_count([min(item["sigma_ln"]) for item in seed["items"].values()], SEED_BOUND,
                                    settings["bootstrap_draws"], settings["bootstrap_seed"] + 3,
                                    count_options(samples_count(cells), settings["most_fit_samples"]))
    return {"seed": seed, "quantile": quantile, "counts": counts, "seed_count": seed_count, "tails": tails,
            "bounds": {"seed": SEED_BOUND, "quantile": QUANTILE_BOUND}}


def samples_count(cells):
    return min(samples["instances"] for samples, _ in cells.values())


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


def open_items(corner, found):
    """Lines KEY: TEXT for every class figure that did not pass, for the pending list."""
    lines = []
    for check in ("seed", "quantile"):
        result = found[check]
        for figure in ("mean", "square"):
            verdict = result[f"{figure}_verdict"]
            if verdict == "pass":
                continue
            low, high = result[f"{figure}_interval"]
            text = (f"{check} check {figure} {result[figure]:.5g}, 95% interval {low:.5g} to {high:.5g}, {verdict}")
            if check == "quantile":
                counts = found["counts"]
                text += (", a correct log-normal is decided at {} fit samples and {} lists".format(
                    counts["fit_samples"], counts["lists"]) if counts else ", no count within the bound decides a "
                    "correct log-normal")
            else:
                count = found["seed_count"]
                text += (f", a correct log-normal is decided at {count} samples a list" if count else
                         ", no list length within the bound decides a correct log-normal")
            lines.append(f"{check}-check/{corner}/{figure}: {text}")
    return lines


# Report

def interval_text(result, figure, digits=4):
    low, high = result[f"{figure}_interval"]
    return f"{result[figure]:.{digits}g} ({low:.{digits}g} to {high:.{digits}g})"


def corner_text(corner, found, level):
    seed, quantile, counts = found["seed"], found["quantile"], found["counts"]
    lines = [f"## {corner}", "",
             "| check | class mean (95% interval) | verdict | mean square less noise (95% interval) | verdict |",
             "|---|---|---|---|---|",
             f"| independent seed | {interval_text(seed, 'mean')} | {seed['mean_verdict']} | "
             f"{interval_text(seed, 'square')} | {seed['square_verdict']} |",
             f"| quantile | {interval_text(quantile, 'mean')} | {quantile['mean_verdict']} | "
             f"{interval_text(quantile, 'square')} | {quantile['square_verdict']} |", ""]
    lines.append("A correct log-normal with the measured sigma_ln is decided by the quantile check at " +
                 (f"{counts['fit_samples']} fit samples and {counts['lists']} separate lists" if counts else
                  "no count within the configured bound") + ", and by the independent seed check at " +
                 (f"{found['seed_count']} samples a list." if found["seed_count"] else
                  "no list length within the bound."))
    lines += ["", "| item | sigma_ln, list 1 and 2 | ln HD less expected | plain difference | its bias |",
              "|---|---|---|---|---|"]
    for name in sorted(seed["items"]):
        first, second = seed["items"][name]["sigma_ln"]
        item = quantile["items"][name]
        lines.append(f"| {name} | {first:.4f}, {second:.4f} | {item['difference']:+.4f} | {item['plain']:+.4f} | "
                     f"{item['plain_bias']:+.4f} |")
    lines += ["", f"Tail scores at the centre, n = {level:g}:", "",
              "| cell | arc | table | samples | sigma_ln | skewness of ln | tail over fitted quantile |",
              "|---|---|---|---|---|---|---|"]
    for score in found["tails"]:
        lines.append(f"| {score['cell']} | {score['arc']} | {score['table']} | {score['samples']} | "
                     f"{score['sigma_ln']:.4f} | {score['skewness']:+.3f} | {score['ratio']:.4f} |")
    return "\n".join(lines) + "\n"


def report_text(sections, run):
    head = ["# Statistical checks", "",
            f"From the {run}. Each class figure is decided by a parametric bootstrap of the whole comparison, "
            f"fit included: it passes when its 95% interval lies within {SEED_BOUND} (the mean square within "
            f"{SEED_BOUND}^2), fails when it lies outside, and is undecided otherwise. The plain difference is the "
            "fitted n = 3 quantile less the mean Harrell-Davis estimate, in ln units, with the bias that a "
            "correct fit gives it.", ""]
    return "\n".join(head) + "\n" + "\n".join(sections)
