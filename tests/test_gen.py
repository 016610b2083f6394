"""The unit cell generator (Hdl21): its output is the committed plain-SPICE views (weights 1, 2 and 4),
and a weight-k cell has k unit source and cascode devices (m = mult = k) and the weight-1 switches."""
import re
import subprocess

import pytest

from cells.unitcell import sizing
from flow.spec import ROOT

HPY = ROOT / "build" / "venv-hdl21" / "bin" / "python"
GEN = ROOT / "cells" / "unitcell" / "gen.py"


def run_gen(tmp_path, *args):
    if not HPY.exists():
        pytest.fail(f"the Hdl21 venv is missing ({HPY}); `make venv` builds it")
    out = tmp_path / "n.spice"
    subprocess.run([str(HPY), str(GEN), "--out", str(out), *args], check=True, timeout=300)
    return out.read_text()


def devices(text, cell):
    body = text.split(f".SUBCKT {cell}\n", 1)[1].split(".ENDS", 1)[0]
    devs = {}
    for m in re.finditer(r"^x(m\w+)\n\+ (.*?)\n\+ (\S+)\n\+ w='([\d.]+)' l='([\d.]+)'.* mult='(\d+)' m='(\d+)'",
                         body, re.M):
        devs[m.group(1)] = (m.group(2).split(), m.group(3), float(m.group(4)), float(m.group(5)),
                            int(m.group(6)), int(m.group(7)))
    return devs


def test_generator_output_is_the_committed_view(tmp_path):
    committed = (ROOT / "cells" / "unitcell" / "unitcell.spice").read_text()
    assert run_gen(tmp_path) == committed


@pytest.mark.parametrize("weight", [2, 4])
def test_committed_weight_views_are_the_generators_output(tmp_path, weight):
    committed = (ROOT / "cells" / "unitcell" / f"unitcell_w{weight}.spice").read_text()
    assert run_gen(tmp_path, "--weight", str(weight)) == committed


def test_weight_multiplies_source_and_cascode_only(tmp_path):
    d1 = devices(run_gen(tmp_path), "unitcell")
    d4 = devices(run_gen(tmp_path, "--weight", "4"), "unitcell_w4")
    assert len(d1) == len(d4) == 12
    for name in d1:
        conns1, model1, w1, l1, mult1, m1 = d1[name]
        conns4, model4, w4, l4, mult4, m4 = d4[name]
        assert conns1 == conns4 and model1 == model4 == "sky130_fd_pr__nfet_01v8_lvt"
        assert (w1, l1) == (w4, l4)
        assert mult1 == m1 == 1
        assert mult4 == m4 == (4 if name in ("m1", "m2") else 1)


def test_cell_sizes(tmp_path):
    d = devices(run_gen(tmp_path), "unitcell")
    src = sizing.source_size()   # M1 from the gm/ID sizing (tests/test_sizing.py holds it)
    assert d["m1"][2:] == (src.w, src.l, 1, 1) and d["m2"][2:] == (2.0, 0.5, 1, 1)
    assert d["m1"][0] == ["cs", "vbn", "vss", "vss"]
    assert d["m6"][0] == ["outp", "nswp", "x", "vss"] and d["m7"][0] == ["outn", "swp", "x", "vss"]


def test_tile_has_eight_dummies_tied_off(tmp_path):
    text = run_gen(tmp_path)
    body = text.split(".SUBCKT unitcell_tile\n", 1)[1]
    insts = re.findall(r"^x(\w+)\n\+ (.*?)\n\+ unitcell\n", body, re.M)
    assert [i for i, _ in insts] == ["live"] + [f"dummy{i}" for i in range(1, 9)]
    for name, conns in insts[1:]:
        c = conns.split()
        assert c[2] == "vdda" and set(c[:2] + c[3:]) == {"vss"}


@pytest.mark.parametrize("w", ["0", "-1"])
def test_bad_weight_fails(tmp_path, w):
    with pytest.raises(subprocess.CalledProcessError):
        run_gen(tmp_path, "--weight", w)
