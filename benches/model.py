"""Model against transistors at the typical trim code"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lasrc import TYP_CODE, bench, model  # noqa: E402


def figures(corner):
    with ThreadPoolExecutor(max_workers=1) as pool:
        # the whole oscillator on transistors, beside the block runs
        transistors = pool.submit(bench.clock, corner, "model_osc", TYP_CODE, corner.vdd)

        note = f"model parameters at {corner.name}, written by benches/model.py; make model-params copies them to tests/cases"
        path, params, ratio, loop = model.parameters(corner, note)

        # the model in Icarus
        period, duty = model.sweep(path, corner.folder, TYP_CODE, TYP_CODE)[TYP_CODE]
        modelled = 1 / period

        measured, _, _ = transistors.result()

    return {"error_pct": 100 * (modelled / measured - 1), "model_mhz": modelled / 1e6,
            "transistor_mhz": measured / 1e6, "model_duty_pct": duty, "loopcell_mhz": loop["freq_mhz"],
            "ich_ratio": ratio, "ct_pf": params["ct"] * 1e12}


if __name__ == "__main__":
    bench.serve(figures)
