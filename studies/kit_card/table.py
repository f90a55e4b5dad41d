#!/usr/bin/env python3
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from shale_stack.measure.waves import MeasureError, read_raw, resample  # noqa: E402

F0 = 45e9
PER_PERIOD = 3200
TOLERANCE = 1e-3
UNSETTLED = 3
SWINGS = {"a": "0.1", "b": "0.3"}
CORNERS = {"typ": "typ, 27 C", "wcs": "wcs, 75 C"}
STEPS = [200, 800, 3200]


def windows(folder):
    """Mean IC, IB and temperature rise over 10-period windows that end at half the run,
    10 periods before its end and at its end."""
    waves = read_raw(Path(folder) / "wave.raw")
    time = waves["time"]
    periods = int(round(time[-1] * F0))
    result = []
    for last in (periods // 2, periods - 10, periods):
        mean = [resample(time, waves[name], F0, last - 10, last, PER_PERIOD).mean()
                for name in ("i(vc)", "i(vb)", "v(xq.t)")]
        result.append((-mean[0], -mean[1], mean[2]))
    return periods, result


def settled(folder):
    try:
        periods, (_, (ic_early, *_), (ic_late, *_)) = windows(folder)
    except (MeasureError, KeyError) as error:
        print(f"unreadable: {error}")
        return 2
    change = ic_late / ic_early - 1
    print(f"{periods} periods, IC {1e3 * ic_early:.5f} then {1e3 * ic_late:.5f} mA, "
          f"{100 * change:+.4f} %")
    return 0 if abs(change) <= TOLERANCE else UNSETTLED


def row(cells):
    return "| " + " | ".join(cells) + " |"


def tables():
    results = ["VCE min (V)", "corner", "max step", "IC (mA)", "IC vs T/200 (%)", "IB (uA)",
               "IB vs T/200 (%)"]
    runs = ["VCE min (V)", "corner", "max step", "periods", "IC, last two windows (%)",
            "IC, half run to end (%)", "rise (K)", "run (s)"]
    results = [row(results), row(["---"] * len(results))]
    runs = [row(runs), row(["---"] * len(runs))]
    for swing, vce in SWINGS.items():
        for corner, label in CORNERS.items():
            reference = None
            for steps in STEPS:
                folder = HERE / "run" / f"{swing}_{corner}_{steps}"
                case = [vce, label, f"T/{steps}"]
                if not folder.is_dir():
                    results.append(row(case + ["not run", "", "", ""]))
                    runs.append(row(case + ["not run", "", "", "", ""]))
                    continue
                try:
                    periods, (half, early, (ic, ib, rise)) = windows(folder)
                    seconds = (folder / "seconds").read_text().strip()
                except (MeasureError, KeyError, OSError) as error:
                    results.append(row(case + [f"failed ({error})", "", "", ""]))
                    runs.append(row(case + [f"failed ({error})", "", "", "", ""]))
                    continue
                if steps == STEPS[0]:
                    reference = (ic, ib)
                if reference:
                    changes = [f"{100 * (ic / reference[0] - 1):+.2f}",
                               f"{100 * (ib / reference[1] - 1):+.2f}"]
                else:
                    changes = ["no T/200 run"] * 2
                results.append(row(case + [f"{1e3 * ic:.3f}", changes[0], f"{1e6 * ib:.2f}",
                                           changes[1]]))
                runs.append(row(case + [str(periods), f"{100 * (ic / early[0] - 1):+.4f}",
                                        f"{100 * (ic / half[0] - 1):+.4f}", f"{rise:.2f}",
                                        seconds]))
    print("\n".join(results))
    print()
    print("\n".join(runs))


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "settled":
        sys.exit(settled(sys.argv[2]))
    if len(sys.argv) != 1:
        sys.exit("usage: table.py [settled FOLDER]")
    tables()
