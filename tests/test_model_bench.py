"""Known-answer tests of the model bench's own arithmetic (benches/model.py), no SPICE."""
import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Loaded under another name: `model` is the model package
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

OMEGA = 2 * math.pi * bench.FREQUENCY


# ---------------------------------------------------------------- Y matrix to branches

# A three-node network, every value different: (a, b) -> admittance, "0" for ground
NETWORK = {
    ("A", "B"): 1.0e-3 + 1j * OMEGA * 2.0e-12,
    ("B", "C"): 4.0e-4,
    ("A", "C"): 1j * OMEGA * 7.0e-13,
    ("A", "0"): 2.5e-3 + 1j * OMEGA * 3.0e-14,
    ("B", "0"): 1j * OMEGA * 1.1e-11,
    ("C", "0"): 6.0e-5,
}


def stamp(nodes):
    index = {node: i for i, node in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), dtype=complex)
    for (a, b), admittance in NETWORK.items():
        y[index[a], index[a]] += admittance
        if b != "0":
            y[index[b], index[b]] += admittance
            y[index[a], index[b]] -= admittance
            y[index[b], index[a]] -= admittance
    return y


@pytest.mark.parametrize("nodes", [["A", "B", "C"], ["C", "B", "A"]])
def test_branches_from_y_matrix(nodes):
    found = {}
    for a, b, admittance in bench.y_to_branches(nodes, stamp(nodes)):
        key = (a, b) if b == "0" else tuple(sorted((a, b)))
        assert key not in found
        found[key] = admittance
    expected = {(a, b) if b == "0" else tuple(sorted((a, b))): y for (a, b), y in NETWORK.items()}
    assert set(found) == set(expected)
    for key, admittance in expected.items():
        assert found[key] == pytest.approx(admittance, rel=1e-9)


def test_asymmetric_y_matrix_refused():
    y = stamp(["A", "B", "C"])
    y[0, 1] *= 1.5
    with pytest.raises(bench.BenchError, match="not symmetric"):
        bench.y_to_branches(["A", "B", "C"], y)


def test_nan_in_y_matrix_refused():
    y = stamp(["A", "B", "C"])
    y[2, 2] = complex("nan")
    with pytest.raises(bench.BenchError, match="NaN"):
        bench.y_to_branches(["A", "B", "C"], y)


# ---------------------------------------------------------------- wiring capacitance

def test_wiring_from_extracted_core():
    netlist = bench.parse_subckts((CASES / "model_wiring.spice").read_text())
    branches = bench.wiring_branches(netlist, bench.NODES)
    found = {(b["a"], b["b"]): b["y"].imag / OMEGA for b in branches}
    assert all(b["block"] == "wiring" and b["y"].real == 0 for b in branches)
    assert set(found) == {("GCS", "X"), ("OUTP", "0"), ("IN", "0"), ("DCG", "OUTN")}
    assert found[("GCS", "X")] == pytest.approx(5e-15, rel=1e-9)
    assert found[("OUTP", "0")] == pytest.approx(8e-15, rel=1e-9)
    assert found[("IN", "0")] == pytest.approx(4e-15, rel=1e-9)
    assert found[("DCG", "OUTN")] == pytest.approx(-2e-18, rel=1e-9)


def test_junction_excess_joins_wiring():
    # Extraction 30 fF at X against 10 fF in the leaves; DCG has 5 fF in the leaves only
    netlist = bench.parse_subckts((CASES / "model_wiring.spice").read_text())
    probes = bench.junction_probes("dut", netlist["rajah_balun"][1])
    assert probes == [("@m.xdut.x0.msky130_fd_pr__nfet_01v8[capbd]", "X")]
    excess = bench.junction_excess(CASES / "model_junctions.txt", netlist,
                                   {"X": 10e-15, "DCG": 5e-15})
    assert excess == pytest.approx({"X": 20e-15, "DCG": -5e-15})
    branches = bench.wiring_branches(netlist, bench.NODES, excess)
    found = {(b["a"], b["b"]): b["y"].imag / OMEGA for b in branches}
    assert found[("X", "0")] == pytest.approx(20e-15, rel=1e-9)
    assert found[("DCG", "0")] == pytest.approx(-5e-15, rel=1e-9)
    assert found[("GCS", "X")] == pytest.approx(5e-15, rel=1e-9)


def test_junction_probe_missing_refused():
    netlist = bench.parse_subckts((CASES / "model_wiring.spice").read_text())
    with pytest.raises(bench.BenchError, match="no value"):
        bench.junction_excess(CASES / "model_core_op.txt", netlist, {})


def test_wiring_capacitor_without_value_refused():
    with pytest.raises(bench.BenchError):
        bench.wiring_capacitance(["Cw0 gcs x"], bench.NODES)


# ---------------------------------------------------------------- the core's outputs

def test_core_operating_point():
    levels, iref = bench.read_core_op(CASES / "model_core_op.txt")
    assert levels["GCS"] == pytest.approx(0.76744630013)
    assert levels["BLD"] == pytest.approx(1.2208854913)
    assert levels["VDD"] == pytest.approx(1.8)
    assert iref == pytest.approx(99.310850588e-6)
    assert set(bench.NODES) <= set(levels)


@pytest.mark.parametrize("case, reason", [("model_core_op_missing.txt", r"no value for v\(xdut.gcs\)"),
                                          ("model_core_op_nan.txt", r"v\(xdut.x\) is nan")])
def test_garbled_operating_point_refused(case, reason):
    with pytest.raises(bench.BenchError, match=reason):
        bench.read_core_op(CASES / case)


def test_missing_operating_point_file_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="wrote no"):
        bench.read_core_op(tmp_path / "core_op.txt")


def test_core_noise_figure():
    # Rs's share removed: F = 2, where the whole output noise would read F = 3
    assert bench.core_nf_db(CASES / "model_core_noise.txt", 50.0) == pytest.approx(
        10 * math.log10(2), abs=1e-4)


def test_error_in_log_refused():
    log = "Doing analysis at TEMP = 27.000000\nError: no such vector onoise_spectrum\n"
    with pytest.raises(bench.BenchError, match="no such vector"):
        bench.check_log(log, "model_core.spice")
    bench.check_log("Note: Dynamic gmin stepping completed\n", "model_core.spice")


# ---------------------------------------------------------------- the rig

def test_rig_values():
    rig = bench.read_rig(ROOT / "benches" / "rig.spice")
    assert rig == pytest.approx({"rs_ohm": 50.0, "choke_h": 470e-9, "choke_dcr_ohm": 2.0,
                                 "choke_rp_ohm": 8.86e3})


def test_spice_numbers():
    assert bench.spice_number("8.86k") == pytest.approx(8860.0)
    assert bench.spice_number("470n") == pytest.approx(470e-9)
    assert bench.spice_number("2meg") == pytest.approx(2e6)
    assert bench.spice_number("60f") == pytest.approx(60e-15)
    with pytest.raises(bench.BenchError):
        bench.spice_number("{dcr}")


# ---------------------------------------------------------------- 1/f part of sid

def test_flicker_coefficient():
    """Densities 3 and 1 at 0.1 and 1 GHz: K = 2 / (1e-8 - 1e-9) = 2.222e8 A^2, which gives
    back 3 at 0.1 GHz as 1 + K (1/0.1 GHz - 1/1 GHz); a density falling toward the bottom
    of the band (either order of the two values) has no 1/f part."""
    k = bench.flicker_coefficient(3.0, 1.0)
    assert k == pytest.approx(2.0 / 9e-9, rel=1e-12)
    assert 1.0 + k * (1 / bench.FLICKER_FREQUENCY - 1 / bench.FREQUENCY) == pytest.approx(3.0)
    assert bench.flicker_coefficient(1.0, 3.0) == 0.0
