import os
import shutil
from pathlib import Path

import pytest

from model import sim
from tintrim.spice import SimulationError

TOOLS = ("openvaf: OpenVAF-reloaded unknown", "verilator: Verilator 5.046")


def sources(folder, texts):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts:
        path = folder / name
        path.write_bytes(text)
        paths.append(path)
    return paths


def test_key_follows_the_bytes(tmp_path):
    first = sources(tmp_path / "a", [("vco.va", b"module vco;"), ("ctrl.sv", b"module ctrl;")])
    again = sources(tmp_path / "b", [("vco.va", b"module vco;"), ("ctrl.sv", b"module ctrl;")])
    key = sim.build_key(first, TOOLS)

    # same bytes in another folder, and every run of it
    assert sim.build_key(again, TOOLS) == key
    assert sim.build_key(first, TOOLS) == key

    # one byte changed in either file, or another tool version
    (tmp_path / "b" / "ctrl.sv").write_bytes(b"module ctrm;")
    assert sim.build_key(again, TOOLS) != key
    (tmp_path / "b" / "ctrl.sv").write_bytes(b"module ctrl;")
    (tmp_path / "b" / "vco.va").write_bytes(b"module vco ;")
    assert sim.build_key(again, TOOLS) != key
    assert sim.build_key(first, (TOOLS[0], "verilator: Verilator 5.048")) != key


def test_key_keeps_files_apart(tmp_path):
    # the same bytes split differently between two files, or in the other order
    split = sources(tmp_path / "a", [("one.sv", b"ab"), ("two.sv", b"c")])
    moved = sources(tmp_path / "b", [("one.sv", b"a"), ("two.sv", b"bc")])
    assert sim.build_key(split, TOOLS) != sim.build_key(moved, TOOLS)
    assert sim.build_key(split, TOOLS) != sim.build_key(split[::-1], TOOLS)


def test_missing_source_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        sim.build_key([tmp_path / "vco.va"], TOOLS)


def test_tool_lines_name_every_tool():
    lines = sim.tool_lines()
    for tool, _, _ in sim.TOOLS:
        assert any(line.startswith(tool + ": ") and len(line) > len(tool) + 3 for line in lines)
    assert any(line.startswith("openvaf sha256: ") for line in lines)


class Maker:
    def __init__(self, fail=False, during=None):
        self.calls = 0
        self.fail = fail
        self.during = during

    def __call__(self, folder):
        self.calls += 1
        (folder / "vco.osdi").write_text("built %d" % self.calls)
        if self.during:
            self.during()
        if self.fail:
            raise SimulationError("compiler stopped")


def test_built_once_then_shared(tmp_path):
    make = Maker()
    first = sim.cached_build(tmp_path, "k1", make)
    second = sim.cached_build(tmp_path, "k1", make)
    assert first == second == tmp_path / "k1"
    assert make.calls == 1
    assert (first / "vco.osdi").read_text() == "built 1"

    # another key builds its own
    assert sim.cached_build(tmp_path, "k2", make) == tmp_path / "k2"
    assert make.calls == 2


def test_half_built_folder_is_never_used(tmp_path):
    # a folder at the key's place without the finished mark, as a crash in a copy would leave
    (tmp_path / "k1").mkdir()
    (tmp_path / "k1" / "vco.osdi").write_text("half")
    make = Maker()
    folder = sim.cached_build(tmp_path, "k1", make)
    assert make.calls == 1
    assert (folder / "vco.osdi").read_text() == "built 1"
    assert not any(path.name.startswith(".tmp-") for path in tmp_path.iterdir())


def test_failed_build_leaves_nothing_to_use(tmp_path):
    with pytest.raises(SimulationError, match="compiler"):
        sim.cached_build(tmp_path, "k1", Maker(fail=True))
    assert not (tmp_path / "k1").exists()
    assert not any(path.name.startswith(".tmp-") for path in tmp_path.iterdir())

    # the next run builds it afresh
    make = Maker()
    assert (sim.cached_build(tmp_path, "k1", make) / "vco.osdi").read_text() == "built 1"


def test_lost_race_takes_the_winner(tmp_path):
    def winner():
        # another checkout's run renames its finished build into place first
        other = tmp_path / "other"
        other.mkdir()
        (other / "vco.osdi").write_text("winner")
        (other / sim.BUILT).write_text("k1\n")
        os.rename(other, tmp_path / "k1")

    folder = sim.cached_build(tmp_path, "k1", Maker(during=winner))
    assert (folder / "vco.osdi").read_text() == "winner"
    assert not any(path.name.startswith(".tmp-") for path in tmp_path.iterdir())


def test_build_outputs_from_the_cache(tmp_path):
    if not all(shutil.which(tool) for tool in ("ngspice", "openvaf", "verilator")):
        pytest.fail("ngspice, openvaf and verilator are needed")
    first = sim.Build(tmp_path / "run1")
    second = sim.Build(tmp_path / "run2")
    assert first.path == second.path and first.path.parent == sim.MODEL_CACHE
    assert first.osdi.is_file() and first.library.is_file()
    assert len(first.outputs) == sim.DOUT_BITS + 8
    assert Path((tmp_path / "run2" / "model_cache.txt").read_text().strip()) == first.path
