import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from model import failure, law, margin

STYLE = {"tt": "k", "ss_cold": "tab:blue", "sf_cold": "tab:cyan", "fs_hot": "tab:orange", "ff_hot": "tab:red"}
SIZE = (5.0, 3.4)
DPI = 100


def rail_span(fitted):
    """From half the sampled span below the low code to half above the high code."""
    low = fitted["write"]["0"]["vssm0"]
    high = fitted["vssm_high"]
    rail = law.Law.from_dict(fitted["law"])
    first = max(low - 0.5 * (high - low), float(rail(rail.first)))
    last = min(high + 0.5 * (high - low), float(rail(rail.last)))
    return np.linspace(first, last, 200)


def finish(figure, axes, xlabel, ylabel, title, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw(params, folder):
    folder.mkdir(parents=True, exist_ok=True)

    # FAILURE PROBABILITY PER BIT
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, fitted in params["corners"].items():
        vssm = rail_span(fitted)
        error = fitted["vssm_error"]
        writes = [failure.sigma_count(margin.Line.from_dict(fitted["write"][value]), vssm,
                                      error["mean"], error["sigma"]) for value in "01"]
        write = failure.log10_sum(*[failure.log10_tail(n) for n in writes])
        hold = failure.log10_tail(failure.sigma_count(margin.Line.from_dict(fitted["hold"]), vssm,
                                                      error["mean"], error["sigma"]))
        axes.plot(1e3 * vssm, write, color=STYLE[corner], label=corner)
        axes.plot(1e3 * vssm, hold, color=STYLE[corner], linestyle="--")
    axes.axvline(1e3 * params["reference"], color="0.6", linewidth=0.8)
    finish(figure, axes, "VSSM (mV)", "log10 failures per bit", "Write (solid) and hold (dashed) failure, model", folder / "model_failure.png")

    # WRITE MARGIN
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, fitted in params["corners"].items():
        vssm = rail_span(fitted)
        lines = [margin.Line.from_dict(fitted["write"][value]) for value in "01"]
        line = min(lines, key=lambda candidate: float(candidate.mean(fitted["vssm_trim"])))
        mean = line.mean(vssm)
        sigma = line.sigma(vssm)
        axes.plot(1e3 * vssm, 1e3 * mean, color=STYLE[corner], label=corner)
        axes.fill_between(1e3 * vssm, 1e3 * (mean - 3 * sigma), 1e3 * (mean + 3 * sigma),
                          color=STYLE[corner], alpha=0.15, linewidth=0)
        axes.plot(1e3 * fitted["vssm_trim"], 1e3 * line.mean(fitted["vssm_trim"]), "o", color=STYLE[corner],
                  markersize=3)
    axes.axvline(1e3 * params["reference"], color="0.6", linewidth=0.8)
    finish(figure, axes, "VSSM (mV)", "write margin, lower value (mV)", "Mean and 3 sigma, model; dots at the trimmed code", folder / "model_write_margin.png")

    # VSSM AGAINST CODE
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, fitted in params["corners"].items():
        rail = law.Law.from_dict(fitted["law"])
        codes = np.arange(rail.first, rail.last + 1)
        axes.plot(codes, 1e3 * rail(codes), color=STYLE[corner], label=corner)
        axes.plot(fitted["trim_code"], 1e3 * fitted["vssm_trim"], "o", color=STYLE[corner], markersize=3)
    axes.axhline(1e3 * params["reference"], color="0.6", linewidth=0.8)
    finish(figure, axes, "code", "VSSM under the replica load (mV)", "Code law, model; dots at the trimmed code", folder / "model_vssm_code.png")
