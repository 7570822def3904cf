# ---------------------------------------------------------------------------
# plot.py : OUT and OUT1 against time from a conversion run
# ---------------------------------------------------------------------------
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from heal.measure import MeasureError, conversions, edges, read_table  # noqa: E402


def plot(table, path, title):
    time_us = table["time"] * 1e6
    figure, axis = plt.subplots(figsize=(8, 3.6), dpi=100)
    if "out1" in table:
        axis.plot(time_us, table["out1"], color="0.7", linewidth=0.6, label="OUT1 (OTA1)")
    axis.plot(time_us, table["out"], color="C0", linewidth=1.2, label="OUT (held)")
    count = len(edges(table["time"], table["valid"], rising=True)) - 1
    for run in conversions(table, count):
        if run.fresh:
            axis.annotate(f"{run.code}", (run.valid * 1e6, run.final), fontsize=8,
                          xytext=(2, 4), textcoords="offset points")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m heal.plot convert.txt out.png", file=sys.stderr)
        return 2
    try:
        plot(read_table(argv[1]), argv[2], "HEAL, the acceptance codes back to back at 200 kS/s, the last refreshed once")
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
