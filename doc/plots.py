# ----------------------------------------------------------------------------
# plots.py
# Datasheet curves from a sign-off run's bench folders
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import cosim  # noqa: E402
import measure  # noqa: E402
import plot_records as records  # noqa: E402

SPEC_FOLDER = ROOT / "build/signoff/fesga/spec"
CONFIG      = ROOT / "signoff/fesga.toml"
VDD         = 1.8
SIZE        = (6.4, 3.6)
DPI         = 100

GAUGE_SPAN  = (3600.0, 4400.0)   # Ohm
FIELDS_UT   = (0.0, 5.0, 10.0, 15.0, 20.0)
BENCH_MARKS = {"system": "s", "model": "o"}


# ---------------------------------------------------------------- common
def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def finish(figure, target, label):
    figure.text(0.01, 0.01, f"run: {label}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target)
    plt.close(figure)
    print(f"plots: wrote {relative(target)}")


# ---------------------------------------------------------------- system bench
def system_curve(run, target, label=None):
    data = measure.drop_repeated_times(measure.read_wrdata(
        records.need(Path(run) / "cosim.dat", "system waveform")))
    t = data["time"]
    edges = measure.crossings(t, data["v(osc_out)"], VDD / 2, "rise")
    valid = measure.crossings(t, data["v(a_valid)"], VDD / 2, "rise")
    counts = [measure.decode_count(cosim.word(data, "a_result", moment + 5e-9, 16, VDD))
              for moment in valid]

    figure, upper = plt.subplots(figsize=SIZE, dpi=DPI)
    upper.plot(edges[1:] * 1e6, 1e-6 / np.diff(edges), lw=0.6, color="tab:blue")
    upper.set_xlabel("time (us)")
    upper.set_ylabel("osc_out frequency (MHz)", color="tab:blue")
    lower = upper.twinx()
    lower.step(valid * 1e6, counts, where="post", color="tab:red")
    lower.set_ylabel("result (counts)", color="tab:red")
    upper.set_title(f"System bench at tt, +-10 % gauge steps ({records.source(run)})")
    finish(figure, target, label or relative(run))


# ---------------------------------------------------------------- interpolator
def tdc_curve(run, target, label=None):
    channels = records.read_params(run)["channels"]

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for channel, fit in enumerate(channels):
        axis.plot(fit["phases"], fit["codes"], "o", ms=4, label=f"channel {channel}")
    axis.set_xlabel("act_clk fall to capturing osc_out edge (periods)")
    axis.set_ylabel("code")
    axis.set_title(f"Interpolator transfer at tt, model bench sweep ({records.source(run)})")
    axis.legend()
    finish(figure, target, label or relative(run))


# ---------------------------------------------------------------- frequency against gauge
def freq_curve(benches, target, label=None):
    import oscillator

    merged = records.merged_freq(benches)
    span = np.linspace(*GAUGE_SPAN, 81)
    runs = [run for record in merged.values() for run in record["runs"]]

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for index, (corner, record) in enumerate(merged.items()):
        colour = f"C{index}"
        ohms = tuple(sorted({ohm for ohm, _, _ in record["points"]}))
        osc = oscillator.fit([[ohm, record["temp"], hz] for ohm, hz, _ in record["points"]],
                             record["temp"], ohms, with_temp=False)
        axis.plot(span / 1e3, oscillator.frequency(osc, span, record["temp"]) / 1e6,
                  color=colour, lw=1, label=corner)
        for ohm, hz, bench in record["points"]:
            axis.plot(ohm / 1e3, hz / 1e6, BENCH_MARKS.get(bench, "^"), color=colour, ms=4,
                      mfc="none")

    for bench in benches:
        name = Path(bench).name
        axis.plot([], [], BENCH_MARKS.get(name, "^"), color="0.3", mfc="none", label=f"{name} bench")
    axis.set_xlabel("gauge resistance (kOhm)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Oscillator frequency against gauge, model fit and block runs "
                   f"({records.sources(runs)})", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    finish(figure, target, label or ", ".join(relative(bench) for bench in benches))


# ---------------------------------------------------------------- model count against field
def field_counts(params, fields_ut):
    """Latched 1 s counts of the model's replay at each peak field."""
    import figures
    import oscillator
    import reference

    per_tesla = reference.chain(show=False)["gauge_change_pct"] / 100 / reference.FIELD
    osc = oscillator.fit(params["freq"], params["temp"])
    act_freq = 2 * figures.RESONANCE

    def still(t):
        return np.zeros_like(t)

    counts = []
    for field in fields_ut:
        peak = per_tesla * field * 1e-6
        counts.append(figures.window_count(
            params, osc, act_freq, lambda t, peak=peak: -peak * np.sin(math.pi * act_freq * t),
            still, figures._channels(params),
            chop=figures.chop_of(params, params.get("chop_edges", figures.CHOP_EDGES))))
    return np.array(counts)


def model_count_curve(bench, target, label=None):
    import figures
    import oscillator
    import reference

    runs = records.corner_folders(bench)
    corners = {run.name: records.read_params(run) for run in runs}
    if "tt" not in corners:
        raise SystemExit(f"plots: model bench {bench} has no tt record")

    # The worst corner is the one with the lowest count for the reference
    # chain's 1 mT, the sensitivity row's case.
    reference_ut = reference.FIELD * 1e6
    sensitivity = {corner: field_counts(params, [reference_ut])[0]
                   for corner, params in corners.items()}
    worst = min(sensitivity, key=sensitivity.get)
    shown = ["tt"] if worst == "tt" else ["tt", worst]

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    fields = np.array(FIELDS_UT)
    for index, corner in enumerate(shown):
        params = corners[corner]
        counts = field_counts(params, fields)
        osc = oscillator.fit(params["freq"], params["temp"])
        f0 = oscillator.frequency(osc, oscillator.NOMINAL, params["temp"])
        noise = 2 / math.pi * f0 * params["y_8k6"] * math.sqrt(figures.WINDOW)
        name = f"{corner}, worst" if corner == worst and len(corners) > 1 else corner
        axis.plot(fields, counts, "o-", color=f"C{index}", ms=4,
                  label=f"{name}, {sensitivity[corner]} counts at 1 mT")
        axis.fill_between(fields, counts - noise, counts + noise, color=f"C{index}", alpha=0.15,
                          lw=0, label=f"{corner} .noise estimate, +-{noise:.2f} counts rms")
    axis.set_xlabel("peak magnetic field (uT)")
    axis.set_ylabel("count in 1 s")
    axis.set_title("Count against field at 8.6 kHz (model, fitted to "
                   f"{records.sources(runs)} block runs)", fontsize=9)
    axis.text(0.98, 0.04, "model replay, reference chain\n"
              f"{reference.chain(show=False)['gauge_change_pct']:.4f} % gauge change at 1 mT",
              transform=axis.transAxes, ha="right", va="bottom", fontsize=7)
    axis.legend(fontsize=7, loc="upper left")
    finish(figure, target, label or relative(bench))


# ---------------------------------------------------------------- noise shares
def noise_curve(bench, target, label=None):
    runs = records.corner_folders(bench)
    estimates = {run.name: records.noise_estimates(run) for run in runs}
    budget = records.spec_limit(CONFIG, "noise_counts", "max")
    width = 0.8 / len(records.NOISE_SHARES)
    places = np.arange(len(runs))

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for index, (name, text) in enumerate(records.NOISE_SHARES):
        values = [estimates[run.name]["counts"][name] for run in runs]
        axis.bar(places - 0.4 + (index + 0.5) * width, values, width,
                 color="0.25" if name == "total_y_estimate" else f"C{index}", label=text)
    axis.axhline(budget, color="k", ls="--", lw=0.8, label=f"budget {budget:g} counts")
    axis.set_xticks(places, [run.name for run in runs])
    axis.set_ylabel("counts rms in 1 s")
    axis.set_title("Noise shares at 8.6 kHz, .noise estimate (schematic blocks)", fontsize=9)
    axis.legend(fontsize=6, ncol=3, loc="upper left")
    axis.set_ylim(0, 1.45 * max(estimate["counts"]["total_y_estimate"]
                                for estimate in estimates.values()))
    finish(figure, target, label or relative(bench))


# ---------------------------------------------------------------- command
CURVES = {
    "system_tt":    (["system/tt"],         system_curve),
    "tdc_tt":       (["model/tt"],          tdc_curve),
    "freq_gauge":   (["model", "system"],   freq_curve),
    "model_count":  (["model"],             model_count_curve),
    "noise_shares": (["noise"],             noise_curve),
}


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet curves from a sign-off run.")
    parser.add_argument("spec", nargs="?", type=Path, default=SPEC_FOLDER,
                        help="the run's spec folder, holding one folder a bench")
    parser.add_argument("--only", action="append", choices=list(CURVES),
                        help="write this curve alone, may be repeated")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNGs")
    parser.add_argument("--run", help="name of the run printed under each curve")
    options = parser.parse_args()

    # Every bench folder is checked before any curve is drawn, so a missing
    # one leaves the old PNGs alone.
    chosen = options.only or list(CURVES)
    missing = sorted({str(options.spec / folder) for name in chosen
                      for folder in CURVES[name][0] if not (options.spec / folder).is_dir()})
    if missing:
        raise SystemExit("plots: bench folder missing: " + ", ".join(missing))

    for name in chosen:
        folders, draw = CURVES[name]
        runs = [options.spec / folder for folder in folders]
        draw(runs if len(runs) > 1 else runs[0], options.out / f"{name}.png", options.run)


if __name__ == "__main__":
    main()
