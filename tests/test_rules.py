"""The rule table: complete, cited, and the loader refuses bad values with a message that names
the file, the key, the value and the rule."""
import re

import pytest
import yaml

from edgeslice.layout import rules
from edgeslice.layout.rules import RuleError


def test_table_loads_and_every_value_is_cited():
    R = rules.load()
    assert R.template.row_height == pytest.approx(4.08)
    assert R.template.site_width == pytest.approx(0.46)
    assert R.template.rail_w == pytest.approx(0.48)
    assert R.grid.manufacturing == pytest.approx(0.005)
    for key, e in R.entries.items():
        assert re.search(r"[A-Za-z]", str(e["rule"])), key
        assert len(str(e["why"])) > 10, f"{key}: give a real reason"
        assert str(e.get("src", "")), f"{key}: say where the kit value was read"


def test_latchup_tap_pitch_within_kit_rule():
    R = rules.load()
    assert R.latchup.tap_pitch <= 2 * R.latchup.tap_distance + 1e-9
    assert R.latchup.tap_distance < 15.0


def _bad(tmp_path, group, name, **change):
    data = yaml.safe_load(rules.RULES_FILE.read_text())
    data[group][name].update(change)
    p = tmp_path / "bad.yaml"
    p.write_text(yaml.safe_dump(data))
    return p


@pytest.mark.parametrize("group,name,change,words", [
    ("poly", "space", {"value": 0.2}, ["below the kit minimum", "poly.2", "0.2"]),
    ("li1", "width", {"value": 0.173}, ["off the 0.005", "li.1", "0.173"]),
    ("latchup", "tap_distance", {"value": 16.0}, ["above the kit maximum", "LU.2"]),
    ("licon", "size", {"value": 0.18}, ["exact", "licon.1"]),
    ("met1", "width", {"why": ""}, ["missing why"]),
    ("met1", "space", {"value": "wide"}, ["not numbers", "met1.2"]),
])
def test_loader_refuses(tmp_path, group, name, change, words):
    p = _bad(tmp_path, group, name, **change)
    with pytest.raises(RuleError) as e:
        rules.load(p)
    msg = str(e.value)
    assert str(p) in msg and f"{group}.{name}" in msg
    for w in words:
        assert w in msg, msg


def test_loader_names_missing_and_malformed_files(tmp_path):
    with pytest.raises(RuleError, match="file not found"):
        rules.load(tmp_path / "none.yaml")
    p = tmp_path / "x.yaml"
    p.write_text("grid: [1, 2\n")
    with pytest.raises(RuleError, match="not valid YAML"):
        rules.load(p)
