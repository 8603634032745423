"""Routed result check of the flow bench"""

import hashlib

import pytest

from conftest import load_bench
from rawhide.flowreport import FlowReportError


@pytest.fixture
def project(tmp_path, monkeypatch):
    bench = load_bench("flow")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(bench, "FLOW_FILES", ("flow/config.mk",))
    (tmp_path / "logic").mkdir()
    (tmp_path / "flow").mkdir()
    (tmp_path / "logic" / "files.f").write_text("logic/top.sv\n")
    (tmp_path / "logic" / "top.sv").write_text("module top; endmodule\n")
    (tmp_path / "flow" / "config.mk").write_text("export DESIGN_NAME = top\n")
    routed = tmp_path / "6_final.odb"
    routed.write_text("odb")
    stamp = tmp_path / "sources.sha256"
    stamp.write_text("".join(f"{hashlib.sha256((tmp_path / name).read_bytes()).hexdigest()}  {name}\n"
                             for name in ("logic/top.sv", "flow/config.mk")))
    return bench, tmp_path, routed, stamp


def test_result_from_these_sources_passes(project):
    bench, _, routed, stamp = project
    bench.check_fresh(routed, stamp)


def test_changed_source_fails(project):
    bench, root, routed, stamp = project
    (root / "logic" / "top.sv").write_text("module top(input a); endmodule\n")
    with pytest.raises(FlowReportError, match="logic/top.sv"):
        bench.check_fresh(routed, stamp)


def test_missing_result_fails(project):
    bench, _, routed, stamp = project
    routed.unlink()
    with pytest.raises(FlowReportError, match="run make flow"):
        bench.check_fresh(routed, stamp)
