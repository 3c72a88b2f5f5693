"""Command benches wake and single: wake-ups from the state that a long sleep leaves."""

import math
import os
import sys
from pathlib import Path

from placo import measure
from placo.model import ModelError
from placo.modelbench import ROOT, BenchError, run_deck, single_prediction
from placo.scs import seconds

DECKS = ROOT / "benches" / "wakesleep"
NODES = ("d1", "d2", "vddn1", "vddn2", "vssp1", "vssp2")


def balance(folder):
    """The drains' and switched rails' voltages after a long sleep, as the wake decks' start."""
    printed = run_deck("balance", folder, decks=DECKS)
    figures = {}
    for node in NODES:
        value = printed.get(f"sleep_{node}_v")
        if value is None or not math.isfinite(value):
            raise BenchError(f"balance: printed no sleep_{node}_v")
        figures[f"sleep_{node}_v"] = value
    return figures


def pd_fall():
    """PD's fall in the wake deck, 20 ns unless the row sets pd_fall (for example 22.9n)."""
    text = os.environ.get("SIGNOFF_PD_FALL")
    if text is None:
        return 20e-9
    try:
        return seconds(text)
    except ValueError:
        raise BenchError(f"pd_fall: cannot read {text!r} as a time") from None


def wakesleep(folder):
    figures = balance(folder)
    start = {f"sleep_{node}": figures[f"sleep_{node}_v"] for node in NODES}
    start["pd_fall"] = pd_fall()
    figures.update(run_deck("wake", folder, start, decks=DECKS))
    # The drains start charged, so their first event is a discharge and not the first edge
    # that the wake bench's current check looks for.
    woken = measure.wake(folder)
    figures["wake_ns"] = woken["wake_ns"]
    figures["final_dbm"] = woken["final_dbm"]
    return figures


def single(folder):
    """The single-branch mode woken from a long sleep, run, MODE toggled and put to sleep, and the
    model's prediction of its output power."""
    figures = balance(folder)
    start = {f"sleep_{node}": figures[f"sleep_{node}_v"] for node in NODES}
    run_deck("single", folder, start, decks=DECKS)
    figures.update(measure.single(folder))

    # the model against this run, from its own block runs at the corner
    figures.update(single_prediction(folder))
    figures["diff_single_db"] = figures["model_single_dbm"] - figures["pout_dbm"]
    figures["err_single_db"] = abs(figures["diff_single_db"])
    return figures


BENCHES = {"wakesleep": wakesleep, "single": single}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    name = argv[0] if argv else "wakesleep"
    if len(argv) > 1 or name not in BENCHES:
        raise SystemExit(f"usage: python3 -m placo.wakesleep [{'|'.join(BENCHES)}]")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        figures = BENCHES[name](folder)
    except (BenchError, ModelError, measure.MeasureError) as error:
        raise SystemExit(f"Error: {name}: {error}") from None
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
