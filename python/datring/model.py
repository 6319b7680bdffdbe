"""Loop model equations: the ring's fitted frequency, the filter, the loop gain and the model's figures."""
import math
from dataclasses import dataclass

import numpy as np

from datring import measure
from datring.tables import Filter, open_loop, phase_margin, unity_gain

ALWAYS_ON = 13
U_DEGREE = 3
X_DEGREE = 2
SETTLE_BAND = 5e-12
FINAL_OFFSETS = 16
SEARCH_STEPS = 60
COUNT_SHARE = 1 / 64
SEARCH_REACH = 1.0


# ring

@dataclass(frozen=True)
class RingFit:
    """ln f = sum of c[i, k] u^i x^k, u = (vctrl - vcenter) / vspan, x = ln(ALWAYS_ON + band) - xcenter.

    Inside u = -1 to 1 this is the fitted polynomial, and outside it goes on straight in u,
    as the Verilog-A ring does.
    """
    vcenter: float
    vspan: float
    xcenter: float
    c: np.ndarray

    def _terms(self, band, vctrl):
        x = np.log(ALWAYS_ON + np.asarray(band, dtype=float)) - self.xcenter
        a = [sum(self.c[i, k] * x ** k for k in range(self.c.shape[1])) for i in range(self.c.shape[0])]
        u = (np.asarray(vctrl, dtype=float) - self.vcenter) / self.vspan
        edge = np.clip(u, -1, 1)
        value = sum(a[i] * edge ** i for i in range(len(a)))
        slope = sum(i * a[i] * edge ** (i - 1) for i in range(1, len(a)))
        return value + (u - edge) * slope, slope

    def frequency(self, band, vctrl):
        return np.exp(self._terms(band, vctrl)[0])

    def kvco(self, band, vctrl):
        """df/dvctrl in Hz/V."""
        value, slope = self._terms(band, vctrl)
        return np.exp(value) * slope / self.vspan

    def scaled(self, factor):
        """The same ring running `factor` times as fast at every band and control voltage."""
        factor = measure._number("factor", factor, positive=True)
        c = self.c.copy()
        c[0, 0] += math.log(factor)
        return RingFit(self.vcenter, self.vspan, self.xcenter, c)

    def vctrl_for(self, band, target, low, high):
        """Control voltage where the band runs at target, searched from low to high.

        Raises if the band runs at target nowhere in that range or does not rise with vctrl.
        """
        target = measure._number("target", target, positive=True)
        if not (self.frequency(band, low) < target < self.frequency(band, high)):
            raise ValueError(f"band {band} does not reach {target:.6g} Hz between {low:g} and {high:g} V")
        for _ in range(SEARCH_STEPS):
            middle = (low + high) / 2
            if self.frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def model_line(self, name, fb_delay):
        parameters = [f"always_on={ALWAYS_ON}", f"vcenter={self.vcenter:.9g}", f"vspan={self.vspan:.9g}",
                      f"xcenter={self.xcenter:.9g}"]
        padded = np.zeros((U_DEGREE + 1, X_DEGREE + 1))
        padded[:self.c.shape[0], :self.c.shape[1]] = self.c
        parameters += [f"c{i}{k}={padded[i, k]:.12g}" for i in range(U_DEGREE + 1) for k in range(X_DEGREE + 1)]
        parameters += [f"fb_delay={fb_delay:.6g}"]
        return f".model {name} ring_osc " + " ".join(parameters)


def fit_ring(points, low, high):
    """RingFit through (band, vctrl, f) points, u spanning low to high.

    The degree in u is one less than the number of control voltages (at most 3) and in x one
    less than the number of bands (at most 2), fitted by least squares over every point.
    """
    points = list(points)
    if not points:
        raise ValueError("no ring points to fit")
    bands = measure.series("bands", [p[0] for p in points])
    vctrl = measure.series("vctrl", [p[1] for p in points])
    f = measure.series("frequencies", [p[2] for p in points])
    if np.any(f <= 0):
        raise ValueError("ring frequencies must be positive")
    if not high > low:
        raise ValueError(f"window {low:g} to {high:g} V is empty")
    u_degree = min(U_DEGREE, np.unique(np.round(vctrl, 6)).size - 1)
    x_degree = min(X_DEGREE, np.unique(bands).size - 1)
    if u_degree < 1:
        raise ValueError("the ring points need at least two control voltages for a slope")
    vcenter, vspan = (low + high) / 2, (high - low) / 2
    x = np.log(ALWAYS_ON + bands)
    xcenter = float(np.mean(np.unique(x)))
    u = (vctrl - vcenter) / vspan
    x = x - xcenter
    columns = [u ** i * x ** k for i in range(u_degree + 1) for k in range(x_degree + 1)]
    matrix = np.stack(columns, axis=1)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the ring points do not fix the fit (repeated points)")
    solution, *_ = np.linalg.lstsq(matrix, np.log(f), rcond=None)
    return RingFit(vcenter, vspan, xcenter, solution.reshape(u_degree + 1, x_degree + 1))


def fit_error_pct(fit, points):
    """Largest |f_fit / f_run - 1| over (band, vctrl, f_run) points, in percent, signed."""
    errors = [100 * (float(fit.frequency(band, vctrl)) / f - 1) for band, vctrl, f in points]
    if not errors:
        raise ValueError("no check points")
    errors = measure.series("fit errors", errors)
    return float(errors[np.argmax(np.abs(errors))])


def circuit_kvco(below, above):
    """Kvco in Hz/V of the ring from two (vctrl, f) runs, below and above the point."""
    try:
        (v_below, f_below), (v_above, f_above) = below, above
    except (TypeError, ValueError) as error:
        raise ValueError("each run must be a (vctrl, f) pair") from error
    for name, f in (("f below", f_below), ("f above", f_above)):
        measure._number(name, f, positive=True)
    slope = float(measure.kvco([v_below, v_above], [f_below, f_above])[0])
    if slope <= 0:
        raise ValueError(f"f falls from {v_below:.3f} to {v_above:.3f} V")
    return slope


def kvco_error_pct(model_kvco, circuit_kvco):
    """Largest |model / circuit - 1| over matching Kvco values, in percent."""
    model_kvco = measure.series("model Kvco", model_kvco)
    circuit_kvco = measure.series("circuit Kvco", circuit_kvco)
    if model_kvco.size != circuit_kvco.size:
        raise ValueError(f"{model_kvco.size} model values for {circuit_kvco.size} circuit values")
    if np.any(model_kvco <= 0) or np.any(circuit_kvco <= 0):
        raise ValueError("Kvco must be positive")
    return float(100 * np.max(np.abs(model_kvco / circuit_kvco - 1)))


# filter

def filter_from_admittance(low, y_low, high, y_high):
    """R, C1 and C2 of R-C1 in parallel with C2 from its admittance far below and far above the zero.

    Far below, Y = jω(C1 + C2). Far above, Y = 1/R + jωC2.
    """
    low = measure._number("low frequency", low, positive=True)
    high = measure._number("high frequency", high, positive=True)
    if not high > 1e3 * low:
        raise ValueError("the two frequencies must lie far apart")
    y_low, y_high = complex(y_low), complex(y_high)
    if not all(math.isfinite(part) for part in (y_low.real, y_low.imag, y_high.real, y_high.imag)):
        raise ValueError("admittance holds NaN or infinite values")
    total = y_low.imag / (2 * math.pi * low)
    c2 = y_high.imag / (2 * math.pi * high)
    if y_high.real <= 0 or c2 <= 0 or total <= c2:
        raise ValueError(f"admittance does not fit R-C1 parallel C2: {y_low}, {y_high}")
    return Filter(1 / y_high.real, total - c2, c2)


# loop

def loop_figures(icp, kvco, ratio, delay, loop_filter):
    """Unity-gain frequency in Hz and phase margin in degrees of the exact open-loop gain."""
    icp = measure._number("icp", icp, positive=True)
    kvco = measure._number("kvco", kvco, positive=True)
    ratio = measure._number("ratio", ratio, positive=True)
    delay = measure._number("delay", delay)
    if delay < 0:
        raise ValueError(f"delay must not be negative, got {delay}")
    fc = float(unity_gain(icp, kvco, ratio, delay, loop_filter))
    return fc, float(phase_margin(fc, delay, loop_filter))


def gain_magnitude(f, icp, kvco, ratio, delay, loop_filter):
    return float(np.abs(open_loop(f, icp, kvco, ratio, delay, loop_filter)))


def window_margin(vctrl, low, high):
    """Distance of vctrl from the nearer window edge, negative outside."""
    vctrl = measure._number("vctrl", vctrl)
    if not high > low:
        raise ValueError(f"window {low:g} to {high:g} V is empty")
    return min(vctrl - low, high - vctrl)


# lock

def settle_time(times, offsets, band=SETTLE_BAND, final=FINAL_OFFSETS):
    """Time of the first offset after which every offset stays within band of the final phase.

    The final phase is the mean of the last `final` offsets, which must themselves lie
    within the band, or the loop has not settled in the run.
    """
    times = measure.increasing("offset times", times, final)
    offsets = measure.series("offsets", offsets, final)
    if times.size != offsets.size:
        raise ValueError(f"{times.size} times for {offsets.size} offsets")
    outside = np.abs(offsets - np.mean(offsets[-final:])) > band
    if np.any(outside[-final:]):
        raise ValueError(f"the last {final} offsets do not stay within {band * 1e12:g} ps")
    if not np.any(outside):
        return float(times[0])
    return float(times[np.flatnonzero(outside)[-1] + 1])


def lock_time(release, locked_rise, times, offsets, band=SETTLE_BAND):
    """Reset release to the later of the lock flag and the phase settling within band."""
    release = measure._number("release", release)
    locked_rise = measure._number("locked rise", locked_rise)
    if locked_rise < release:
        raise ValueError("the lock flag rose before reset release")
    return max(locked_rise, settle_time(times, offsets, band)) - release


def response_error_pct(model, transistor, step):
    """Largest difference of two step responses, as a share of the step in percent.

    Each response is the fb-minus-ref offsets of the cycles after the step, the two runs
    started from the same offset before it.
    """
    model = measure.series("model response", model, 1)
    transistor = measure.series("transistor response", transistor, 1)
    if model.size != transistor.size:
        raise ValueError(f"responses of {model.size} and {transistor.size} cycles")
    step = measure._number("step", step)
    if step == 0:
        raise ValueError("step must not be zero")
    return float(100 * np.max(np.abs(model - transistor)) / abs(step))


def edge_offsets(phase, frequency, fb_delay, ratio, period):
    """fb minus ref in seconds at each ref edge, from the model ring's phase sampled there.

    The ring's fb rises where (phase - f·fb_delay) / ratio passes a whole number, and the
    samples lie on successive ref edges, so a ref edge sits at a whole number of reference
    periods. Positive when fb is late, wrapped into half a period either side.
    """
    phase = measure.series("phase", phase)
    frequency = measure.series("frequency", frequency)
    ratio = measure.series("ratio", ratio)
    if not phase.size == frequency.size == ratio.size:
        raise ValueError("phase, frequency and ratio must have one length")
    if np.any(frequency <= 0) or np.any(ratio <= 0):
        raise ValueError("frequency and ratio must be positive")
    period = measure._number("period", period, positive=True)
    fb_cycles = (phase - frequency * measure._number("fb_delay", fb_delay)) / ratio
    lag = -fb_cycles
    return period * (np.mod(lag + 0.5, 1.0) - 0.5)


# temperature check

def landing_offset(ring, band, preset, bands=16):
    """Half the larger step to a neighbouring band at preset, plus one 64-cycle count, as a share."""
    steps = []
    for other in (band - 1, band + 1):
        if 0 <= other < bands:
            low, high = sorted((float(ring.frequency(band, preset)), float(ring.frequency(other, preset))))
            steps.append(high / low - 1)
    if not steps:
        raise ValueError("a band needs a neighbour")
    return max(steps) / 2 + COUNT_SHARE


def far_end(ring, band, target, preset, side, drift, low, high):
    """Where the loop holds lock at the far temperature end after the worst landing.

    The ring's table is scaled so that the band at preset runs landing_offset above (side
    +1) or below (side -1) the target at the calibrating end. At the far end it runs
    `drift` times as fast as there. Returns the control voltage that gives the target
    there, searched SEARCH_REACH beyond the window, and that end's ring.
    """
    if side not in (-1, 1):
        raise ValueError(f"side must be -1 or +1, got {side}")
    drift = measure._number("drift", drift, positive=True)
    share = landing_offset(ring, band, preset)
    landed = ring.scaled(target * (1 + side * share) / float(ring.frequency(band, preset)))
    far = landed.scaled(drift)
    return far.vctrl_for(band, target, low - SEARCH_REACH, high + SEARCH_REACH), far
