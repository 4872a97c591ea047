"""Cell sources and their schematics as inputs. Each garbled input ends in a SourceError or CdlError that names the
file and the key or device, never in another exception."""

import copy
import json
import math
import random
import re
import tomllib
from pathlib import Path

import pytest

from ufncl import cell
from ufncl.cdl import CdlError, check

ROOT = Path(__file__).resolve().parent.parent
TH22 = ROOT / "cells" / "ufncl_th22_1.toml"
TAP = ROOT / "cells" / "ufncl_tap_1.toml"
FILL = ROOT / "cells" / "ufncl_fill_1.toml"
DEVICE_TEXT = ("name", "type", "drain", "gate", "source", "body")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value) if math.isfinite(value) else ("nan" if math.isnan(value) else ("inf" if value > 0 else "-inf"))
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{json.dumps(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(value)


def toml_text(data):
    """A cell source dictionary as TOML, plain keys first and then the [table] and [[array of tables]] sections."""
    lines, sections = [], []
    for key, value in data.items():
        if isinstance(value, dict):
            sections += ["", f"[{key}]"] + [f"{json.dumps(k)} = {toml_value(v)}" for k, v in value.items()]
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            for item in value:
                sections += ["", f"[[{key}]]"] + [f"{json.dumps(k)} = {toml_value(v)}" for k, v in item.items()]
        else:
            lines.append(f"{json.dumps(key)} = {toml_value(value)}")
    return "\n".join(lines + sections) + "\n"


def data_of(path):
    return tomllib.loads(path.read_text())


def written(tmp_path, data, stem="ufncl_th22_1"):
    path = tmp_path / f"{stem}.toml"
    path.write_text(toml_text(data))
    return path


def th22_with(change):
    data = data_of(TH22)
    change(data)
    return data


def device(data, name):
    return next(entry for entry in data["device"] if entry.get("name") == name)


def refused(path, *fragments):
    """cell.load refuses the file with a SourceError whose text names the file and each fragment."""
    with pytest.raises(cell.SourceError) as caught:
        cell.load(path)
    text = str(caught.value)
    assert type(caught.value) is cell.SourceError
    assert str(path) in text
    rest = text.replace(str(path), "")
    for fragment in fragments:
        assert fragment in rest, f"{fragment!r} not in {text!r}"
    return text


def test_writer_keeps_the_sources():
    for path in (TH22, TAP, FILL):
        data = data_of(path)
        assert tomllib.loads(toml_text(data)) == data


def test_rewritten_sources_load(tmp_path):
    source = cell.load(written(tmp_path, data_of(TH22)))
    assert len(source.devices) == 12 and source.devices["MN3"].w == 0.84
    assert cell.load(written(tmp_path, data_of(TAP), "ufncl_tap_1")).sites == 3


WRONG = {"an integer": 5, "a float": 1.5, "a bool": True, "a string": "MN1", "an empty string": "", "a list": ["x", 5],
         "a list of numbers": [5], "a table": {"a": 1}, "an empty list": []}

# Per key, the WRONG values it refuses and the text of the refusal
TOP = {
    "cell": (["an integer", "a float", "a bool", "a list", "a table"], "cell"),
    "ports": (["an integer", "a float", "a bool", "a string", "a list", "a list of numbers", "a table", "an empty list"], "ports"),
    "inputs": (["an integer", "a float", "a bool", "a string", "a list", "a list of numbers", "a table"], "inputs"),
    "outputs": (["an integer", "a float", "a bool", "a string", "a list", "a list of numbers", "a table", "an empty list"], "outputs"),
    "device": (["an integer", "a float", "a bool", "a string", "a list", "a list of numbers", "a table"], "device"),
    "placement": (["an integer", "a float", "a bool", "a string", "a list", "a list of numbers"], "placement"),
    "sites": (["a float", "a bool", "a string", "a list", "a table", "an empty list"], "sites"),
    "tap": (["an integer", "a float", "a bool", "a string", "a list", "a list of numbers", "a table"], "tap"),
}
PLACEMENT = ["an integer", "a float", "a bool", "a string", "a list", "a list of numbers", "a table", "an empty string"]
DEVICE = {key: ["an integer", "a float", "a bool", "a list", "a table", "an empty string", "an empty list"] for key in DEVICE_TEXT}
DEVICE |= {"w": ["a bool", "a string", "a list", "a table", "an empty string", "an empty list"],
           "l": ["a bool", "a string", "a list", "a table", "an empty string", "an empty list"],
           "fingers": ["a float", "a bool", "a string", "a list", "a table", "an empty list"]}


def put(data, key, value):
    # An empty string goes inside the list, as a name that is empty.
    data[key] = [value] if value == "" and key in ("n_row", "p_row", "flip") else value


@pytest.mark.parametrize("key, label", [(key, label) for key, (labels, _) in TOP.items() for label in labels])
def test_top_key_of_wrong_type_fails(tmp_path, key, label):
    refused(written(tmp_path, th22_with(lambda data: data.update({key: copy.deepcopy(WRONG[label])}))), TOP[key][1])


@pytest.mark.parametrize("key, label", [(key, label) for key in ("n_row", "p_row", "flip") for label in PLACEMENT])
def test_placement_key_of_wrong_type_fails(tmp_path, key, label):
    def change(data):
        put(data["placement"], key, copy.deepcopy(WRONG[label]))
    refused(written(tmp_path, th22_with(change)), key)


@pytest.mark.parametrize("key, label", [(key, label) for key, labels in DEVICE.items() for label in labels])
def test_device_key_of_wrong_type_fails(tmp_path, key, label):
    def change(data):
        device(data, "MN3")[key] = copy.deepcopy(WRONG[label])
    # A device whose name is garbled is named by its place in the file: MN3 is the third device.
    refused(written(tmp_path, th22_with(change)), "device 3" if key == "name" else "device MN3", key)


@pytest.mark.parametrize("key", ["name", "type", "drain", "gate", "source", "body", "w", "l"])
def test_missing_device_key_fails(tmp_path, key):
    refused(written(tmp_path, th22_with(lambda data: device(data, "MN3").pop(key))),
            "device 3" if key == "name" else "device MN3", f"missing ['{key}']")


@pytest.mark.parametrize("key", ["cell", "ports", "inputs", "outputs"])
def test_missing_top_key_fails(tmp_path, key):
    refused(written(tmp_path, th22_with(lambda data: data.pop(key))), f"missing {key}")


def test_missing_placement_names_the_devices(tmp_path):
    refused(written(tmp_path, th22_with(lambda data: data.pop("placement"))), "placed exactly once", "MN1, MN2, MN3")
    refused(written(tmp_path, th22_with(lambda data: data["placement"].pop("p_row"))), "placed exactly once", "MP1")


def test_unknown_keys_fail(tmp_path):
    refused(written(tmp_path, th22_with(lambda data: device(data, "MN3").update(width=0.84))), "device MN3", "width")
    refused(written(tmp_path, th22_with(lambda data: data.update(pitch=1))), "unknown keys", "pitch")


@pytest.mark.parametrize("value", ["0.84", True, False, [0.84], {"um": 0.84}, 0, 0.0, -0.84, math.inf, -math.inf, math.nan])
@pytest.mark.parametrize("key", ["w", "l"])
def test_device_size_that_is_no_positive_number_fails(tmp_path, key, value):
    refused(written(tmp_path, th22_with(lambda data: device(data, "MN3").update({key: value}))), "device MN3", key)


def test_device_size_just_inside_the_limit_loads(tmp_path):
    # The loader asks only for a positive number; the least width of the rule table is held by the drawing.
    source = cell.load(written(tmp_path, th22_with(lambda data: device(data, "MN3").update(w=0.005, l=1))))
    assert source.devices["MN3"].w == 0.005 and source.devices["MN3"].l == 1.0
    assert isinstance(source.devices["MN3"].l, float)


def test_string_width_names_the_device_and_the_value(tmp_path):
    path = written(tmp_path, th22_with(lambda data: device(data, "MN3").update(w="0.84")))
    assert refused(path) == f"{path}: device MN3: w must be a number in um, not '0.84'"


@pytest.mark.parametrize("value, text", [(1.5, "fingers must be a whole number, not 1.5"),
                                         (True, "fingers must be a whole number, not True"),
                                         ("1", "fingers must be a whole number, not '1'"),
                                         (2, "single-finger"), (0, "single-finger")])
def test_fingers_other_than_one_fail(tmp_path, value, text):
    refused(written(tmp_path, th22_with(lambda data: device(data, "MN3").update(fingers=value))), "device MN3", text)


def test_one_finger_loads(tmp_path):
    assert cell.load(written(tmp_path, th22_with(lambda data: device(data, "MN3").update(fingers=1)))).devices["MN3"].fingers == 1


def test_device_placed_twice_in_one_row_is_named(tmp_path):
    def change(data):
        data["placement"]["n_row"].append("MN3")
    path = written(tmp_path, th22_with(change))
    assert refused(path) == f"{path}: MN3 is placed twice (in n_row)"


def test_device_placed_twice_in_place_of_another_is_named(tmp_path):
    def change(data):
        row = data["placement"]["n_row"]
        row[row.index("MN1")] = "MN3"
    refused(written(tmp_path, th22_with(change)), "MN3 is placed twice")


def test_device_placed_in_both_rows_is_named(tmp_path):
    def change(data):
        data["placement"]["p_row"].append("MN3")
    path = written(tmp_path, th22_with(change))
    assert refused(path) == f"{path}: MN3 is placed twice (in n_row and p_row)"


def test_row_breaks_are_no_devices_placed_twice(tmp_path):
    def change(data):
        data["placement"]["n_row"][1:1] = ["|"]
        data["placement"]["n_row"][4:4] = ["|"]
    assert cell.load(written(tmp_path, th22_with(change))).n_row.count("|") == 2


def test_flip_of_a_device_twice_is_named(tmp_path):
    def change(data):
        data["placement"]["flip"] = ["MN4", "MN4"]
    refused(written(tmp_path, th22_with(change)), "flip names MN4 twice")


def test_name_given_twice_in_ports_is_named(tmp_path):
    def change(data):
        data["ports"].append("A")
        data["inputs"].append("A")
    refused(written(tmp_path, th22_with(change)), "ports names A twice")


def test_device_named_as_a_break_fails(tmp_path):
    refused(written(tmp_path, th22_with(lambda data: device(data, "MN3").update(name="|"))), "device |", "diffusion break")


@pytest.mark.parametrize("original", [TAP, FILL], ids=lambda path: path.stem)
@pytest.mark.parametrize("value, ok", [(0, False), (-3, False), (1, True), (3, True)])
def test_sites_limit(tmp_path, original, value, ok):
    data = data_of(original)
    data["sites"] = value
    path = written(tmp_path, data, original.stem)
    if ok:
        assert cell.load(path).sites == value
    else:
        refused(path, "sites")


@pytest.mark.parametrize("change, text", [
    (lambda tap: tap.update(type=5), "tap 1: type"),
    (lambda tap: tap.update(net=["VGND"]), "tap 1: net"),
    (lambda tap: tap.pop("net"), "tap 1: missing ['net']"),
    (lambda tap: tap.update(contacts=2), "tap 1: unknown keys ['contacts']"),
])
def test_garbled_tap_fails(tmp_path, change, text):
    data = data_of(TAP)
    change(data["tap"][0])
    refused(written(tmp_path, data, "ufncl_tap_1"), text)


def test_binary_junk_and_a_directory_fail(tmp_path):
    path = tmp_path / "ufncl_th22_1.toml"
    path.write_bytes(b"\xff\xfe\x00\x81junk")
    refused(path, "not UTF-8 text")
    path.unlink()
    path.mkdir()
    refused(path, "cannot read")


def leaves(value, at=()):
    """Every place in a parsed source, as a path of keys and list indices."""
    yield at
    if isinstance(value, dict):
        for key, item in value.items():
            yield from leaves(item, at + (key,))
    elif isinstance(value, list):
        for index, item in enumerate(value):
            yield from leaves(item, at + (index,))


def replaced(data, at, value):
    data = copy.deepcopy(data)
    holder = data
    for step in at[:-1]:
        holder = holder[step]
    holder[at[-1]] = value
    return data


@pytest.mark.parametrize("path", [TH22, TAP, FILL], ids=lambda path: path.stem)
def test_sweep_every_place_with_every_wrong_value(tmp_path, path):
    """Each place of the source given each WRONG value, and each place removed. The load either passes or raises a
    SourceError that names the file."""
    data = data_of(path)
    outcomes = {"loaded": 0, "refused": 0}
    cases = [(at, value) for at in leaves(data) if at for value in WRONG.values()] + [(at, None) for at in leaves(data) if at]
    for at, value in cases:
        if value is None:
            changed = copy.deepcopy(data)
            holder = changed
            for step in at[:-1]:
                holder = holder[step]
            del holder[at[-1]]
        else:
            changed = replaced(data, at, copy.deepcopy(value))
        target = written(tmp_path, changed, path.stem)
        try:
            cell.load(target)
            outcomes["loaded"] += 1
        except cell.SourceError as error:
            assert str(target) in str(error), (at, value)
            outcomes["refused"] += 1
    assert outcomes["refused"] > outcomes["loaded"] > 0


def test_sweep_random_cuts_of_the_text(tmp_path):
    """Lines dropped, doubled, cut short and swapped with a fixed seed. Only a SourceError may come out."""
    text = TH22.read_text().splitlines(keepends=True)
    chance = random.Random(22)
    target = tmp_path / "ufncl_th22_1.toml"
    refusals = 0
    for _ in range(400):
        lines = list(text)
        for _ in range(chance.randint(1, 3)):
            index = chance.randrange(len(lines))
            action = chance.choice(("drop", "double", "cut", "swap"))
            if action == "drop":
                del lines[index]
            elif action == "double":
                lines.insert(index, lines[index])
            elif action == "cut":
                lines[index] = lines[index][:chance.randrange(len(lines[index]) + 1)] + "\n"
            else:
                other = chance.randrange(len(lines))
                lines[index], lines[other] = lines[other], lines[index]
        target.write_text("".join(lines))
        try:
            cell.load(target)
        except cell.SourceError as error:
            assert str(target) in str(error)
            refusals += 1
    assert refusals > 100


# Garbled hand CDL files

CDL = TH22.with_suffix(".cdl")


@pytest.fixture(scope="module")
def th22():
    return cell.load(TH22)


def cdl_refused(path, source, fragment):
    with pytest.raises(CdlError) as caught:
        check(path, source)
    assert str(path) in str(caught.value) and fragment in str(caught.value).replace(str(path), "")


def test_fill_source_and_schematic_hold_no_device():
    source = cell.load(FILL)
    assert (source.devices, source.taps, source.inputs, source.outputs, source.sites) == ({}, [], [], [], 1)
    check(FILL.with_suffix(".cdl"), source)
    assert not [line for line in FILL.with_suffix(".cdl").read_text().splitlines() if line[:1].upper() in ("M", "X")]


def test_cdl_binary_junk_fails(tmp_path, th22):
    path = tmp_path / "ufncl_th22_1.cdl"
    path.write_bytes(b"\xff\xfe\x00\x81junk")
    cdl_refused(path, th22, "not UTF-8 text")
    path.write_bytes(bytes(range(256)))
    cdl_refused(path, th22, "not UTF-8 text")


@pytest.mark.parametrize("old, new, fragment", [
    (".ENDS ufncl_th22_1\n", "", "found none"),
    ("*.PININFO A:I", "*.PININFO A:I:I", "garbled *.PININFO entry 'A:I:I'"),
    ("*.PININFO A:I", "*.PININFO A", "garbled *.PININFO entry 'A'"),
    ("*.PININFO A:I", "*.PININFO :I A:I", "differs from the source's directions at :I"),
    ("*.PININFO A:I", "*.PININFO A:I A:I", "garbled *.PININFO entry 'A:I'"),
    ("*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O", "*.PININFO", "differs from the source's directions"),
    (".SUBCKT ufncl_th22_1 A B VGND VNB VPB VPWR Y", ".SUBCKT", ".SUBCKT names nothing"),
])
def test_cdl_garbled_lines_fail(tmp_path, th22, old, new, fragment):
    text = CDL.read_text()
    assert old in text
    path = tmp_path / "ufncl_th22_1.cdl"
    path.write_text(text.replace(old, new))
    cdl_refused(path, th22, fragment)


def test_cdl_sweep_random_cuts(tmp_path, th22):
    lines = CDL.read_text().splitlines(keepends=True)
    chance = random.Random(23)
    path = tmp_path / "ufncl_th22_1.cdl"
    for _ in range(300):
        changed = list(lines)
        index = chance.randrange(len(changed))
        action = chance.choice(("drop", "double", "cut"))
        if action == "drop":
            del changed[index]
        elif action == "double":
            changed.insert(index, changed[index])
        else:
            changed[index] = changed[index][:chance.randrange(len(changed[index]) + 1)] + "\n"
        path.write_text("".join(changed))
        try:
            check(path, th22)
        except CdlError as error:
            assert str(path) in str(error)


def test_devices_beside_taps_are_refused(tmp_path):
    data = data_of(TH22)
    data["tap"] = data_of(TAP)["tap"]
    refused(written(tmp_path, data), "devices or taps, not both")


@pytest.mark.parametrize("value", [1, 15])
def test_sites_beside_devices_are_refused(tmp_path, value):
    data = data_of(TH22)
    data["sites"] = value
    refused(written(tmp_path, data), "sites is for cells without devices")
