from dataclasses import dataclass

import numpy as np


@dataclass
class Sfdr:
    sfdr_db: float
    fundamental: float
    spur_bin: int
    spur: float


def resample(t, v, start, period, periods, points):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value records must be flat and of the same length")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("record holds non-finite values")
    if not np.all(np.diff(t) > 0):
        index = int(np.flatnonzero(np.diff(t) <= 0)[0])
        raise ValueError(f"time is not increasing at point {index + 1} (t = {t[index + 1]:.6g} s)")
    if not (period > 0 and int(periods) == periods and periods >= 1
            and int(points) == points and points >= 1):
        raise ValueError(f"bad resampling grid: period {period}, periods {periods}, points {points}")

    periods = int(periods)
    points = int(points)
    stop = start + periods * period
    slack = 1e-6 * period
    if t[0] > start + slack or t[-1] < stop - slack:
        raise ValueError(
            f"record covers {t[0]:.6g} s to {t[-1]:.6g} s, "
            f"not the measured span {start:.6g} s to {stop:.6g} s")

    times = start + (np.arange(periods * points) + 0.5) * period / points
    return np.interp(times, t, v)


def amplitudes(samples):
    """Peak amplitude of each bin of a coherent record (the Nyquist bin has no mirror image)."""
    samples = np.asarray(samples, dtype=float)
    amplitude = 2.0 * np.abs(np.fft.rfft(samples)) / samples.size
    if samples.size % 2 == 0:
        amplitude[-1] /= 2.0
    return amplitude


def sfdr(samples, periods, tone_bin, zone=None):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ValueError("samples must be a flat record of finite values")
    if int(periods) != periods or periods < 2:
        raise ValueError(f"bad number of periods {periods}")
    periods = int(periods)
    count = samples.size
    if count == 0 or count % periods:
        raise ValueError(f"{count} samples do not fit {periods} periods")
    if zone is None:
        zone = periods // 2
    if int(zone) != zone or not 2 <= zone <= count // 2:
        raise ValueError(f"zone {zone} is outside 2 to {count // 2} bins")
    zone = int(zone)
    if int(tone_bin) != tone_bin or not 1 <= tone_bin <= zone:
        raise ValueError(f"tone bin {tone_bin} is outside 1 to {zone}")
    tone_bin = int(tone_bin)

    amplitude = amplitudes(samples)

    others = amplitude[1:zone + 1].copy()
    others[tone_bin - 1] = -1.0
    spur_bin = int(np.argmax(others)) + 1
    fundamental = float(amplitude[tone_bin])
    spur = float(amplitude[spur_bin])
    if spur <= 0:
        raise ValueError("spectrum has no spur at all, SFDR is unbounded")
    if fundamental <= 0:
        raise ValueError(f"no signal at the tone bin {tone_bin}")
    return Sfdr(20.0 * np.log10(fundamental / spur), fundamental, spur_bin, spur)
