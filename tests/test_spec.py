from dataclasses import replace
from pathlib import Path

import pytest

from gimfo.design import DesignError
from gimfo.spec import Row, compare_with_lock, load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "vga_buffer.toml"
LOCK = ROOT / "signoff" / "fvf.limits.toml"
CONFIG = ROOT / "signoff" / "fvf.toml"
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def spec():
    return load_spec(SPEC)


def changed(spec, name, **fields):
    rows = dict(spec.rows)
    rows[name] = replace(rows[name], **fields)
    return replace(spec, rows=rows)


# buffer specification against the lock

def test_spec_equals_lock(spec):
    assert compare_with_lock(spec, LOCK, CONFIG) == []


def test_spec_conditions(spec):
    assert spec.supply_v == 1.2
    assert spec.temperature_c == (0, 85)
    assert (spec.load_ohm, spec.load_pf) == (2000, 1.0)
    assert spec.objective == "noise"
    assert {corner.process for corner in spec.corners} == {"tt", "ss", "ff"}


def test_binding_rows_have_margins(spec):
    binding = [row for row in spec.rows.values() if not row.stretch]
    assert len(binding) == 11
    for row in binding:
        assert row.margin is not None
        assert (row.margin > row.limit) if row.sense == "min" else (row.margin < row.limit)
    assert spec.rows["gain"].margin == 0.92
    assert spec.rows["rout"].margin == 52
    assert spec.rows["noise"].margin == 8.7


def test_missing_row(spec):
    rows = dict(spec.rows)
    del rows["span"]
    assert compare_with_lock(replace(spec, rows=rows), LOCK, CONFIG) == ["span: missing from the specification"]


def test_extra_row(spec):
    rows = dict(spec.rows)
    rows["offset"] = Row("offset", "op.offset_mv", "max", 5, "mV", margin=4)
    assert compare_with_lock(replace(spec, rows=rows), LOCK, CONFIG) == [f"offset: extra row, not in the locked limits or the own rows of {CONFIG}"]


@pytest.mark.parametrize("name, limit, difference", [
    ("gain", 0.899, "gain: looser limit, min 0.899 against the locked 0.9"),
    ("gain", 0.901, "gain: tighter limit, min 0.901 against the locked 0.9"),
    ("rout", 60.1, "rout: looser limit, max 60.1 against the locked 60"),
    ("rout", 59.9, "rout: tighter limit, max 59.9 against the locked 60"),
])
def test_limit_just_past_lock(spec, name, limit, difference):
    assert compare_with_lock(changed(spec, name, limit=limit), LOCK, CONFIG) == [difference]


@pytest.mark.parametrize("fields, difference", [
    ({"figure": "ac.gain_10meg"}, "gain: figure ac.gain_10meg against the locked ac.gain"),
    ({"unit": "dB"}, "gain: unit dB against the locked V/V"),
    ({"sense": "max"}, "gain: max limit against the locked min"),
    ({"stretch": True}, "gain: stretch True against the locked False"),
    ({"samples": 30}, "gain: samples 30 against the locked None"),
])
def test_row_differs_from_lock(spec, fields, difference):
    assert compare_with_lock(changed(spec, "gain", **fields), LOCK, CONFIG) == [difference]


def test_lock_unreadable(spec):
    with pytest.raises(DesignError) as error:
        compare_with_lock(spec, CASES / "absent.limits.toml")
    assert error.value.key == "-"
    with pytest.raises(DesignError) as error:
        compare_with_lock(spec, CASES / "spec_garbled.toml")
    assert "not valid TOML" in error.value.reason


# bad input

def test_garbled_file():
    with pytest.raises(DesignError) as error:
        load_spec(CASES / "spec_garbled.toml")
    assert error.value.path == CASES / "spec_garbled.toml"
    assert error.value.key == "-"
    assert "not valid TOML" in error.value.reason


def test_missing_file():
    with pytest.raises(DesignError) as error:
        load_spec(CASES / "absent.toml")
    assert "can't read" in error.value.reason


@pytest.mark.parametrize("case, key, reason", [
    ("spec_no_limit.toml", "row.gain", "no limit"),
    ("spec_bad_unit.toml", "row.rout.unit", "can't read the unit 'kohm'"),
    ("spec_margin_equal.toml", "row.noise.margin", "10 is not tighter than the limit max 10"),
    ("spec_margin_looser.toml", "row.gain.margin", "0.89 is not tighter than the limit min 0.9"),
    ("spec_no_margin.toml", "row.span.margin", "missing"),
    ("spec_unknown_key.toml", "row.gain.frequency_mhz", "unknown key"),
])
def test_bad_row(case, key, reason):
    with pytest.raises(DesignError) as error:
        load_spec(CASES / case)
    assert error.value.key == key
    assert error.value.reason.startswith(reason)


# corners against the lock

def test_corner_with_other_passives(spec):
    corners = [replace(corner, cap="typ") if corner.name == "fast" else corner for corner in spec.corners]
    assert compare_with_lock(replace(spec, corners=corners), LOCK, CONFIG) == ["corner fast: cap typ against the locked bcs"]


def test_corner_missing_and_extra(spec):
    corners = [replace(corner, name="fast_hot") if corner.name == "fast" else corner for corner in spec.corners]
    assert compare_with_lock(replace(spec, corners=corners), LOCK, CONFIG) == [
        "corner fast: missing from the specification",
        "corner fast_hot: extra corner, not in the locked limits",
    ]


def test_other_supply(spec):
    differences = compare_with_lock(replace(spec, supply_v=1.1), LOCK, CONFIG)
    assert len(differences) == 5
    assert differences[0] == "corner typ: supply 1.1 V against the locked 1.2"


# vga specification against its lock

VGA_SPEC = ROOT / "specs" / "vga.toml"
VGA_LOCK = ROOT / "signoff" / "vga.limits.toml"
VGA_CONFIG = ROOT / "signoff" / "vga.toml"


def test_vga_spec_equals_lock():
    assert compare_with_lock(load_spec(VGA_SPEC), VGA_LOCK, VGA_CONFIG) == []


def test_vga_spec_holds_its_input_level():
    assert load_spec(VGA_SPEC).input_cm_v == 0.5


def test_vga_spec_row_looser_than_lock_is_caught():
    spec = load_spec(VGA_SPEC)
    loose = changed(spec, "step_error", limit=0.6)
    assert compare_with_lock(loose, VGA_LOCK, VGA_CONFIG) == ["step_error: looser limit, max 0.6 against the locked 0.5"]
    missing = replace(spec, rows={name: row for name, row in spec.rows.items() if name != "noise"})
    assert compare_with_lock(missing, VGA_LOCK, VGA_CONFIG) == ["noise: missing from the specification"]
