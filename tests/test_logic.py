import os
import subprocess
import sys

import pytest

from conftest import PYTHON
from logic_bench import REPORTED, parse_output

GOOD = """checks = 4138
model_checks = 4137
failures = 0
reset_unknown_outputs = 0
"""


def test_good_output():
    figures, messages = parse_output(GOOD)
    assert figures == {"checks": 4138, "model_checks": 4137, "failures": 0, "reset_unknown_outputs": 0}
    assert messages == []


def test_failures_listed():
    text = "failure: at 72000 ps, code 000000, expected 100000\n" * 2 + GOOD.replace("failures = 0", "failures = 2")
    figures, messages = parse_output(text)
    assert figures["failures"] == 2
    assert messages == ["at 72000 ps, code 000000, expected 100000"] * 2


def test_failures_beyond_the_listed_ones():
    text = "failure: x\n" * REPORTED + GOOD.replace("failures = 0", "failures = 1960")
    figures, _ = parse_output(text)
    assert figures["failures"] == 1960


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("reset_unknown_outputs = 0\n", ""), "reset_unknown_outputs"),
    (GOOD + "FATAL: model/piadac.sv:120: piadac_model: bad line\n", "not understood"),
    (GOOD.replace("failures = 0", "failures = -1"), "not understood"),
    (GOOD.replace("failures = 0", "failures = 0.5"), "not understood"),
    (GOOD + "failures = 0\n", "twice"),
    (GOOD.replace("model_checks = 4137", "model_checks = 0"), "checked nothing"),
    (GOOD.replace("failures = 0", "failures = 3"), "listed 0"),
    ("failure: x\n" + GOOD, "listed 1"),
    ("", "did not print"),
])
def test_bad_output(text, words):
    with pytest.raises(ValueError, match=words):
        parse_output(text)


def bench(root, folder):
    script = os.path.join(PYTHON, "logic_bench.py")
    return subprocess.run([sys.executable, script, "--root", str(root), "--dir", str(folder)],
                          capture_output=True, text=True)


def test_missing_model(tmp_path):
    (tmp_path / "rtl").mkdir()
    for name in ("piadac_frontend.sv", "piadac_frontend_tb.sv"):
        (tmp_path / "rtl" / name).write_text("module placeholder; endmodule\n")
    result = bench(tmp_path, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "model/piadac.sv does not exist" in result.stderr


def test_compile_error(tmp_path):
    for name in ("rtl/piadac_frontend.sv", "model/piadac.sv", "rtl/piadac_frontend_tb.sv"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text("module broken(\n")
    result = bench(tmp_path, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "iverilog failed" in result.stderr
