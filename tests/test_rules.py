"""Rule table loader."""

import re

import pytest

from ufncl import rules

TEXT = rules.DEFAULT.read_text()


def write(tmp_path, text):
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return path


def with_row(name, value):
    return re.sub(rf"^{name} = .*$", f"{name} = {value}", TEXT, count=1, flags=re.M)


def with_rule(name, key, value):
    block = re.search(rf'name = "{re.escape(name)}"\n(.*?)\n\n', TEXT, re.S)
    changed = re.sub(rf"^{key} = .*$", f"{key} = {value}", block.group(0), count=1, flags=re.M)
    return TEXT.replace(block.group(0), changed)


def test_table_loads():
    table = rules.load()
    assert table.relaxed("poly.13") == 0.5
    assert table.template.track_y(10) == pytest.approx(3.885)
    assert all(rule.relaxed >= rule.kit for rule in table)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="cannot read"):
        rules.load(tmp_path / "none.toml")


def test_bad_toml_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="not TOML"):
        rules.load(write(tmp_path, TEXT + "\n[[rule]\n"))


def test_garbled_entry_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="not a number"):
        rules.load(write(tmp_path, with_rule("li.3", "kit", '"wide"')))
    with pytest.raises(rules.RuleError, match="unknown kind"):
        rules.load(write(tmp_path, with_rule("li.3", "kind", '"gap"')))
    with pytest.raises(rules.RuleError, match="missing keys"):
        rules.load(write(tmp_path, TEXT.replace('about = "li1 to li1"\n', "")))


def test_relaxed_under_kit_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="under the kit minimum"):
        rules.load(write(tmp_path, with_rule("li.3", "relaxed", "0.165")))


def test_relaxed_at_kit_passes(tmp_path):
    assert rules.load(write(tmp_path, with_rule("li.3", "relaxed", "0.17"))).relaxed("li.3") == 0.17


def test_off_grid_value_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="off the"):
        rules.load(write(tmp_path, with_rule("li.3", "relaxed", "0.202")))


def test_missing_template_row_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="missing template rows"):
        rules.load(write(tmp_path, re.sub(r"^tap_reach = .*\n", "", TEXT, flags=re.M)))


@pytest.mark.parametrize("row, inside, outside", [
    ("nwell_edge", 1.54, 1.535),          # diff/tap.16 from the N row top at 1.14
    ("gate_band_bottom", 1.35, 1.345),    # licon.14 from the N row top
    ("npc_bottom", 1.23, 1.235),          # npc.4 below the gate band
    ("nsdm_top", 1.29, 1.285),            # nsd.5a above the N row
    ("tap_pitch", 28.8, 30.24),           # within tap_reach of a tap on each side
])
def test_template_limits(tmp_path, row, inside, outside):
    assert rules.load(write(tmp_path, with_row(row, inside)))
    with pytest.raises(rules.RuleError, match="template breaks the rules"):
        rules.load(write(tmp_path, with_row(row, outside)))


def test_gate_pitch_under_contacted_pitch_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="gate_pitch breaks poly.13"):
        rules.load(write(tmp_path, with_row("gate_pitch", 0.48)))


def test_n_row_without_two_contacts_fails(tmp_path):
    text = with_row("n_row_width", 0.78)
    with pytest.raises(rules.RuleError, match="no two contacts"):
        rules.load(write(tmp_path, text))


def test_height_off_the_track_count_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="11 met1 tracks"):
        rules.load(write(tmp_path, with_row("height", 4.44)))
