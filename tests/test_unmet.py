"""The one list of unmet items."""
import copy
import subprocess
import sys

import pytest

from flow.spec import ROOT, SpecError, item_ids, load_items, load_spec
from flow.unmet import unmet_lines


def test_every_id_is_listed_now():
    spec, items = load_spec(), load_items()
    unmet, na = unmet_lines(spec, items)
    ids = [line.split()[0] for line in unmet]
    assert ids == item_ids(items)          # nothing is met yet: every id stands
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
    assert "row.area" not in ids and "stretch.sfdr" not in ids and "row.dnl" in ids


def test_make_unmet_prints_the_list():
    out = subprocess.run(["make", "--no-print-directory", "unmet"], cwd=ROOT, capture_output=True,
                         text=True, check=True).stdout
    items = load_items()
    for iid in item_ids(items):
        assert any(line.startswith(iid + " ") for line in out.splitlines()), iid


def test_unmet_fails_without_item_list(tmp_path):
    r = subprocess.run([sys.executable, "-m", "flow.unmet"], cwd=ROOT, capture_output=True, text=True,
                       env={"INSCRAM_SHARED": str(tmp_path), "PATH": "/usr/bin:/bin",
                            "HOME": str(tmp_path)})
    assert r.returncode != 0 and "missing" in r.stderr
