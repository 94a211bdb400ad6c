import json
import sys
from pathlib import Path

import pytest

from almsi.cache import Cache
from almsi.kits import load_corners
from almsi.spec import Bench

ROOT = Path(__file__).parent.parent

NETLIST = "* cell\n.subckt tiny vdd out\nr1 vdd out 1k\n.ends\n"


@pytest.fixture
def corners():
    found = {corner.name: corner for corner in load_corners(ROOT / "signoff" / "si_cell.limits.toml")}
    return found["tt"], found["ss_hot"]


@pytest.fixture
def package(tmp_path, monkeypatch):
    """A bench package of two modules: the bench and the one it builds on."""
    folder = tmp_path / "benchpack"
    folder.mkdir()
    (folder / "__init__.py").write_text("")
    (folder / "base.py").write_text("SCALE = 1\n")
    (folder / "bench.py").write_text("from benchpack import base\n\ndef measure(*args):\n    return []\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    yield folder
    for name in [name for name in sys.modules if name.startswith("benchpack")]:
        del sys.modules[name]


def test_the_same_run_has_the_same_key(tmp_path, corners, package):
    bench = Bench("b", None, "benchpack.bench:measure", 60)
    cache = Cache(tmp_path / "cache")
    assert cache.key(NETLIST, bench, corners[0], "sky130A") == cache.key(NETLIST, bench, corners[0], "sky130A")


def test_netlist_corner_and_deck_each_change_the_key(tmp_path, corners):
    deck = tmp_path / "d.sp"
    deck.write_text("op\n")
    bench = Bench("d", str(deck), None, 60)
    cache = Cache(tmp_path / "cache")
    first = cache.key(NETLIST, bench, corners[0], "sky130A")
    assert cache.key(NETLIST.replace("1k", "2k"), bench, corners[0], "sky130A") != first
    assert cache.key(NETLIST, bench, corners[1], "sky130A") != first
    deck.write_text("op\nprint v(out)\n")
    assert cache.key(NETLIST, bench, corners[0], "sky130A") != first


def test_an_edit_to_a_module_that_the_bench_builds_on_changes_the_key(tmp_path, corners, package):
    bench = Bench("b", None, "benchpack.bench:measure", 60)
    cache = Cache(tmp_path / "cache")
    first = cache.key(NETLIST, bench, corners[0], "sky130A")
    (package / "base.py").write_text("SCALE = 2\n")
    assert cache.key(NETLIST, bench, corners[0], "sky130A") != first


def test_a_kept_run_reads_back_and_a_time_out_is_never_kept(tmp_path):
    cache = Cache(tmp_path / "cache")
    cache.put("ab" * 32, "done", [{"idd": 1.5}])
    assert cache.get("ab" * 32) == ("done", [{"idd": 1.5}])
    assert cache.get("cd" * 32) is None
    with pytest.raises(ValueError, match="timeout"):
        cache.put("ef" * 32, "timeout", "slow")
    assert not cache.path("ef" * 32).exists()


def test_a_garbled_entry_fails_instead_of_reading_as_missing(tmp_path):
    cache = Cache(tmp_path / "cache")
    path = cache.path("ab" * 32)
    path.parent.mkdir(parents=True)
    path.write_text('{"status": "done", "payl')
    with pytest.raises(json.JSONDecodeError):
        cache.get("ab" * 32)
