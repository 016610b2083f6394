"""Damaged inputs to three of the array's readers, each failing loudly, beside an undamaged input that
passes; no ngspice, no Magic.

- cells.array.bench.settle_time (row.settling's step): a waveform outside the band at its end raises
  NgspiceOutputError; one inside the band from t0 on settles in 0; an exponential settles at
  tau * ln(step / band) within one sample step, rising or falling; a ringing tail is judged by its last
  exit from the band, not its first entry.
- cells.array.wires (the elements' cm drain wires): a small extracted netlist and .ext text written here
  (18 elements, lumped nets, u1 split into a resistor network) give the expected C and R; a missing node
  record, unit drain or switch device, an .ext without node records, an empty .ext or netlist raise
  WireError; a missing file makes `python3 -m cells.array.wires` print FAIL and exit 1.
- cells.array.rows.main: the samples that the Monte Carlo (cells.array.mc.run_corners, replaced here by
  constructed samples) hands back must be seeds 1..40 (the specification's mc_samples_ci); seeds 1..39,
  2..41, 1..41 or 0..39 make the row bench print FAIL and exit 1, with no figures.json written; seeds
  1..40 pass; a seed's die counted twice (under its own key and seed 40's) fails the same way.
"""
import json

import numpy as np
import pytest

from cells.array import bench as B
from cells.array import mc as MC
from cells.array import rows as R
from cells.array import wires as W
from cells.array.design import ELEMENT_WEIGHTS, ELEMENTS
from flow.parse_ngspice import NgspiceOutputError

# ---------------------------------------------------------------------------------------------- settle_time
DT, T0, TAU = 10e-12, 2e-9, 1e-9              # the step bench's 10 ps points, its 2 ns edge
FINAL, STEP, BAND = 3.6e-6, 20e-6, 0.6e-6     # a 20 uA step into a +-0.6 uA band (0.5 LSB)
T = np.arange(0, 40e-9 + DT / 2, DT)


def test_settle_time_outside_the_band_at_the_end_raises():
    i = FINAL + STEP * np.exp(-np.clip(T - T0, 0, None) / (20 * TAU))   # still 2.7 uA out at 40 ns
    with pytest.raises(NgspiceOutputError, match="has not settled within"):
        B.settle_time(T, i, T0, FINAL, BAND)


def test_settle_time_only_the_last_point_outside_raises():
    i = np.full(T.shape, FINAL)
    i[-1] = FINAL + 1.01 * BAND
    with pytest.raises(NgspiceOutputError, match="by its end"):
        B.settle_time(T, i, T0, FINAL, BAND)


def test_settle_time_inside_the_band_from_t0_is_zero():
    """Outside the band before t0 (the old code's level) and inside from t0 on: settled at the edge, 0."""
    i = np.where(T < T0, FINAL + STEP, FINAL + 0.99 * BAND)
    assert B.settle_time(T, i, T0, FINAL, BAND) == 0.0


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    """|i - final| = step exp(-(t - t0) / tau) leaves the band for good at tau ln(step / band) (3.507 ns);
    the function returns the first point after the last one outside, within one step of it."""
    i = FINAL + sign * STEP * np.exp(-np.clip(T - T0, 0, None) / TAU)
    expected = TAU * np.log(STEP / BAND)
    got = B.settle_time(T, i, T0, FINAL, BAND)
    assert expected < got <= expected + DT * (1 + 1e-9)


def test_settle_time_of_a_ringing_tail_is_its_last_exit():
    """A damped ring crosses the band's edge repeatedly; its settling is after its last exit, later than
    its first entry into the band."""
    x = np.clip(T - T0, 0, None)
    i = FINAL + STEP * np.exp(-x / TAU) * np.cos(2 * np.pi * x / 2e-9)
    inside = np.abs(i - FINAL) <= BAND
    first_in = T[np.argmax(inside & (T >= T0))] - T0
    last_out = T[np.nonzero(~inside)[0][-1]] - T0
    assert B.settle_time(T, i, T0, FINAL, BAND) == pytest.approx(last_out + DT, abs=1e-15)
    assert last_out > first_in + 1e-9


# ---------------------------------------------------------------------------------------------------- wires
NET_UNITS_R = {"u1": (10.0, 4.0)}    # u1's cm net split: landing -10 ohm- hub -4 ohm- each drain: 14 ohm


def pex_lines(drop=()):
    """An extracted array's lines that wires reads: per element its quad devices (W 0.5 um), its unit
    sources' M2 (W 2 um, L 0.5 um; every second one written source first), a substrate capacitor of
    (k + 1) fF and a coupling capacitor with both ends on the net (counted once, 0.5 fF)."""
    out = []
    for k, (e, wgt) in enumerate(zip(ELEMENTS, ELEMENT_WEIGHTS)):
        net = f"sw_{e}.cm"
        land = f"{net}.t0" if e in NET_UNITS_R else net
        out += [f"X{e}_m3a {land} ga1_{e} x_{e} vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15",
                f"X{e}_m4a y_{e} ga2_{e} {land} vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"]
        for u in range(wgt):
            d = f"{net}.t{u + 1}" if e in NET_UNITS_R else net
            a, b = (d, f"cs_{e}_{u}") if u % 2 == 0 else (f"cs_{e}_{u}", d)
            out.append(f"X{e}_u{u}_m2 {a} vcas {b} vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5")
        out += [f"C{e}_sub {net} vss {k + 1}f", f"C{e}_cpl {net} {net} 0.5f"]
        if e in NET_UNITS_R:
            r_land, r_drain = NET_UNITS_R[e]
            out.append(f"R{e}_0 {net}.t0 {net}.n1 {r_land:g}")
            out += [f"R{e}_{u + 1} {net}.n1 {net}.t{u + 1} {r_drain:g}" for u in range(wgt)]
    return "\n".join(ln for ln in out if not any(ln.startswith(p) for p in drop)) + "\n"


def ext_text(drop=()):
    """A Magic .ext text with a node record (R in milliohms) for every element's cm net: 1000 (k + 2)."""
    head = ["timestamp 0", "version 8.3", "tech sky130A", "style ngspice()", "scale 1000 1 5"]
    nodes = [f'node "sw_{e}.cm" {1000 * (k + 2)} 0 0 0 m2 0 0 0 0 0 0 0 0 0 0 0 0'
             for k, e in enumerate(ELEMENTS) if e not in drop]
    return "\n".join(head + nodes + ["node \"vss\" 0 0 0 0 m1 0 0"]) + "\n"


def test_wires_of_the_good_netlist():
    w = W.wires(pex_lines(), ext_text())
    assert list(w) == ELEMENTS
    for k, (e, wgt) in enumerate(zip(ELEMENTS, ELEMENT_WEIGHTS)):
        d = w[e]
        assert len(d["drains"]) == wgt and d["c_f"] == pytest.approx((k + 1.5) * 1e-15, rel=1e-12)
        if e in NET_UNITS_R:
            assert d["r_kind"] == "network" and d["landing"] == "sw_u1.cm.t0"
            assert d["r_ohm"] == pytest.approx([14.0] * wgt, rel=1e-9)
        else:
            assert d["r_kind"] == "lumped" and d["r_ohm"] == [float(k + 2)] * wgt
    assert W.summary(w).startswith("cm wires of the 18 elements: C 1.50 .. 18.50 fF, R 2.00 .. 19.00 ohm")


@pytest.mark.parametrize("pex, ext, fragment", [
    pytest.param(dict(), dict(drop=("b1",)), "b1: net sw_b1.cm has neither a resistor network nor a node",
                 id="node_record_missing"),
    pytest.param(dict(drop=("Xu8_u2_m2",)), dict(), "u8: 3 unit drains on sw_u8.cm, its weight is 4",
                 id="unit_drain_missing"),
    pytest.param(dict(drop=("Xu1_u0_m2",)), dict(), "u1: 3 unit drains on sw_u1.cm, its weight is 4",
                 id="unit_drain_missing_on_a_network"),
    pytest.param(dict(drop=("Xu5_m3a", "Xu5_m4a")), dict(), "u5: no switch device with a terminal on net sw_u5.cm",
                 id="switch_cell_missing"),
    pytest.param(dict(), dict(drop=tuple(ELEMENTS)), "b0: net sw_b0.cm has neither",
                 id="ext_with_only_vss_node_record"),
])
def test_wires_damaged_netlist_or_ext_raises(pex, ext, fragment):
    with pytest.raises(W.WireError, match=fragment):
        W.wires(pex_lines(**pex), ext_text(**ext))


@pytest.mark.parametrize("ext", [
    pytest.param("timestamp 0\nversion 8.3\ntech sky130A\nscale 1000 1 5\n", id="ext_without_node_records"),
    pytest.param("", id="ext_empty"),
])
def test_wires_ext_without_node_records_raises(ext):
    with pytest.raises(W.WireError, match="the .ext file holds no node record"):
        W.wires(pex_lines(), ext)


def test_wires_empty_netlist_raises():
    with pytest.raises(W.WireError, match="b0: no switch device"):
        W.wires("", ext_text())


def test_wires_unreadable_node_record_raises():
    with pytest.raises(W.WireError, match="cannot read the .ext node record"):
        W.wires(pex_lines(), ext_text().replace('"sw_b0.cm" 2000', '"sw_b0.cm" 2k0'))


@pytest.mark.parametrize("missing", ["pex", "ext"])
def test_wires_command_on_a_missing_file_fails(tmp_path, capsys, missing):
    files = {"pex": tmp_path / "inscram_array.pex.spice", "ext": tmp_path / "inscram_array.ext"}
    files["pex"].write_text(pex_lines())
    files["ext"].write_text(ext_text())
    assert W.main([str(files["pex"]), str(files["ext"]), "--json", str(tmp_path / "w.json")]) == 0
    assert json.loads((tmp_path / "w.json").read_text())["u1"]["r_max_ohm"] == pytest.approx(14.0)
    capsys.readouterr()
    files[missing].unlink()
    assert W.main([str(files["pex"]), str(files["ext"])]) == 1
    assert capsys.readouterr().out.startswith(f"wires: FAIL: [Errno 2] No such file or directory: '{files[missing]}'")


# ----------------------------------------------------------------------------------------------------- rows
def die(seed):
    """A plausible transfer of one die: 2.4 uA steps from -75.6 uA, each off by up to 0.05 LSB."""
    steps = 2.4e-6 * (1 + 0.05 * np.random.default_rng(seed).uniform(-1, 1, 63))
    return B.Sample(seed, np.concatenate([[-75.6e-6], -75.6e-6 + np.cumsum(steps)]), {"ip63": 75.6e-6})


def run_rows(monkeypatch, tmp_path, samples):
    """cells.array.rows.main on the schematic view at tt, its Monte Carlo replaced by `samples`."""
    asked = []

    def fake_run_corners(dut, corners, seeds, out, jobs, progress=print):
        asked.append(list(seeds))
        return {corners[0]: samples}
    monkeypatch.setattr(MC, "run_corners", fake_run_corners)
    out = tmp_path / "out"
    rc = R.main(["--dut", str(tmp_path / "none.spice"), "--view", "schematic", "--corner", "tt", "--out", str(out)])
    assert asked == [list(range(1, 41))]
    return rc, out


def test_rows_with_seeds_1_to_40_pass(monkeypatch, tmp_path, capsys):
    rc, out = run_rows(monkeypatch, tmp_path, {s: die(s) for s in range(1, 41)})
    assert rc == 0, capsys.readouterr().out
    data = json.loads((out / "figures.json").read_text())
    assert data["samples"] == 40 and set(data["figures"]) == {"row.dnl", "row.inl"}
    assert 0 < data["figures"]["row.dnl"] <= 0.1 and 1 <= data["detail"]["row.dnl"]["seed"] <= 40


@pytest.mark.parametrize("seeds", [
    pytest.param(range(1, 40), id="seeds_1_to_39"),
    pytest.param(range(2, 42), id="seeds_2_to_41"),
    pytest.param(range(1, 42), id="seeds_1_to_41"),
    pytest.param(list(range(1, 40)) + [0], id="seeds_0_to_39"),
])
def test_rows_with_other_seeds_fail(monkeypatch, tmp_path, capsys, seeds):
    rc, out = run_rows(monkeypatch, tmp_path, {s: die(s) for s in seeds})
    printed = capsys.readouterr().out
    assert rc == 1
    assert f"array rows: FAIL: samples {sorted(seeds)} are not seeds 1..40" in printed
    assert not (out / "figures.json").exists()


def test_rows_with_a_seed_counted_twice_fail(monkeypatch, tmp_path, capsys):
    """A dict cannot hold seed 39 twice: the duplicate is seed 39's sample (Sample.seed 39, the same
    transfer) under key 40, so the keys read 1..40 while the dice are 39."""
    samples = {s: die(s) for s in range(1, 40)}
    samples[40] = samples[39]
    rc, out = run_rows(monkeypatch, tmp_path, samples)
    assert rc == 1 and "FAIL" in capsys.readouterr().out
    assert not (out / "figures.json").exists()
