"""Command bench wakesleep: wake-up from the state that a long sleep leaves."""

import math
import os
import sys
from pathlib import Path

from placo import measure
from placo.modelbench import ROOT, BenchError, run_deck

DECKS = ROOT / "benches" / "wakesleep"
NODES = ("d1", "d2", "vddn1", "vddn2", "vssp1", "vssp2")


def wakesleep(folder):
    balance = run_deck("balance", folder, decks=DECKS)
    figures = {}
    for node in NODES:
        value = balance.get(f"sleep_{node}_v")
        if value is None or not math.isfinite(value):
            raise BenchError(f"balance: printed no sleep_{node}_v")
        figures[f"sleep_{node}_v"] = value
    start = {f"sleep_{node}": figures[f"sleep_{node}_v"] for node in NODES}
    figures.update(run_deck("wake", folder, start, decks=DECKS))
    # The drains start charged, so their first event is a discharge and not the first edge
    # that the wake bench's current check looks for.
    woken = measure.wake(folder)
    figures["wake_ns"] = woken["wake_ns"]
    figures["final_dbm"] = woken["final_dbm"]
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        figures = wakesleep(folder)
    except (BenchError, measure.MeasureError) as error:
        raise SystemExit(f"Error: wakesleep: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
