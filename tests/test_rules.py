"""Rule table read from the kit."""

import json

import pytest

from hustle import kit, layers, rules


def test_well_spacing_reads_from_the_kit():
    assert rules.load()["NW.b1"] == pytest.approx(1.80)


def test_missing_rule_names_itself():
    with pytest.raises(rules.RuleError, match="NW.zz"):
        rules.load()["NW.zz"]


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tech.json"
    path.write_text('{"techParams": {"NW_b1": 1.8,')
    with pytest.raises(rules.RuleError, match="not valid JSON"):
        rules.load(path=path)


def test_table_without_parameters_fails(tmp_path):
    path = tmp_path / "tech.json"
    path.write_text(json.dumps({"Layers": {}}))
    with pytest.raises(rules.RuleError, match="techParams"):
        rules.load(path=path)


def test_text_value_is_refused(tmp_path):
    path = tmp_path / "tech.json"
    path.write_text(json.dumps({"techParams": {"NW_b1": "1.8"}}))
    with pytest.raises(rules.RuleError, match="not a number"):
        rules.load(path=path)["NW.b1"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="cannot read"):
        rules.load(path=tmp_path / "absent.json")


def test_unknown_kit_fails():
    with pytest.raises(rules.RuleError, match="nokit"):
        rules.load("nokit")


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_layer_map_gives_kit_numbers():
    table = layers.load()
    assert table["Activ"] == (1, 0)
    assert table["Metal1.pin"] == (8, 2)
    assert table["ThickGateOx"] == (44, 0)


def test_unknown_layer_fails():
    with pytest.raises(layers.LayerError, match="Metal9"):
        layers.load()["Metal9"]


def test_layer_map_of_unknown_kit_fails():
    with pytest.raises(layers.LayerError, match="nokit"):
        layers.load("nokit")


@pytest.mark.parametrize("text, size", [("0.30u", 0.30), ("300n", 0.30), ("3e-7", 0.30)])
def test_sizes_are_read_in_um(tmp_path, text, size):
    path = tmp_path / "tech.json"
    path.write_text(json.dumps({"techParams": {"pmosHV_minW": text}}))
    assert rules.load(path=path).size("pmosHV_minW") == pytest.approx(size)


def test_kit_minimum_hv_pmos_width():
    assert rules.load().size("pmosHV_minW") == pytest.approx(0.30)


@pytest.mark.parametrize("values, says", [({"pmosHV_minW": "wideu"}, "not a size"), ({}, "is not in")])
def test_odd_or_missing_size_fails(tmp_path, values, says):
    path = tmp_path / "tech.json"
    path.write_text(json.dumps({"techParams": values}))
    with pytest.raises(rules.RuleError, match=says):
        rules.load(path=path).size("pmosHV_minW")


@pytest.mark.parametrize("text, value", [("1.5m", 1.5e-3), ("40p", 40e-12), ("2e-3", 2e-3), ("7", 7.0)])
def test_quantities_take_their_si_prefix(text, value):
    assert rules.Rules({"cmim_caspec": text}, "stand-in").quantity("cmim_caspec") == pytest.approx(value)


def test_kit_capacitance_per_area():
    assert rules.get().quantity("cmim_caspec") == pytest.approx(1.5e-3)


@pytest.mark.parametrize("values, says", [({"cmim_caspec": "1.5 mF"}, "is not a number"),
                                          ({"cmim_caspec": "1.5x"}, "is not a number"),
                                          ({}, "cmim_caspec is not in stand-in")])
def test_odd_or_missing_quantity_fails(values, says):
    with pytest.raises(rules.RuleError, match=says):
        rules.Rules(values, "stand-in").quantity("cmim_caspec")
