"""Writes the made-up mismatch wave files in this folder (python3 make_cases.py).

Each file is laid out as ngspice's wrdata writes the mismatch bench's probes: time and
value for ph0 to ph7, then time and value for the four stages' detect nodes. The phases
are trapezoids at 4 GHz with 20 ps edges, phase k rising at 10 ps + k x 31.25 ps. Phase 3
rises and falls 2 ps late and phase 5 is high for 47% of the period. The detect nodes sit
at 0.55 V and stage 2's dips to 0.50 V once.
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 0.7
PERIOD = 250e-12
EDGE = 20e-12
STEP = 5e-12
STOP = 1.2e-9
LATE = {3: 2e-12}
DUTY = {5: 0.47}


def trapezoid(time, rise, duty):
    """0 to VDD square wave of PERIOD whose rising edges are centred on rise + n x PERIOD."""
    phase = np.mod(time - rise + EDGE / 2, PERIOD)
    high = duty * PERIOD
    up = np.clip(phase / EDGE, 0, 1)
    down = np.clip((phase - high) / EDGE, 0, 1)
    return VDD * (up - down)


def waves():
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    columns = []
    for k in range(8):
        rise = 10e-12 + k * PERIOD / 8 + LATE.get(k, 0.0)
        columns.append(trapezoid(time, rise, DUTY.get(k, 0.5)))
    for k in range(4):
        detect = np.full(time.size, 0.55)
        if k == 2:
            detect[time.size // 2] = 0.50
        columns.append(detect)
    return time, columns


def write(path, time, columns):
    rows = [" ".join(f"{t:.8e} {value:.8e}" for value in values) for t, values in zip(time, zip(*columns))]
    path.write_text("\n".join(rows) + "\n")


def main():
    time, columns = waves()
    write(HERE / "good.txt", time, columns)
    # an aborted run: the file stops halfway
    half = time.size // 2
    write(HERE / "truncated.txt", time[:half], [column[:half] for column in columns])
    # a run that wrote one probe too few
    write(HERE / "garbled.txt", time, columns[:-1])


if __name__ == "__main__":
    main()
