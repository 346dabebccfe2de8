"""Kit reference bench command."""

import pytest

from hustle import reference

ROOT = reference.ROOT


def test_includes_follow_the_decks_own_parameters(tmp_path):
    text = reference.deck_text(ROOT / "benches/ref_levelup.sp", "HEADER", "NETLIST", "IO")
    print(text[:1200])
    defaults = text.index(".param vdd=1.2 vddh=3.3")
    header = text.index(".include HEADER")
    assert defaults < header < text.index(".include NETLIST") < text.index(".include IO") < text.index(".control")
    assert text.startswith("sg13g2_LevelUp testbench")


def test_deck_without_a_control_block_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(reference.ReferenceError, match="no control block"):
        reference.deck_text(deck, "HEADER", "NETLIST", "IO")


def test_run_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert reference.main(["ref_levelup"]) == 1
    assert "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST is not set" in capsys.readouterr().err


@pytest.mark.parametrize("bench, says", [("ls_cm_x1", "tests no kit cell"), ("nobench", "there is no bench nobench")])
def test_bench_of_no_kit_cell_fails(tmp_path, monkeypatch, capsys, bench, says):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    assert reference.main([bench]) == 1
    assert says in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert reference.main(["ref_levelup"]) == 1
    assert "does not exist" in capsys.readouterr().err
