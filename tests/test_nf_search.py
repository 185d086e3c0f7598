"""Known-answer tests of the NF search's own arithmetic (scripts/nf_search.py): the patched
leaves, the band's least NF and the judgement of a point."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("nf_search", ROOT / "scripts" / "nf_search.py")
search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(search)


def figures(**change):
    f = {"nf_db": 4.5, "nf_0p1g_db": 4.4, "nf_1p2g_db": 4.5, "nf_1g_db": 4.4, "gain_db": 21.0,
         "phase_error_deg": 2.0, "imbalance_db": 0.3, "s11_db": -13.0, "vout_diff_mv": 5.0,
         "nf_least_db": 4.2, "headroom_mv": 90.0, "headroom_device": "xcs.xmb"}
    f.update(change)
    return f


# ---------------------------------------------------------------- netlists

LEAF = """.subckt rb_cs GCS GCAS OUTN BLD X VSS
XML OUTN GCAS X VSS sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' sa=0 mult=1 m=1
XMB BLD GCAS X VSS sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=4 mult=1 m=1
XMCS X GCS VSS VSS sky130_fd_pr__nfet_01v8 L=0.18 W=450 nf=75 mult=1 m=1
.ends
"""


def test_patched_leaf_carries_the_point():
    """A point two knobs from the start: M_CS at 100 fingers of 6 um and low-Vt, the
    cascodes unchanged; continuation lines are folded and the quoted area kept whole."""
    point = dict(search.START, cs_fingers=100, cs_flavour="nfet_01v8_lvt")
    lines = search.patched("rb_cs", LEAF, point).splitlines()
    cs = next(line for line in lines if line.startswith("XMCS"))
    assert "sky130_fd_pr__nfet_01v8_lvt L=0.18 W=600 nf=100 " in cs
    ml = next(line for line in lines if line.startswith("XML"))
    assert "sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=4 " in ml
    assert "as='int((nf+2)/2) * W/nf * 0.29'" in ml
    assert not any(line.startswith("+") for line in lines)


def test_patched_leaf_without_an_instance_fails():
    with pytest.raises(ValueError, match="no instance XMB"):
        search.patched("rb_cs", LEAF.replace("XMB ", "XMX "), dict(search.START))


def test_start_point_reproduces_the_start_leaves():
    """The project's leaves patched to the start point give the start's sizes, whatever the
    leaves hold now: M_CS at L 0.18 and 75 fingers, the CS replica at four fingers and 150 uA
    (M_PS 480 um), M_CG of 29 fingers at L 0.18, the cascodes at L 0.5, and the VBR leg
    at 25 uA on R_C."""
    point = dict(search.START)
    cs = search.patched("rb_cs", (ROOT / "build/xschem/rb_cs.spice").read_text(), point)
    cg = search.patched("rb_cg", (ROOT / "build/xschem/rb_cg.spice").read_text(), point)
    mirror = search.patched("rb_mirror", (ROOT / "build/xschem/rb_mirror.spice").read_text(),
                            point)
    assert "sky130_fd_pr__nfet_01v8 L=0.18 W=450 nf=75 " in cs
    assert "sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=4 " in cs
    assert "XMCG DCG GCG IN VSS sky130_fd_pr__nfet_01v8 L=0.18 W=104.4 nf=29 " in cg
    assert "XMS NS VBS VSS VSS sky130_fd_pr__nfet_01v8 L=0.18 W=24 nf=4 " in mirror
    assert "XMPS VBS NP VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=480 nf=6 " in mirror
    assert "XMBR VBR VBR NB VSS sky130_fd_pr__nfet_01v8 L=0.18 W=12 nf=2 " in mirror
    assert "XRC VSS NB VSS sky130_fd_pr__res_high_po_0p35 L=3.78 " in mirror
    assert "XRR " not in mirror and "NBR" not in mirror


# ---------------------------------------------------------------- figures

def band_file(path, values):
    path.write_text(" frequency nf_v\n" + "".join(
        f" {1e8 + 1e7 * i:.10e} {v:.10e}\n" for i, v in enumerate(values)))
    return path


def test_band_least_finds_the_least(tmp_path):
    values = [5.0 - 0.01 * i for i in range(50)] + [4.51 + 0.01 * i for i in range(61)]
    assert search.band_least(band_file(tmp_path / "band.txt", values)) == pytest.approx(4.51)


@pytest.mark.parametrize("count", [110, 112])
def test_band_of_another_length_fails(tmp_path, count):
    with pytest.raises(ValueError, match=f"{count} points"):
        search.band_least(band_file(tmp_path / "band.txt", [4.0] * count))


def test_garbled_band_line_fails(tmp_path):
    path = band_file(tmp_path / "band.txt", [4.0] * 111)
    path.write_text(path.read_text().replace(" 4.0000000000e+00\n", "\n", 1))
    with pytest.raises(ValueError, match="not understood"):
        search.band_least(path)


# ---------------------------------------------------------------- judgement

def test_point_within_every_limit_holds_with_its_worst_nf():
    held, worst, reasons = search.judge({"ss_hot_rlow": figures(nf_db=4.75),
                                         "ss_hot": figures(nf_db=4.46)})
    assert held and reasons == [] and worst == 4.75


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_nf_in_either_order(order):
    pair = {"a": figures(nf_db=4.9), "b": figures(nf_db=4.2)}
    assert search.judge({k: pair[k] for k in order})[1] == 4.9


@pytest.mark.parametrize("change, reason", [
    ({"s11_db": -8.5}, "S11 -8.50 dB at c"),
    ({"phase_error_deg": 5.2}, "phase 5.20 deg at c"),
    ({"imbalance_db": 0.81}, "imbalance 0.810 dB at c"),
    ({"vout_diff_mv": -31.0}, "V(OUTP) - V(OUTN) -31 mV at c"),
    ({"headroom_mv": 42.0}, "xcs.xmb 42 mV at c"),
])
def test_each_limit_is_held(change, reason):
    held, _, reasons = search.judge({"c": figures(**change)})
    assert not held and reasons == [reason]


def test_a_corner_without_figures_misses():
    held, worst, reasons = search.judge({"c": "no run of noise", "d": figures(nf_db=4.0)})
    assert not held and worst == 4.0 and reasons == ["c: no run of noise"]


def test_excess_is_measured_against_each_limit():
    found = dict((r, e) for r, e in search.misses({"c": figures(imbalance_db=1.2,
                                                                vout_diff_mv=60.0)}))
    assert found["imbalance 1.200 dB at c"] == pytest.approx(0.5)
    assert found["V(OUTP) - V(OUTN) 60 mV at c"] == pytest.approx(1.0)
