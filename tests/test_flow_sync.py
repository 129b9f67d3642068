"""Synchroniser stages on clk_ref in the synthesised netlist of the trim logic (devtick.flow_report)."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from devtick import flow_report
from devtick.flow_report import FlowReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
KNOWN = CASES / "flow_known"
RESULTS = Path("results/sky130hd/devtick_trim/base")
GOOD = CASES / "sync_good.v"


def damaged(tmp_path, *changes):
    """The small good netlist with each (old, new) change made once."""
    text = GOOD.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "netlist.v"
    path.write_text(text)
    return path


def run_cli(work):
    return subprocess.run([sys.executable, "-m", "devtick.flow_report", str(work)],
                          cwd=ROOT, capture_output=True, text=True)


def known_work(tmp_path, netlist=None):
    work = tmp_path / "flow"
    shutil.copytree(KNOWN, work)
    if netlist is not None:
        shutil.copy(netlist, work / RESULTS / "1_2_yosys.v")
    return work


# Known answers

def test_known_netlist():
    # the flow's synthesis of the present RTL: 16 Gray bits (bit 15 shares ring_binary's flop), en and start
    missing, bits, notes = flow_report.sync_stages(KNOWN / RESULTS / "1_2_yosys.v")
    assert (missing, bits, notes) == (0, 18, [])


def test_known_figures_printed():
    done = run_cli(KNOWN)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "sync_missing_stages = 0" in lines
    assert "sync_bits = 18" in lines
    assert done.stderr == ""


def test_small_good_netlist():
    assert flow_report.sync_stages(GOOD) == (0, 4, [])


# Missing stages

@pytest.mark.parametrize("case, says", [
    ("sync_gray_one_stage.v", "ring_gray[0] enters clk_ref at gray_sync[0]$_DFF_PN0_ through 1 of 2"),
    ("sync_en_one_stage.v", "en enters clk_ref at en_sync$_DFF_PN0_ through 1 of 2"),
])
def test_one_stage_counted(case, says):
    missing, bits, notes = flow_report.sync_stages(CASES / case)
    assert (missing, bits) == (1, 4)
    assert notes == [says + " synchroniser flops"]


def test_one_stage_printed(tmp_path):
    done = run_cli(known_work(tmp_path, CASES / "sync_en_one_stage.v"))
    assert done.returncode == 0, done.stderr
    assert "sync_missing_stages = 1" in done.stdout.splitlines()
    assert "en enters clk_ref at en_sync" in done.stderr


@pytest.mark.parametrize("changes, missing", [
    # logic between the two flops of gray bit 1
    ([(".D(_003_),", ".D(_007_),"),
      ("  assign done", "  sky130_fd_sc_hd__xor2_1 _017_ (\n    .A(_003_),\n    .B(en_sync),\n    .X(_007_)\n  );\n"
                        "  assign done")], 1),
    # the first flop of gray bit 1 on the ring clock
    ([("    .CLK(clk_ref),\n    .D(ring_binary[1]),", "    .CLK(osc),\n    .D(ring_binary[1]),")], 1),
    # start_meta read by logic as well as by start_sync
    ([(".A(start_last),", ".A(start_meta),")], 1),
    # gray bit 0 through an inverter into its first flop
    ([(".D(\\ring_gray[0] ),\n    .Q(\\gray_meta[0] )", ".D(_007_),\n    .Q(\\gray_meta[0] )"),
      ("  assign done", "  sky130_fd_sc_hd__inv_1 _017_ (\n    .A(\\ring_gray[0] ),\n    .Y(_007_)\n  );\n"
                        "  assign done")], 2),
    # ring_binary[0] into the reference domain with no synchroniser
    ([(".B(window_base),", ".B(ring_binary[0]),")], 2),
])
def test_damaged_synchroniser_counted(tmp_path, changes, missing):
    found, _, notes = flow_report.sync_stages(damaged(tmp_path, *changes))
    assert found == missing
    assert len(notes) == 1


def test_buffers_between_stages_allowed(tmp_path):
    path = damaged(tmp_path,
                   (".D(en_meta),", ".D(_007_),"),
                   ("  assign done", "  sky130_fd_sc_hd__clkbuf_1 _017_ (\n    .A(en_meta),\n    .X(_007_)\n  );\n"
                                     "  assign done"))
    assert flow_report.sync_stages(path) == (0, 4, [])


# Checks that can't run

@pytest.mark.parametrize("changes, says", [
    ([("input en;", "wire en;")], "no input en, so its synchroniser can't be found"),
    ([(".D(en),", ".D(1'h0),")], "input en reaches no flop"),
    ([(".D(\\ring_gray[0] ),", ".D(1'h0),"), (".D(ring_binary[1]),", ".D(1'h1),")],
     "no flop on osc reaches clk_ref, so the synchroniser from osc can't be found"),
    ([("input clk_ref;", "wire clk_ref;")], "the clock of"),
    ([(".D(en_meta),", ".D(ring_binary),")], "the bus ring_binary on one bit"),
    ([(".D(en_meta),", ".D({ en_meta, en }),")], "can't read the net"),
    ([(".Q(en_sync),", ".Q(en_meta),")], "net en_meta has two drivers"),
    ([("    .CLK(clk_ref),\n    .D(en),", "    .CLK(_005_),\n    .D(en),")], "can't trace the clock of en_meta"),
    ([("endmodule", "endmodule\nmodule sky130_fd_sc_hd__buf_1(A, X);\n  input A;\n  output X;\nendmodule")],
     "the netlist is not flat"),
    ([("module devtick_trim(", "module devtick_core(")], "no module devtick_trim"),
])
def test_unreadable_netlist_fails(tmp_path, changes, says):
    with pytest.raises(FlowReportError, match=re.escape(says)):
        flow_report.sync_stages(damaged(tmp_path, *changes))


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(FlowReportError, match="ends inside a statement"):
        flow_report.sync_stages(CASES / "sync_garbled.v")
    done = run_cli(known_work(tmp_path, CASES / "sync_garbled.v"))
    assert done.returncode != 0
    assert "ends inside a statement" in done.stderr
    assert done.stdout == ""


def test_binary_netlist_fails(tmp_path):
    path = tmp_path / "netlist.v"
    path.write_bytes(b"\x80\xff" * 64)
    with pytest.raises(FlowReportError, match="not readable"):
        flow_report.sync_stages(path)


def test_missing_netlist_fails(tmp_path):
    work = known_work(tmp_path)
    (work / RESULTS / "1_2_yosys.v").unlink()
    with pytest.raises(FlowReportError, match="synthesised netlist missing"):
        flow_report.figures(work)
    done = run_cli(work)
    assert done.returncode != 0
    assert "synthesised netlist missing" in done.stderr
    assert done.stdout == ""


# Synthesis of the RTL and of planted slips, through the flow's own synthesis step

@pytest.mark.parametrize("patch, missing", [
    (None, 0),
    ("sync_gray_one_stage.patch", 16),
    ("sync_en_one_stage.patch", 1),
])
def test_synthesised_rtl(tmp_path, patch, missing):
    copy = tmp_path / "copy"
    for folder in ("flow", "rtl"):
        shutil.copytree(ROOT / folder, copy / folder)
    if patch is not None:
        applied = subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stderr
    synthesis = subprocess.run(["bash", "flow/run.sh", "synth"], cwd=copy, capture_output=True, text=True,
                               timeout=600)
    assert synthesis.returncode == 0, synthesis.stdout[-3000:] + synthesis.stderr
    found, bits, _ = flow_report.sync_stages(flow_report.synth_netlist(copy / "build" / "flow"))
    assert (found, bits) == (missing, 18)
