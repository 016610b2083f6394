"""The one list of unmet items."""
import copy
import subprocess
import sys

import pytest

from flow.spec import ROOT, SpecError, item_ids, load_items, load_spec
from flow.unmet import unmet_lines


def test_every_id_is_listed_now():
    """Every id stands on the list except the parts whose status says built, the binding rows the
    specification marks met (row.dnl, row.inl, row.full_scale_error) and the stretch rows it marks
    measured (stretch.opamp_loop, stretch.fs_drift)."""
    spec, items = load_spec(), load_items()
    built, met, measured = [], [], []
    unmet, na = unmet_lines(spec, items, built, met, measured)
    ids = [line.split()[0] for line in unmet]
    built_ids = [line.split()[0] for line in built]
    met_ids = [line.split()[0] for line in met]
    measured_ids = [line.split()[0] for line in measured]
    assert met_ids == [r for r in spec["binding"] if spec["binding"][r]["met"] is True] == [
        "row.dnl", "row.inl", "row.full_scale_error"]
    assert measured_ids == [r for r in spec["stretch"] if spec["stretch"][r]["measured"] is True] == [
        "stretch.hd2_isi", "stretch.sfdr", "stretch.opamp_loop", "stretch.fs_drift"]
    assert all(spec["status"][i].startswith("measured:") for i in measured_ids)
    assert ids == [i for i in item_ids(items) if i not in built_ids + met_ids + measured_ids]
    assert all(spec["status"][i].startswith("built:") for i in built_ids)
    assert all(spec["status"][i].startswith("met:") for i in met_ids)
    assert not any(i.startswith(("row.", "stretch.")) for i in built_ids)
    assert [line.split()[0] for line in na] == [e["id"] for e in items["not_applicable"]]


def test_missing_status_is_an_error():
    spec, items = load_spec(), load_items()
    bad = copy.deepcopy(spec)
    del bad["status"]["fault.spacing_cut"]
    with pytest.raises(SpecError):
        unmet_lines(bad, items)


def test_met_row_and_measured_stretch_leave_the_list():
    spec, items = load_spec(), load_items()
    s = copy.deepcopy(spec)
    s["binding"]["row.area"]["met"] = True
    s["stretch"]["stretch.sfdr"]["measured"] = True
    ids = [line.split()[0] for line in unmet_lines(s, items)[0]]
    assert "row.area" not in ids and "stretch.sfdr" not in ids and "row.settling" in ids


def test_built_status_leaves_the_list_only_for_parts():
    """'built:' takes a part off the list; a binding or stretch row leaves only by met / measured."""
    spec, items = load_spec(), load_items()
    s = copy.deepcopy(spec)
    s["status"]["view.lef"] = "built: a LEF view"
    s["status"]["row.area"] = "built: the top exists"
    s["stretch"]["stretch.sfdr"]["measured"] = False        # a stretch row not measured, on this copy
    s["status"]["stretch.sfdr"] = "built: measured somewhere"
    s["status"]["rtl.lfsr"] = "partly built: not yet"
    built = []
    ids = [line.split()[0] for line in unmet_lines(s, items, built)[0]]
    assert "view.lef" not in ids and [b.split()[0] for b in built].count("view.lef") == 1
    assert {"row.area", "stretch.sfdr", "rtl.lfsr"} <= set(ids)


def test_make_unmet_prints_the_list():
    out = subprocess.run(["make", "--no-print-directory", "unmet"], cwd=ROOT, capture_output=True,
                         text=True, check=True).stdout
    items = load_items()
    for iid in item_ids(items):       # every id is printed: on the unmet list, under the met rows or built
        assert any(line.startswith(iid + " ") for line in out.splitlines()), iid
    assert "=== built (not unmet):" in out and "=== binding rows met (a miss fails CI):" in out
    assert "=== stretch rows measured (printed, gating nothing):" in out


def test_unmet_fails_without_item_list(tmp_path):
    r = subprocess.run([sys.executable, "-m", "flow.unmet"], cwd=ROOT, capture_output=True, text=True,
                       env={"INSCRAM_SHARED": str(tmp_path), "PATH": "/usr/bin:/bin",
                            "HOME": str(tmp_path)})
    assert r.returncode != 0 and "missing" in r.stderr
