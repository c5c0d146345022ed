"""Datasheet plot inputs."""

import pathlib
import shutil

import pytest

from hmix import plots

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_phase_figures_reads_each_corner(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "plots", folder)
    (folder / "spec/phase/ff_hot/command.log").write_text((folder / "spec/phase/tt/command.log").read_text())
    found = plots.phase_figures(folder)
    assert found["ss_cold"][2440] == (90.216, -0.0288)
    assert set(found) == {"tt", "ss_cold", "ff_hot"}


def test_phase_figures_refuses_a_log_without_a_frequency():
    with pytest.raises(ValueError):
        plots.phase_figures(CASES / "plots")


def test_phase_figures_refuses_a_missing_corner(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.phase_figures(tmp_path)
