"""Datasheet plots from signoff run folders.

    python3 -m seitia.plots pulse RUN_FOLDER OUT.png [LABEL]
    python3 -m seitia.plots ac RUN_FOLDER OUT.png [LABEL]

LABEL, put in the title after the corner, says what was simulated and by which run.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from seitia import measure  # noqa: E402


def pulse(folder, out, title):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    _, values = measure.read_wrdata(folder / "zt.dat", 1, min_rows=1)
    transimpedance = values[0][0]
    for name, current in (("pulse10.dat", 10e-6), ("pulse50.dat", 50e-6)):
        time, (out_v,) = measure.read_wrdata(folder / name, 1)
        baseline = out_v[time < 2e-9].mean()
        axis.plot(time * 1e9, (out_v - baseline) / (transimpedance * current),
                  label=f"{current * 1e6:.0f} uA")
    axis.axhline(1.0, color="grey", linewidth=0.6)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("outp - outn over Zt x I")
    axis.set_title(title)
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def ac(folder, out, title):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    freq, (zt_db,) = measure.read_wrdata(folder / "ac.dat", 1)
    axis.semilogx(freq, zt_db)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBOhm)")
    axis.set_title(title)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    if len(argv) not in (4, 5) or argv[1] not in ("pulse", "ac"):
        print(__doc__, file=sys.stderr)
        return 2
    folder, out = Path(argv[2]), Path(argv[3])
    print(f"plotting {argv[1]} from {folder} to {out}")
    try:
        label = argv[4] if len(argv) == 5 else "schematic"
        {"pulse": pulse, "ac": ac}[argv[1]](folder, out, f"{argv[1]}, {folder.name}, {label}")
    except measure.MeasureError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
