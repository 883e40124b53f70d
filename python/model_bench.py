#!/usr/bin/env python3
import os
import re

import numpy as np

import model_run
from linearity import inl_dnl, worst
from model_params import (ROOT, characterise_into, deck, deck_body, read_text, setting_from, simulate, vector,
                          weight_error)
from postcommon import UsageError, run
from spectrum import amplitudes, sfdr

SPECTRUM_DECK = os.path.join(ROOT, "benches", "spectrum.sp")


def deck_tone(path):
    """Sample rate and tone bin from the deck's .param lines."""
    values = {}
    for line in read_text(path).splitlines():
        if line.strip().lower().startswith(".param"):
            values.update((name.lower(), value) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))
    try:
        fs, tone_bin = float(values["fs"]), int(values["tone"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no plain '.param fs=... tone=...' values") from None
    if not fs > 0 or tone_bin < 1:
        raise ValueError(f"{path}: fs {fs} and tone {tone_bin} must be positive")
    return fs, tone_bin


def measure(t, vdiff, fs, tone_bin):
    """SFDR and the peak amplitude of bins 1 to 64, from the resampled record."""
    samples = model_run.resampled(t, vdiff, fs)
    return sfdr(samples, model_run.MEASURED, tone_bin), amplitudes(samples)[1:model_run.MEASURED // 2 + 1]


def write_spectra(path, transistor, model):
    if len(transistor) != len(model):
        raise ValueError("the two spectra differ in length")
    with open(path, "w") as stream:
        stream.write("bin,transistor_v,model_v\n")
        for k, (first, second) in enumerate(zip(transistor, model), 1):
            stream.write(f"{k},{first:.6e},{second:.6e}\n")


def transistor_tone(setting, fs, tone_bin):
    title = f"piadac model bench, transistor spectrum at bin {tone_bin}"
    (plots,) = simulate(setting.folder, "spectrum", deck(setting, title, deck_body(SPECTRUM_DECK)),
                        ["spectrum.raw"], operating_point=False)
    if len(plots) != 1:
        raise ValueError(f"the spectrum run wrote {len(plots)} plots, expected one")
    t = np.real(vector(plots[0], "time"))
    vdiff = np.real(vector(plots[0], "vdiff"))
    return measure(t, vdiff, fs, tone_bin)


def weights(setting):
    result, path = characterise_into(setting)
    cell, error = weight_error(result.currents)
    levels = model_run.static(path, setting.folder)
    inl, dnl, _ = inl_dnl(levels)
    return [
        ("weight_error_lsb", error),
        ("weight_error_cell", cell),
        ("t_ins_ps", result.parameters.t_ins * 1e12),
        ("model_inl_lsb", abs(worst(inl)[1])),
        ("model_dnl_lsb", abs(worst(dnl)[1])),
    ]


def tone(setting):
    fs, tone_bin = deck_tone(SPECTRUM_DECK)
    _, path = characterise_into(setting)
    t, vdiff = model_run.tone(path, fs, tone_bin, setting.folder)
    model, model_spectrum = measure(t, vdiff, fs, tone_bin)
    transistor, transistor_spectrum = transistor_tone(setting, fs, tone_bin)
    write_spectra(os.path.join(setting.folder, "model_spectrum.csv"), transistor_spectrum, model_spectrum)
    return [
        ("sfdr_gap_db", abs(model.sfdr_db - transistor.sfdr_db)),
        ("model_sfdr_db", model.sfdr_db),
        ("sfdr_db", transistor.sfdr_db),
        ("model_spur_bin", model.spur_bin),
        ("spur_bin", transistor.spur_bin),
    ]


def main(argv):
    commands = {"weights": weights, "tone": tone}
    if len(argv) != 1 or argv[0] not in commands:
        raise UsageError(f"usage: model_bench.py {{{'|'.join(commands)}}}")
    return commands[argv[0]](setting_from())


if __name__ == "__main__":
    run(main)
