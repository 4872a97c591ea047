"""Rule table loader."""

import ast
import re
from pathlib import Path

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


# The rule table as a whole

UFNCL = Path(rules.__file__).resolve().parent
RULE_SHAPE = re.compile(r"^[a-z][a-z0-9]*(/[a-z]+)?\.[0-9]+[a-z]?$")


def rule_block(name):
    return re.search(rf'\[\[rule\]\]\nname = "{re.escape(name)}"\n.*?\n\n', TEXT, re.S).group(0)


def without_rule(name):
    return TEXT.replace(rule_block(name), "")


def names_read_by_code():
    """Rule names the code under ufncl/ asks the table for, as every string of a rule's shape outside the RULES list.
    This takes in relaxed("li.3"), kit("li.3"), rules["li.3"], r("li.3") through the alias in template_faults, and the
    names in tables such as wiring.SPACING or assemble.FINAL that reach relaxed(rule) through a loop."""
    found = {}
    for path in sorted(UFNCL.rglob("*.py")):
        tree = ast.parse(path.read_text(), str(path))
        listed = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Assign) and any(isinstance(target, ast.Name) and target.id == "RULES" for target in node.targets):
                listed |= {id(inner) for inner in ast.walk(node.value)}
        for node in ast.walk(tree):
            if id(node) not in listed and isinstance(node, ast.Constant) and isinstance(node.value, str) and RULE_SHAPE.match(node.value):
                found.setdefault(node.value, set()).add(path.relative_to(UFNCL.parent).as_posix())
    return found


def names_called_by_code():
    """Only the direct look-ups with a literal name. These are X.relaxed("..."), X.kit("..."), X["..."] on a rule
    table, and calls of a name bound to X.relaxed or X.kit."""
    found = set()
    for path in sorted(UFNCL.rglob("*.py")):
        tree = ast.parse(path.read_text(), str(path))
        aliases = {"relaxed", "kit"}
        for node in ast.walk(tree):
            if isinstance(node, ast.Assign):
                for target in node.targets:
                    pairs = zip(target.elts, node.value.elts) if isinstance(target, ast.Tuple) and isinstance(node.value, ast.Tuple) else [(target, node.value)]
                    for name, value in pairs:
                        if isinstance(name, ast.Name) and isinstance(value, ast.Attribute) and value.attr in ("relaxed", "kit"):
                            aliases.add(name.id)
        for node in ast.walk(tree):
            if isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant):
                func = node.func
                called = func.attr if isinstance(func, ast.Attribute) else getattr(func, "id", None)
                if called in aliases:
                    found.add(node.args[0].value)
            if (isinstance(node, ast.Subscript) and isinstance(node.slice, ast.Constant) and isinstance(node.value, ast.Name)
                    and node.value.id in ("rules", "table", "TABLE")):
                found.add(node.slice.value)
    return found


def test_rule_list_is_the_table_in_order():
    assert len(rules.RULES) == 58 == len(set(rules.RULES))
    assert list(rules.RULES) == re.findall(r'^name = "(.*)"$', TEXT, re.M)
    assert [rule.name for rule in rules.load()] == list(rules.RULES)


def test_every_rule_the_code_reads_is_listed():
    read = names_read_by_code()
    called = names_called_by_code()
    # The scan sees the literal calls and the names that reach relaxed() only through a table.
    assert {"poly.13", "licon.1", "diff/tap.14", "nsdm.2"} <= called
    assert called <= set(read)
    assert {"m1.2", "li.3", "ct.2", "licon.2"} <= set(read)  # wiring.SPACING and assemble.FINAL
    unlisted = {name: sorted(paths) for name, paths in read.items() if name not in rules.RULES}
    assert not unlisted, f"rules read by the code but missing from rules.RULES: {unlisted}"


def test_removed_rule_the_code_reads_fails(tmp_path):
    assert "poly.13" in names_read_by_code()
    path = write(tmp_path, without_rule("poly.13"))
    with pytest.raises(rules.RuleError, match=rf"^{re.escape(str(path))}: missing rule poly\.13$"):
        rules.load(path)


def test_removed_rule_the_code_never_reads_fails(tmp_path):
    assert "m2.6" not in names_read_by_code()
    path = write(tmp_path, without_rule("m2.6"))
    with pytest.raises(rules.RuleError, match=rf"^{re.escape(str(path))}: missing rule m2\.6$"):
        rules.load(path)


def test_extra_rule_fails(tmp_path):
    extra = '[[rule]]\nname = "m3.1"\nlayer = "met3"\nkind = "width"\nkit = 0.3\nrelaxed = 0.3\nabout = "met3 width"\n\n'
    path = write(tmp_path, TEXT.replace("[template]", extra + "[template]"))
    with pytest.raises(rules.RuleError, match=rf"^{re.escape(str(path))}: unknown rule m3\.1"):
        rules.load(path)


def test_rule_given_twice_is_named(tmp_path):
    path = write(tmp_path, TEXT.replace("[template]", rule_block("li.3") + "[template]"))
    with pytest.raises(rules.RuleError, match=rf"^{re.escape(str(path))}: rule li\.3 given twice$"):
        rules.load(path)


# The unchanged loader (6c41d9a) already refused each of these value types with the file and the rule named; the
# tests hold that. Only a non-string kind (a list or table) ended in a TypeError.
@pytest.mark.parametrize("key", ["kit", "relaxed"])
@pytest.mark.parametrize("value", ['"0.17"', "true", "false", "[0.17]", "{ um = 0.17 }", "nan", "inf", "-inf"])
def test_rule_value_of_wrong_type_fails(tmp_path, key, value):
    path = write(tmp_path, with_rule("li.3", key, value))
    with pytest.raises(rules.RuleError, match=rf"^{re.escape(str(path))}: rule li\.3: not a number: "):
        rules.load(path)


@pytest.mark.parametrize("key, value", [("kind", '["space"]'), ("kind", "{ a = 1 }"), ("kind", "5"),
                                        ("layer", "5"), ("layer", '""'), ("about", '["li1"]'), ("name", "true")])
def test_rule_text_of_wrong_type_fails(tmp_path, key, value):
    path = write(tmp_path, with_rule("li.3", key, value))
    with pytest.raises(rules.RuleError, match=rf"^{re.escape(str(path))}: rule "):
        rules.load(path)


def test_rule_just_past_the_positive_limit_fails(tmp_path):
    assert rules.load(write(tmp_path, with_rule("li.3", "kit", "0.005"))).kit("li.3") == 0.005
    with pytest.raises(rules.RuleError, match=r"rule li\.3: kit minimum 0.0 is not positive"):
        rules.load(write(tmp_path, with_rule("li.3", "kit", "0")))
    block = rule_block("m2.1")
    whole = re.sub(r"^relaxed = .*$", "relaxed = 1", re.sub(r"^kit = .*$", "kit = 1", block, flags=re.M), flags=re.M)
    assert rules.load(write(tmp_path, TEXT.replace(block, whole))).kit("m2.1") == 1.0  # an integer is a number


@pytest.mark.parametrize("value", ['"0.84"', "true", "[0.84]", "nan"])
def test_template_row_of_wrong_type_fails(tmp_path, value):
    # Also refused by the unchanged loader.
    path = write(tmp_path, with_row("n_row_width", value))
    with pytest.raises(rules.RuleError, match=rf"^{re.escape(str(path))}: template row n_row_width: not a number"):
        rules.load(path)


def test_binary_junk_fails(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_bytes(b"\xff\xfe\x00\x81junk")
    with pytest.raises(rules.RuleError, match=rf"^{re.escape(str(path))}: not UTF-8 text"):
        rules.load(path)


def test_lookup_of_an_unknown_rule_names_the_file():
    table = rules.load()
    text = rf"^{re.escape(str(rules.DEFAULT))}: no rule 'm3\.1' in the table$"
    with pytest.raises(rules.RuleError, match=text):
        table.relaxed("m3.1")
    with pytest.raises(rules.RuleError, match=text):
        table.kit("m3.1")
    with pytest.raises(rules.RuleError, match=text):
        table["m3.1"]
    with pytest.raises(rules.RuleError, match="no rule"):
        table.relaxed(["li.3"])
