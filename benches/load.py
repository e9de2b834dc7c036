import os
import tomllib

from waves import BenchError, load, main, run_dir

DESIGN = "designs/comparator.toml"
MODEL = "res_xhigh_po_1p41"
WIDTH = 1.41
NOMINAL = 25.0
NAMES = ["v(top)", "v(top_double)", "v(probe_rs)", "v(probe_head)", "v(probe_polycd)", "v(probe_length)", "v(probe_sense)"]


def kit_resistance(length, width, sheet, head_factor, polycd, temp):
    """res_xhigh_po of the kit's continuous models at `temp`: body and two heads, each with its
    model's tc1 and tc2 about 25 C. The voltage terms are left out, as they are below 1e-6 at
    the bench's 1 uA."""
    narrow = 0.0672 * max(0.69 - width, 0.0)
    effective_length = length - 0.0592
    effective_width = width - 0.056 + 2 * polycd
    head = 188.2 / (effective_width - narrow + 1.41) * head_factor
    body = sheet * effective_length / (effective_width - narrow)
    rise = temp - NOMINAL
    body_tc1 = -1.47e-3 - 5e-7 * sheet
    body *= 1 + body_tc1 * rise + 2.7e-6 * rise**2
    head *= 1 - 4.3e-4 * rise - 1.3e-5 * rise**2
    return body + 2 * head


def design_load(path=DESIGN):
    try:
        with open(path, "rb") as handle:
            entry = tomllib.load(handle)["preamp"]["load"]
        return entry["model"], float(entry["l"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the preamp load cannot be read from {path}: {error!r}") from error


def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError("SIGNOFF_TEMP is missing or not a number") from error


def compute(design=DESIGN):
    w = load(os.path.join(run_dir(), "load.raw"), NAMES)
    value = {name: float(trace[0]) for name, trace in w.items()}
    length, sense = value["v(probe_length)"], value["v(probe_sense)"]
    model, drawn = design_load(design)
    if model != MODEL or abs(drawn - length) > 1e-6:
        raise BenchError(f"the bench holds a {MODEL} of {length:g} um, the design a {model} of {drawn:g} um")

    single = value["v(top)"] / sense
    double = value["v(top_double)"] / sense
    per_um = (double - single) / length
    if not per_um > 0:
        raise BenchError("the load of twice the length does not read more")
    formula = kit_resistance(length, WIDTH, value["v(probe_rs)"], value["v(probe_head)"], value["v(probe_polycd)"], temperature())
    return {
        "resistance_kohm": single / 1e3,
        "formula_kohm": formula / 1e3,
        "resistance_ratio": single / formula,
        "scaled_length_um": length + (formula - single) / per_um,
    }


if __name__ == "__main__":
    main(compute)
