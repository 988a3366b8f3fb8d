"""Plots one run of the midrail_inputs bench at the typical corner for the test-mode document, and names the run."""

import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNER = "typ_1p20V_25C"
BENCH = "midrail_inputs"
RUN = ROOT / "build" / "testmode_plot"
OUTPUT = ROOT / "doc" / "testmode_midrail.png"
COMMAND = ["signoff", "sim", "signoff/amber.toml", BENCH, "--corner", CORNER, "--out", "build/testmode_plot"]
COLUMNS = ["time", "v(m)", "v(r0)", "v(r1)", "v(xdut.x0)", "v(xdut.x1)", "v(g0)", "v(g1)", "i(vvdd)"]
# The times at which benches/midrail.inc reads each test-mode state
READS_NS = {"R0 wins": 49.9, "R1 wins": 119.9, "both low": 139.9}


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "amber.limits.toml").read_text())["spec"]
    found = {row["name"]: row for row in rows}
    return (found["midrail_filter_in"]["min"], found["midrail_filter_in"]["max"], found["midrail_grant"]["max"],
            found["midrail_test_current"]["max"])


def commit():
    name = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout.strip()
    return name + (" with uncommitted changes" if changed else "")


def waveforms(path):
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        sys.exit(f"{path}: the header is not {' '.join(COLUMNS)}")
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if len(rows) < 2 or any(len(row) != len(COLUMNS) for row in rows):
        sys.exit(f"{path}: expected rows of {len(COLUMNS)} numbers")
    return {name: [row[n] for row in rows] for n, name in enumerate(COLUMNS)}


def main():
    run = commit()
    done = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if "row midrail_filter_in, met" not in done.stdout:
        sys.exit(f"{' '.join(COMMAND)} did not meet midrail_filter_in:\n{done.stderr}")
    waves = waveforms(RUN / "spec" / BENCH / CORNER / f"{BENCH}.txt")
    band_low, band_high, grant_limit, current_limit = limits()
    vdd = waves["v(m)"][0]
    time = [t * 1e9 for t in waves["time"]]

    figure, (inputs, levels, current) = plt.subplots(3, 1, sharex=True, figsize=(9, 7.5),
                                                      gridspec_kw={"height_ratios": [1, 2, 1.3]})
    for offset, (name, label) in enumerate((("v(r1)", "R1"), ("v(r0)", "R0"), ("v(m)", "M"))):
        inputs.plot(time, [1.5 * offset + v / vdd for v in waves[name]], color="black", linewidth=1)
        inputs.text(-2, 1.5 * offset + 0.5, label, ha="right", va="center")
    inputs.set_yticks([])
    inputs.set_title("mutex2_dft in test mode: inputs, filter inputs and grants, supply current")

    levels.axhspan(band_low, band_high, color="tab:green", alpha=0.15, label=f"band {band_low:g} to {band_high:g}")
    levels.axhline(grant_limit, color="tab:red", linestyle="--", linewidth=1, label=f"grant limit {grant_limit:g}")
    for name, label, colour in (("v(xdut.x0)", "X0", "tab:blue"), ("v(xdut.x1)", "X1", "tab:orange"),
                                ("v(g0)", "G0", "tab:purple"), ("v(g1)", "G1", "tab:brown")):
        levels.plot(time, [v / vdd for v in waves[name]], color=colour, linewidth=1.2, label=label)
    levels.set_ylabel("share of VDD")
    levels.set_ylim(-0.05, 1.3)
    levels.legend(loc="upper center", fontsize=8, ncol=6)

    current.plot(time, [-i * 1e6 for i in waves["i(vvdd)"]], color="black", linewidth=1)
    current.axhline(current_limit, color="tab:red", linestyle="--", linewidth=1, label=f"limit {current_limit:g} uA")
    current.set_ylim(-10, 1.25 * current_limit)
    current.set_ylabel("supply current (uA)")
    current.set_xlabel("time (ns)")
    current.legend(loc="upper left", fontsize=8)

    for axis in (inputs, levels, current):
        for moment in READS_NS.values():
            axis.axvline(moment, color="grey", linestyle=":", linewidth=1)
    for label, moment in READS_NS.items():
        inputs.text(moment, 4.6, label, ha="right", fontsize=8)
    inputs.set_ylim(-0.2, 5.0)

    figure.text(0.01, 0.005, f"{' '.join(COMMAND)} on commit {run}", fontsize=7, family="monospace")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(OUTPUT, dpi=110)
    print(f"wrote {OUTPUT.relative_to(ROOT)} from {' '.join(COMMAND)} on commit {run}")


if __name__ == "__main__":
    main()
