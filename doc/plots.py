"""Datasheet curves from the runs of make datasheet-data"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lasrc import TARGET_HZ, dac  # noqa: E402
from lasrc.measure import MeasurementError  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
STYLE = {"typ": ("tab:blue", "-"), "slow_cold": ("tab:green", "--"), "fast_hot": ("tab:red", "-.")}
# the temperature and supply curves keep only the corner's process and passives
PROCESS = {"typ": "tt", "slow_cold": "ss, wcs passives", "fast_hot": "ff, bcs passives"}
SIZE = (6.0, 3.6)


def points(values, row):
    """(corner, setting, value) of each point of row in a values.csv, where the setting is the
    temperature or supply named in its 'where' column."""
    found = []
    with open(values) as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] != row:
                continue
            corner = entry["where"].split()[0]
            settings = dict(re.findall(r"(\w+)=(\S+)", entry["where"]))
            found.append((corner, settings, float(entry["value"])))
    if not found:
        raise MeasurementError(f"{values}: no values of row {row}")
    return found


def finish(figure, axes, xlabel, ylabel, title, path):
    """Labels, legend and grid of a curve, then its PNG."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def frequency_by_code(data, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequencies = dac.read_codes(data / "sweep" / "spec" / "model_sweep" / corner / "model_frequency.txt")
        color, line = STYLE[corner]
        axes.plot(range(dac.CODES), [value / 1e6 for value in frequencies], line, color=color, label=corner)
    axes.axhline(TARGET_HZ / 1e6, color="gray", linewidth=0.8)
    finish(figure, axes, "trim code", "frequency (MHz)", "Frequency against trim code at each corner (model)",
           out / "frequency_code.png")


def dnl_by_code(data, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        steps = dac.steps_lsb(dac.read_codes(data / "sweep" / "spec" / "dac" / corner / "dac_codes.txt"))
        color, line = STYLE[corner]
        axes.plot(range(1, dac.CODES), [step - 1 for step in steps], line, color=color, label=corner)
    finish(figure, axes, "trim code", "DNL (LSB)", "Trim DAC DNL, ICH at DC through a PA replica",
           out / "dac_dnl.png")


def change_by_setting(values, row, setting, label, title, limit, path):
    figure, axes = plt.subplots(figsize=SIZE)
    found = points(values, row)
    for corner in CORNERS:
        curve = sorted((float(settings[setting]), value) for name, settings, value in found if name == corner)
        if len(curve) < 2:
            raise MeasurementError(f"{values}: fewer than two {setting} points of {row} at {corner}")
        color, line = STYLE[corner]
        axes.plot([x for x, _ in curve], [y for _, y in curve], line, marker="o", color=color, label=PROCESS[corner])
    for bound in (-limit, limit):
        axes.axhline(bound, color="gray", linewidth=0.8, linestyle=":")
    finish(figure, axes, label, "frequency change (%)", title, path)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 doc/plots.py DATA_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    data, out = Path(arguments[0]), Path(arguments[1])
    try:
        frequency_by_code(data, out)
        dnl_by_code(data, out)
        change_by_setting(data / "drift" / "spec" / "values.csv", "drift", "temp", "temperature (C)",
                          "Trimmed at 27 C and 1.2 V, then moved in temperature (extracted loop)", 3.0,
                          out / "frequency_temperature.png")
        change_by_setting(data / "supply" / "spec" / "values.csv", "supply", "vdd", "supply (V)",
                          "Trimmed at 1.2 V and 27 C, then moved in supply (extracted loop)", 0.75,
                          out / "frequency_supply.png")
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
