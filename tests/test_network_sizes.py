import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import network_sizes  # noqa: E402

CELL = ROOT / "cells" / "sr_integrator.spice"
CASES = ROOT / "tests" / "cases" / "network"


def test_bench_network_matches_cell():
    table = network_sizes.sizes(CELL, ROOT / "benches" / "integrator1_network.spice")
    assert network_sizes.differences(table) == []
    assert table["cint_p_um2"][0] == pytest.approx(8 * 38.9 * 38.9)
    assert table["rin_squares"][0] == pytest.approx(994)
    assert table["rdac_squares"][0] == pytest.approx(1004)


@pytest.mark.parametrize("case, name", [("cint_unit_doubled.spice", "cint_n_um2"),
                                        ("rdac_halved.spice", "rdac_squares")])
def test_drifted_copy_is_found(case, name):
    misses = network_sizes.differences(network_sizes.sizes(CELL, CASES / case))
    assert len(misses) == 1 and misses[0].startswith(name)


def test_missing_file_fails():
    with pytest.raises(OSError):
        network_sizes.sizes(CELL, CASES / "missing.spice")


def test_broken_chain_fails(tmp_path):
    text = (ROOT / "benches" / "integrator1_network.spice").read_text()
    path = tmp_path / "open.spice"
    path.write_text(text.replace("xrdp vgp dacp", "xrdp vgx dacp"))
    with pytest.raises(network_sizes.NetworkError):
        network_sizes.sizes(CELL, path)
