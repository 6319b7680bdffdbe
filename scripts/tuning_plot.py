"""Tuning curves of every band at the three corners, from the vco bench's kvco.csv files."""
import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
TARGETS_GHZ = (3.0, 3.5, 4.0)


def read_curves(path):
    """{band: ([vctrl], [f_ghz])} from one kvco.csv, which must hold every band it names in full."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no tuning table {path}")
    curves = {}
    with open(path) as rows:
        reader = csv.DictReader(line for line in rows if not line.startswith("#"))
        if reader.fieldnames is None or not {"band", "vctrl_v", "f_ghz"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: expected the columns band, vctrl_v and f_ghz")
        for row in reader:
            try:
                band, vctrl, f = int(row["band"]), float(row["vctrl_v"]), float(row["f_ghz"])
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}: unreadable row {row}") from error
            curves.setdefault(band, ([], []))
            curves[band][0].append(vctrl)
            curves[band][1].append(f)
    if sorted(curves) != list(range(16)):
        raise ValueError(f"{path}: expected bands 0 to 15, found {sorted(curves)}")
    return curves


def plot(runs, output, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tables = {corner: read_curves(Path(runs) / corner / "kvco.csv") for corner in CORNERS}
    figure, axes = plt.subplots(1, len(CORNERS), sharey=True, figsize=(9, 3.6))
    for axis, corner in zip(axes, CORNERS):
        for band, (vctrl, f) in sorted(tables[corner].items()):
            axis.plot(vctrl, f, linewidth=0.9, color=plt.cm.viridis(band / 15))
        for target in TARGETS_GHZ:
            axis.axhline(target, color="grey", linestyle="--", linewidth=0.6)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("ring frequency (GHz)")
    figure.suptitle(f"datring bands 0 to 15 over the control window, vco bench ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding the vco bench's run folders tt, ss_hot and ff_cold")
    parser.add_argument("--output", default="doc/plots/tuning.png")
    parser.add_argument("--label", default="schematic")
    args = parser.parse_args()
    try:
        plot(args.runs, args.output, args.label)
    except ValueError as error:
        print(f"tuning plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
