import sys
from pathlib import Path

import pytest

from conftest import CASES

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

from coupling import NetlistError, compare, main, read_couplings, table, total  # noqa: E402


def test_small_netlist_totals():
    coupling = read_couplings(CASES / "coupling_small.spice")
    assert total(coupling, "trim_l") == pytest.approx(11.5)
    assert total(coupling, "trim_r") == pytest.approx(14.0)
    assert total(coupling, "inp") == pytest.approx(4.25)
    assert total(coupling, "inn") == pytest.approx(4.0)


def test_small_netlist_table():
    rows = table(read_couplings(CASES / "coupling_small.spice")).splitlines()
    assert rows[0] == "| fF | trim_l | trim_r | inp | inn |"
    assert "| up | 0.50 | 3.00 | 0.00 | 0.00 |" in rows
    assert "| nbias | 0.00 | 0.00 | 0.25 | 1.00 |" in rows
    assert "| switching nets and nbias | 0.50 | 3.00 | 0.25 | 1.00 |" in rows


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        read_couplings(CASES / "coupling_garbled.spice")


def test_missing_netlist_fails(tmp_path, capsys):
    assert main(["coupling.py", str(tmp_path / "none.spice")]) == 1
    assert "coupling:" in capsys.readouterr().err


def test_netlist_without_first_stage_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nC0 a b 1f\n.ends other\n")
    with pytest.raises(NetlistError):
        table(read_couplings(path))


def test_before_and_after_columns():
    before = read_couplings(CASES / "coupling_small.spice")
    after = read_couplings(CASES / "coupling_after.spice")
    rows = compare(before, after).splitlines()
    assert rows[0] == ("| fF | trim_l before | trim_r before | trim_l after | trim_r after"
                       " | inp before | inn before | inp after | inn after |")
    assert "| total wiring | 11.50 | 14.00 | 8.75 | 8.25 | 4.25 | 4.00 | 3.00 | 3.50 |" in rows
    assert "| up | 0.50 | 3.00 | 0.75 | 0.25 | 0.00 | 0.00 | 0.00 | 0.00 |" in rows


def test_before_and_after_in_the_other_order():
    before = read_couplings(CASES / "coupling_after.spice")
    after = read_couplings(CASES / "coupling_small.spice")
    rows = compare(before, after).splitlines()
    assert "| up | 0.75 | 0.25 | 0.50 | 3.00 | 0.00 | 0.00 | 0.00 | 0.00 |" in rows


def test_compare_with_garbled_netlist_fails(capsys):
    assert main(["coupling.py", str(CASES / "coupling_small.spice"),
                 str(CASES / "coupling_garbled.spice")]) == 1
    assert "coupling:" in capsys.readouterr().err


def test_three_netlists_fail(capsys):
    small = str(CASES / "coupling_small.spice")
    assert main(["coupling.py", small, small, small]) == 1
    assert "coupling:" in capsys.readouterr().err
