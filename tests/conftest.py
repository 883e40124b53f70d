import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = os.path.join(ROOT, "python")
sys.path.insert(0, PYTHON)


def raw_text(plots, binary=True, title="test deck"):
    chunks = []
    for plotname, vectors in plots:
        names = list(vectors)
        columns = [np.asarray(vectors[name]) for name in names]
        complex_data = any(np.iscomplexobj(column) for column in columns)
        points = len(columns[0])
        header = [
            f"Title: {title}",
            "Date: Thu Jan  1 00:00:00  1970",
            f"Plotname: {plotname}",
            f"Flags: {'complex' if complex_data else 'real'}",
            f"No. Variables: {len(names)}",
            f"No. Points: {points}",
            "Variables:",
        ]
        header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
        if binary:
            header.append("Binary:")
            chunks.append(("\n".join(header) + "\n").encode())
            table = np.column_stack(columns)
            if complex_data:
                table = np.column_stack([table.real, table.imag]).reshape(points, 2, -1).transpose(0, 2, 1)
            chunks.append(np.ascontiguousarray(table, dtype="<f8").tobytes())
        else:
            header.append("Values:")
            lines = []
            for point in range(points):
                for k, column in enumerate(columns):
                    value = column[point]
                    text = f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"
                    lines.append(f" {point}\t{text}" if k == 0 else f"\t{text}")
                lines.append("")
            chunks.append(("\n".join(header + lines) + "\n").encode())
    return b"".join(chunks)


@pytest.fixture
def write_raw():
    def write(path, plots, binary=True):
        if isinstance(plots, tuple):
            plots = [plots]
        with open(path, "wb") as stream:
            stream.write(raw_text(plots, binary))
        return path
    return write


CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture
def run_post():
    def run(script, folder, *options, use_env=True, log="run_clean.log"):
        # every post checks the deck's log first, so the folder it reads gets one from tests/cases
        # unless the test passes log=None and sets up run.log itself
        if log is not None:
            options = list(map(str, options))
            target = options[options.index("--dir") + 1] if "--dir" in options else folder
            shutil.copyfile(os.path.join(CASES, log), os.path.join(target, "run.log"))
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if use_env:
            environment["SIGNOFF_DIR"] = str(folder)
        result = subprocess.run(
            [sys.executable, os.path.join("python", script), *map(str, options)],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return result, figures
    return run


def assert_fails(result, *words):
    assert result.returncode == 1
    assert result.stdout == ""
    message = result.stderr.strip()
    assert message and "\n" not in message, result.stderr
    for word in words:
        assert word in message, message
