#!/usr/bin/env python3
import math
import os

import numpy as np

# pair constants (the PDK draws each device with sigma(dVT) = 3.9 mV um / sqrt(WL))
A_VT = 5.5e-3
A_BETA = 0.71e-2
KIT_DEVICE_VT = 3.9e-3
GM_ID = 8.7
TARGET = 1.5e-2
WIDTH = 8.0
LENGTH = 2.0
SIGMA_W = 4e-3
SIGMA_L = 2e-3

BITS = 6
SAMPLES = 2000
SEED = 20250
SIGMAS = np.round(np.arange(0.5, 5.01, 0.25), 2) * 1e-2
PLOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc", "budget_yield.png")


def overdrive(gm_id):
    return 2.0 / gm_id


def area_terms(a_vt, a_beta, vov):
    return a_beta ** 2, 4.0 * a_vt ** 2 / vov ** 2


def area_min(a_vt, a_beta, vov, sigma):
    beta_term, vt_term = area_terms(a_vt, a_beta, vov)
    return 0.5 * (beta_term + vt_term) / sigma ** 2


def area_sigma(a_vt, a_beta, vov, area):
    beta_term, vt_term = area_terms(a_vt, a_beta, vov)
    return math.sqrt(0.5 * (beta_term + vt_term) / area)


def edge_terms(width, length, sigma_w=SIGMA_W, sigma_l=SIGMA_L):
    return sigma_w / width, sigma_l / length


def device_sigma(width, length, a_vt=A_VT, a_beta=A_BETA, vov=None):
    vov = overdrive(GM_ID) if vov is None else vov
    area = area_sigma(a_vt, a_beta, vov, width * length)
    width_term, length_term = edge_terms(width, length)
    return math.sqrt(area ** 2 + width_term ** 2 + length_term ** 2)


# cell weights and which cells each code turns on
def segmented_cells():
    weights = [8] * 7 + [4, 2, 1]
    table = np.zeros((64, 10), dtype=bool)
    for code in range(64):
        d5, d4, d3, d2, d1, d0 = ((code >> bit) & 1 for bit in range(5, -1, -1))
        both, msb, either = d5 & d4, d5, d5 | d4
        table[code] = [both, msb, either, d3, both, msb, either, d2, d1, d0]
    return weights, table


def binary_cells():
    weights = [32, 16, 8, 4, 2, 1]
    table = np.array([[(code >> bit) & 1 for bit in range(5, -1, -1)] for code in range(64)], dtype=bool)
    return weights, table


def unit_map(weights, table):
    owner = np.repeat(np.arange(len(weights)), weights)
    return table[:, owner].astype(float)


def endpoint_errors(levels):
    steps = levels.shape[1] - 1
    lsb = (levels[:, -1] - levels[:, 0]) / steps
    inl = (levels - levels[:, :1]) / lsb[:, None] - np.arange(steps + 1)
    dnl = np.diff(levels, axis=1) / lsb[:, None] - 1.0
    return inl, dnl


def monte_carlo(units, sigma, samples, rng):
    currents = 1.0 + sigma * rng.standard_normal((samples, units.shape[1]))
    return endpoint_errors(currents @ units.T)


def main():
    vov = overdrive(GM_ID)
    beta_term, vt_term = area_terms(A_VT, A_BETA, vov)
    minimum = area_min(A_VT, A_BETA, vov, TARGET)

    print("unit source area")
    print(f"  A_VT (pair)              = {A_VT * 1e3:.2f} mV um  (PDK device {KIT_DEVICE_VT * 1e3:.1f} mV um x sqrt(2) = {KIT_DEVICE_VT * math.sqrt(2) * 1e3:.2f})")
    print(f"  A_beta (pair)            = {A_BETA * 1e2:.2f} % um")
    print(f"  gm/Id                    = {GM_ID:.1f} /V")
    print(f"  VGS - VT = 2 / (gm/Id)   = {vov * 1e3:.1f} mV")
    print(f"  sigma(I)/I target        = {TARGET * 1e2:.2f} %")
    print(f"  A_beta^2                 = {beta_term * 1e4:.4f} %^2 um^2")
    print(f"  4 A_VT^2 / (VGS - VT)^2  = {vt_term * 1e4:.4f} %^2 um^2")
    print(f"  (WL)min                  = {minimum:.2f} um^2")

    area = area_sigma(A_VT, A_BETA, vov, WIDTH * LENGTH)
    width_term, length_term = edge_terms(WIDTH, LENGTH)
    total = device_sigma(WIDTH, LENGTH)
    print()
    print(f"chosen device W = {WIDTH:g} um, L = {LENGTH:g} um, WL = {WIDTH * LENGTH:g} um^2 ({WIDTH * LENGTH / minimum:.2f} x (WL)min)")
    print(f"  area term                = {area * 1e2:.3f} %")
    print(f"  width term {SIGMA_W * 1e3:.0f} nm / W      = {width_term * 1e2:.3f} %")
    print(f"  length term {SIGMA_L * 1e3:.0f} nm / L     = {length_term * 1e2:.3f} %")
    print(f"  sigma(I)/I               = {total * 1e2:.3f} %")
    print(f"  margin                   = {(TARGET - total) * 1e2:.3f} % points ({TARGET / total:.2f} x)")

    rng = np.random.default_rng(SEED)
    architectures = {"segmented": unit_map(*segmented_cells()), "binary": unit_map(*binary_cells())}
    yields = {}
    print()
    print(f"INL and DNL yield, |INL| and |DNL| at most 0.5 LSB, endpoint fit, {SAMPLES} samples a point")
    print("  sigma(I)/I   segmented INL  DNL     binary INL  DNL")
    for name, units in architectures.items():
        yields[name] = []
        for sigma in SIGMAS:
            inl, dnl = monte_carlo(units, sigma, SAMPLES, rng)
            yields[name].append((np.mean(np.max(np.abs(inl), axis=1) <= 0.5),
                                 np.mean(np.max(np.abs(dnl), axis=1) <= 0.5)))
    for k, sigma in enumerate(SIGMAS):
        seg, bin_ = yields["segmented"][k], yields["binary"][k]
        print(f"  {sigma * 1e2:8.2f} %   {seg[0]:11.3f} {seg[1]:6.3f}   {bin_[0]:10.3f} {bin_[1]:6.3f}")

    expected = 0.5 * math.sqrt(2 ** BITS - 1) * TARGET
    print()
    print(f"midscale INL at sigma(I)/I = {TARGET * 1e2:.2f} %, sigma_INL = 0.5 sqrt(2^{BITS} - 1) sigma(I)/I = {expected:.4f} LSB")
    for name, units in architectures.items():
        inl, dnl = monte_carlo(units, TARGET, SAMPLES, rng)
        measured = np.std(inl[:, 2 ** (BITS - 1)], ddof=1)
        inl_max = np.max(np.abs(inl), axis=1)
        dnl_max = np.max(np.abs(dnl), axis=1)
        print(f"  {name:9s}  Monte Carlo {measured:.4f} LSB, ratio {measured / expected:.3f}, "
              f"max |INL| mean + 3 sigma {inl_max.mean() + 3 * inl_max.std():.3f} LSB, "
              f"max |DNL| mean + 3 sigma {dnl_max.mean() + 3 * dnl_max.std():.3f} LSB")

    write_plot(yields)
    print()
    print(f"yield plot written to {os.path.relpath(PLOT)}")


def write_plot(yields):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    percent = SIGMAS * 1e2
    styles = {"segmented": "-", "binary": "--"}
    for name, rows in yields.items():
        rows = np.array(rows)
        axes.plot(percent, rows[:, 0] * 1e2, styles[name], color="tab:blue", marker="o", markersize=3, label=f"INL, {name}")
        axes.plot(percent, rows[:, 1] * 1e2, styles[name], color="tab:red", marker="s", markersize=3, label=f"DNL, {name}")
    axes.axvline(TARGET * 1e2, color="gray", linewidth=0.8)
    axes.set_xlabel("unit current mismatch sigma(I)/I (%)")
    axes.set_ylabel("yield at 0.5 LSB (%)")
    axes.set_xlim(percent[0], percent[-1])
    axes.set_ylim(-2, 102)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(PLOT), exist_ok=True)
    figure.savefig(PLOT)
    plt.close(figure)


if __name__ == "__main__":
    main()
