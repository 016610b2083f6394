"""The project's limits, corners and clock against the brief's item list."""
import copy

import pytest
import yaml

from flow.spec import SpecError, compare_with_items, item_ids, load_items, load_spec


@pytest.fixture(scope="module")
def spec():
    return load_spec()


@pytest.fixture(scope="module")
def items():
    return load_items()


def test_project_values_equal_item_list(spec, items):
    assert compare_with_items(spec, items) == []


def test_every_item_id_has_a_status(spec, items):
    for iid in item_ids(items):
        assert iid in spec["status"], iid
    for entry in items["not_applicable"]:
        assert entry["id"] in spec["not_applicable"]


def test_clock_period_is_the_brief_rate(spec, items):
    assert spec["timing"]["clock_period_ns"] == pytest.approx(1e3 / items["supplies"]["clock_msps"])


@pytest.mark.parametrize("damage", [
    ("binding", "row.dnl", "max_abs_lsb", 0.51),
    ("binding", "row.inl", "max_abs_lsb", 0.6),
    ("binding", "row.full_scale_error", "max_pct", 1.6),
    ("binding", "row.settling", "max_ns", 10.5),
    ("binding", "row.supply_current", "max_ua", 261),
    ("binding", "row.area", "max_mm2", 0.026),
])
def test_eased_limit_is_caught(spec, items, damage):
    sec, rid, key, val = damage
    bad = copy.deepcopy(spec)
    bad[sec][rid]["limit"][key] = val
    assert any(rid in d for d in compare_with_items(bad, items))


@pytest.mark.parametrize("path,val", [
    (("corners", "row.settling", "mos"), ["tt", "ss", "ff"]),
    (("corners", "row.full_scale_error", "resistor"), ["nominal"]),
    (("timing", "clock_period_ns"), 25),
    (("supplies", "vdda_v"), 1.3),
    (("definitions", "lsb_ua"), 1.2),
    (("corners", "extraction_rc"), {"each_mos_corner": "max"}),
])
def test_changed_corner_or_clock_is_caught(spec, items, path, val):
    bad = copy.deepcopy(spec)
    d = bad
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = val
    assert compare_with_items(bad, items)


def test_block_missing_a_row_corner_is_caught(spec, items):
    bad = copy.deepcopy(spec)
    bad["blocks"]["unitcell"]["corners"] = ["tt", "ss"]
    assert any("unitcell" in d for d in compare_with_items(bad, items))


def test_missing_item_list_fails(tmp_path):
    with pytest.raises(SpecError):
        load_items(tmp_path / "items.yaml")


def test_garbled_item_list_fails(tmp_path):
    p = tmp_path / "items.yaml"
    p.write_text("binding: [ {id: row.dnl\n")
    with pytest.raises(SpecError):
        load_items(p)
    p.write_text(yaml.safe_dump({"binding": []}))
    with pytest.raises(SpecError):
        load_items(p)


def test_garbled_spec_fails(tmp_path):
    p = tmp_path / "inscram.yaml"
    p.write_text("blocks: {unitcell: ")
    with pytest.raises(SpecError):
        load_spec(p)
    with pytest.raises(SpecError):
        load_spec(tmp_path / "absent.yaml")


def test_figure_limits_are_sane(tmp_path, spec):
    bad = copy.deepcopy(spec)
    bad["blocks"]["unitcell"]["figures"]["cell.settle"]["min"] = 6.0
    p = tmp_path / "s.yaml"
    p.write_text(yaml.safe_dump(bad))
    with pytest.raises(SpecError):
        load_spec(p)
