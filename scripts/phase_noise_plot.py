"""Phase noise by source at the output, from a noise bench run's phase_noise_N.csv (an estimate)."""
import argparse
import csv
import sys
from pathlib import Path


def read_spectra(path):
    """Offsets in Hz and {source: dBc/Hz} from one phase_noise_N.csv."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no phase noise table {path}")
    with open(path) as rows:
        reader = csv.reader(rows)
        header = next(reader, None)
        if not header or header[0] != "offset_hz" or len(header) < 2:
            raise ValueError(f"{path}: expected offset_hz and at least one source column")
        names = [name.removesuffix(" dBc/Hz") for name in header[1:]]
        offsets, columns = [], {name: [] for name in names}
        for row in reader:
            if len(row) != len(header):
                raise ValueError(f"{path}: row of {len(row)} fields, expected {len(header)}")
            try:
                values = [float(value) for value in row]
            except ValueError as error:
                raise ValueError(f"{path}: unreadable row {row}") from error
            offsets.append(values[0])
            for name, value in zip(names, values[1:]):
                columns[name].append(value)
    if len(offsets) < 2 or any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise ValueError(f"{path}: offsets must rise over at least two rows")
    return offsets, columns


def plot(run, ratio, output, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets, columns = read_spectra(Path(run) / f"phase_noise_{ratio}.csv")
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for name, values in columns.items():
        style = "--" if name == "free-running ring" else "-"
        axis.semilogx(offsets, values, style, linewidth=1.0, label=name)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title(f"Output phase noise by source at N = {ratio}, an estimate\n{label}", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the noise bench's run folder")
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--output", default="doc/plots/phase_noise.png")
    parser.add_argument("--label", required=True, help="the run that made the tables, for the title")
    args = parser.parse_args()
    try:
        plot(args.run, args.ratio, args.output, args.label)
    except ValueError as error:
        print(f"phase noise plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
