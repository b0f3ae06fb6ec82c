"""Model sweep of all 128 codes: frequency linearity"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lasrc import TYP_CODE, bench, dac, model  # noqa: E402


def figures(corner):
    path, _, _, _ = model.parameters(corner, f"model parameters at {corner.name}, written by benches/model_sweep.py")
    found = model.sweep(path, corner.folder)
    frequencies = [1 / found[code][0] for code in range(dac.CODES)]

    # the curve for the datasheet
    lines = [f"{code} {frequency:.9e}" for code, frequency in enumerate(frequencies)]
    (corner.folder / "model_frequency.txt").write_text("\n".join(lines) + "\n")

    return {**dac.linearity(frequencies),
            "low_pct": 100 * (frequencies[0] / frequencies[TYP_CODE] - 1),
            "high_pct": 100 * (frequencies[-1] / frequencies[TYP_CODE] - 1)}


if __name__ == "__main__":
    bench.serve(figures)
