"""Operating point fallbacks of the deck runner"""

import pytest

from hmix import spice

DECK = "* deck\n.option method=trap reltol=1e-3 gminfactor=3\n.tran 1e-11 1e-9\n.end\n"


def test_gmin_factor_is_replaced_or_added():
    assert "gminfactor=4" in spice.with_gmin_factor(DECK, 4) and "gminfactor=3" not in spice.with_gmin_factor(DECK, 4)
    plain = spice.with_gmin_factor("* deck\n.tran 1e-11 1e-9\n.end\n", 2)
    assert plain.endswith(".option gminfactor=2\n.end\n")


def fake_ngspice(monkeypatch, converging):
    """ngspice whose operating point converges only at the factors given; returns the factors it was asked."""
    asked = []

    def once(text, folder, timeout, name):
        factor = int(text.split("gminfactor=")[1].split()[0])
        asked.append(factor)
        (folder / f"{name}.log").write_text(f"factor {factor}\n")
        if factor not in converging:
            raise spice.OperatingPointError(f"ngspice failed in {folder}: Error: Transient op failed")
        return f"factor {factor}\n"

    monkeypatch.setattr(spice, "execute_once", once)
    return asked


def test_a_failed_operating_point_runs_again_with_the_next_factor(monkeypatch, tmp_path, capsys):
    asked = fake_ngspice(monkeypatch, {2})
    assert spice.execute(DECK, tmp_path) == "factor 2\n"
    assert asked == [3, 4, 2]
    assert "running it again with gmin factor 4" in capsys.readouterr().out
    assert (tmp_path / "run.no_op.log").read_text() == "factor 4\n"


def test_no_fallback_or_no_factor_left_fails(monkeypatch, tmp_path):
    asked = fake_ngspice(monkeypatch, set())
    with pytest.raises(spice.OperatingPointError):
        spice.execute(DECK, tmp_path / "paired", fallbacks=())
    assert asked == [3]
    with pytest.raises(spice.OperatingPointError):
        spice.execute(DECK, tmp_path / "alone")
    assert asked == [3, 3, 4, 2, 5]
