import hashlib
import json
import os

import numpy as np
import pytest

import datasheet


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", str(tmp_path))
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "block.spice").write_text(".subckt block a b\n.ends\n")
    folder = tmp_path / "build" / "signoff" / "piadac"
    folder.mkdir(parents=True)
    return tmp_path


def write_report(project, **changes):
    digest = hashlib.sha256((project / "circuits" / "block.spice").read_bytes()).hexdigest()
    report = {"verdict": "OPEN", "inputs": {"circuits/block.spice": digest}, "checks": {}}
    report.update(changes)
    path = project / "build" / "signoff" / "piadac" / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_report_of_these_sources_is_read(project):
    write_report(project)
    report = datasheet.read_report("signoff/piadac.toml")
    assert report["verdict"] == "OPEN"


def test_missing_report_fails(project):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_report("signoff/piadac.toml")


def test_report_of_other_sources_fails(project):
    write_report(project)
    (project / "circuits" / "block.spice").write_text(".subckt block a b c\n.ends\n")
    with pytest.raises(datasheet.DatasheetError, match="other sources"):
        datasheet.read_report("signoff/piadac.toml")


def test_report_without_verdict_fails(project):
    path = write_report(project)
    report = json.loads(path.read_text())
    del report["verdict"]
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="verdict"):
        datasheet.read_report("signoff/piadac.toml")


def test_values_are_grouped_by_row_and_corner(project):
    path = project / "build" / "signoff" / "piadac" / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row,where,value,unit,netlist\n"
                    "sfdr,tt,42.9,dBc,schematic\n"
                    "sfdr,ss_hot,40.1,dBc,schematic\n"
                    'inl,"tt, 3sigma of 30 samples",0.12,LSB,schematic\n')
    values = datasheet.read_values("signoff/piadac.toml")
    assert values["sfdr"] == [("tt", 42.9), ("ss_hot", 40.1)]
    assert values["inl"] == [("tt", 0.12)]


def test_garbled_values_fail(project):
    path = project / "build" / "signoff" / "piadac" / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row,where,value,unit,netlist\nsfdr,tt,forty,dBc,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.read_values("signoff/piadac.toml")


def test_garbled_spectra_fail(tmp_path):
    path = tmp_path / "spectra.csv"
    path.write_text("bin,transistor_v\n1,0.1\n2,0.2\n")
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.plot_spectrum(str(tmp_path / "out.png"), str(path))
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.plot_spectrum(str(tmp_path / "out.png"), str(tmp_path / "none.csv"))


def test_spectra_plot_is_written(tmp_path):
    path = tmp_path / "spectra.csv"
    bins = np.arange(1, 65)
    amplitude = np.where(bins == 61, 0.4, 1e-4)
    rows = "\n".join(f"{b},{a},{a * 1.1}" for b, a in zip(bins, amplitude))
    path.write_text("bin,transistor_v,model_v\n" + rows + "\n")
    datasheet.plot_spectrum(str(tmp_path / "out.png"), str(path))
    assert os.path.getsize(tmp_path / "out.png") > 1000
