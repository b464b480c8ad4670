"""Figures that the benches compute outside ngspice."""

import numpy as np
from scipy.integrate import trapezoid

FULL_SCALE_CHARGE = 252e-6 * 50e-6  # 12.6 nC


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""


def _checked(*arrays):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    length = len(arrays[0])
    for array in arrays:
        if len(array) != length or length < 2:
            raise MeasureError("arrays of unequal or too short length")
        if not np.all(np.isfinite(array)):
            raise MeasureError("non-finite value")
    return arrays


def stretches(mask):
    """First and last index of every run of samples over which mask holds."""
    edges = np.diff(np.concatenate(([0], np.asarray(mask).astype(int), [0])))
    return np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1


# LINEARITY
def endpoint_linearity(currents):
    """INL and DNL in LSB against the line through the first and last code."""
    (currents,) = _checked(currents)
    codes = np.arange(len(currents))
    lsb = (currents[-1] - currents[0]) / codes[-1]
    if lsb <= 0:
        raise MeasureError("transfer curve does not rise")
    inl = (currents - (currents[0] + codes * lsb)) / lsb
    dnl = np.diff(currents) / lsb - 1.0
    return inl, dnl


def inl_lsb(currents):
    return abs(worst(endpoint_linearity(currents)[0]))


def dnl_lsb(currents):
    return abs(worst(endpoint_linearity(currents)[1]))


def worst(figures):
    """The figure of largest magnitude over mismatch samples, sign kept."""
    figures = np.asarray(list(figures), dtype=float)
    if figures.size == 0 or not np.all(np.isfinite(figures)):
        raise MeasureError("no samples, or a sample without a figure")
    return float(figures[np.argmax(np.abs(figures))])


# CHARGE
def charge(time, current, start, stop):
    """Signed charge of current over [start, stop], end points interpolated."""
    time, current = _checked(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start}..{stop} outside the run {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(trapezoid(i, t))


def residual_pct(cathodic, anodic, full_scale=FULL_SCALE_CHARGE):
    """Net charge left on the double layer as a share of the full-scale phase charge.

    Both charges are signed integrals of one load current, so a balanced pulse sums to zero and a
    pulse whose anodic phase carries more is positive.
    """
    if cathodic * anodic >= 0:
        raise MeasureError("phases do not have opposite signs")
    return 100.0 * (cathodic + anodic) / full_scale


# STAIRCASES
def gray(index):
    """The Gray code visited at a given step of a Gray count."""
    return index ^ (index >> 1)


def slot_means(time, signal, bounds, start=0.8, end=0.98):
    """Mean of the signal over [start, end] of each slot between successive bounds."""
    time, signal = _checked(time, signal)
    bounds = np.asarray(bounds, dtype=float)
    if bounds.ndim != 1 or len(bounds) < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasureError("slot bounds do not rise")
    if bounds[-1] > time[-1]:
        raise MeasureError(f"run ends at {time[-1]:.4g} s, before the last slot ends at {bounds[-1]:.4g} s")
    length = np.diff(bounds)
    return np.array([charge(time, signal, first + start * width, first + end * width) / ((end - start) * width)
                     for first, width in zip(bounds[:-1], length)])


# OUTPUT CHARACTERISTIC
def compliance(headroom, current, reference=1.0, drop=0.01):
    """Headroom below the reference at which the current first falls by drop from its value there."""
    headroom, current = _checked(headroom, current)
    order = np.argsort(headroom)
    headroom, current = headroom[order], current[order]
    if not headroom[0] < reference <= headroom[-1]:
        raise MeasureError("sweep does not span the reference headroom")
    target = (1.0 - drop) * np.interp(reference, headroom, current)

    below = np.nonzero((headroom <= reference) & (current < target))[0]
    if below.size == 0:
        raise MeasureError("current never falls below the target in the sweep")
    last = below[-1]
    h0, h1 = headroom[last], headroom[last + 1]
    i0, i1 = current[last], current[last + 1]
    return float(h0 + (target - i0) * (h1 - h0) / (i1 - i0))


def rout(headroom, admittance, low=0.6, high=1.5):
    """Least output resistance over [low, high] from small-signal output admittances."""
    headroom, admittance = _checked(headroom, admittance)
    inside = (headroom >= low - 1e-6) & (headroom <= high + 1e-6)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few points in the headroom window")
    largest = np.max(np.abs(admittance[inside]))
    return float("inf") if largest == 0 else float(1.0 / largest)


# SETTLING
def settle_time(time, signal, start, tolerance=0.01, final_window=2e-6):
    """Time from start until the signal last leaves a band of tolerance around its final value.

    The final value is the mean over the last final_window of the run.
    """
    time, signal = _checked(time, signal)
    if not (time[0] <= start < time[-1] - final_window):
        raise MeasureError("start lies outside the run or inside the final window")
    tail = time >= time[-1] - final_window
    final = float(np.mean(signal[tail]))
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.nonzero((time >= start) & (np.abs(signal - final) > tolerance * abs(final)))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time) or tail[last]:
        raise MeasureError("signal has not settled by the end of the run")
    return float(time[last + 1] - start)
