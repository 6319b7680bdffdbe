"""Writes the made-up ring_start waveform files in this folder (python3 make_cases.py).

Each file is laid out as ngspice's wrdata writes v(p0) v(p4): time, p0, time, p4. The
differential p0 - p4 holds the latched state's 10 mV until a delay, then runs as a sine
of 0.75 V amplitude, so the cycles lost are the delay in periods.
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 0.7
SEED = 0.01
AMPLITUDE = 0.75
STEP = 5e-12


def trace(frequency, delay_cycles, stop, chirp=0.0):
    """Time and p0 - p4 of a ring that starts delay_cycles periods late.

    With chirp, the frequency rises by that fraction over the run, a ring that never settles.
    """
    time = np.linspace(0.0, stop, int(round(stop / STEP)) + 1)
    start = delay_cycles / frequency
    after = np.clip(time - start, 0, None)
    phase = frequency * after * (1 + chirp * after / (2 * stop))
    diff = np.where(time > start, AMPLITUDE * np.sin(2 * np.pi * phase), SEED)
    return time, diff


def write(name, time, diff, title):
    p0 = VDD / 2 + diff / 2
    p4 = VDD / 2 - diff / 2
    data = np.column_stack([time, p0, time, p4])
    path = HERE / name
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, data, fmt="%.9e", header=f"{title}, made up by make_cases.py")


def main():
    # band 0 starts 0.6 periods late at 2.5 GHz, band 15 0.3 periods late at 6 GHz
    band0 = trace(2.5e9, 0.6, 4e-9)
    band15 = trace(6e9, 0.3, 2.5e-9)
    write("good/ring_start_b0.dat", *band0, "band 0, 0.6 periods late, 2.5 GHz")
    write("good/ring_start_b15.dat", *band15, "band 15, 0.3 periods late, 6 GHz")

    # band 15's file only
    write("missing/ring_start_b15.dat", *band15, "band 15, 0.3 periods late, 6 GHz")

    # band 15 stops halfway, as an aborted run leaves it
    write("short/ring_start_b0.dat", *band0, "band 0, 0.6 periods late, 2.5 GHz")
    half = band15[0] <= 1.25e-9
    write("short/ring_start_b15.dat", band15[0][half], band15[1][half], "band 15 cut at 1.25 ns")

    # band 0 stays latched
    time = band0[0]
    write("flat/ring_start_b0.dat", time, np.full(time.size, SEED), "band 0 never starts")
    write("flat/ring_start_b15.dat", *band15, "band 15, 0.3 periods late, 6 GHz")

    # band 0 speeds up by 10% over the run
    write("unsettled/ring_start_b0.dat", *trace(2.5e9, 0.6, 4e-9, chirp=0.1), "band 0 never settles")
    write("unsettled/ring_start_b15.dat", *band15, "band 15, 0.3 periods late, 6 GHz")

    # a line of band 15 cut short and overwritten, as a disk-full run may leave it
    write("garbled/ring_start_b0.dat", *band0, "band 0, 0.6 periods late, 2.5 GHz")
    write("garbled/ring_start_b15.dat", *band15, "band 15 with a garbled line")
    path = HERE / "garbled/ring_start_b15.dat"
    lines = path.read_text().splitlines()
    lines[200] = lines[200][:30] + "#@!e-1"
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
