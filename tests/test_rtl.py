# Control logic bench and lint
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "oradet_ctrl.sv"
BENCH = ROOT / "tests" / "rtl" / "oradet_ctrl_tb.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        pytest.fail(f"bench printed {len(found)} lines for {name}")
    return int(found[0])


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    image = tmp_path_factory.mktemp("rtl") / "oradet_ctrl_tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), str(RTL), str(BENCH)],
        capture_output=True, text=True)
    print(compiled.stdout + compiled.stderr)
    assert compiled.returncode == 0, "iverilog failed"

    run = subprocess.run([tool("vvp"), "-n", str(image)],
                         capture_output=True, text=True, timeout=300)
    print(run.stdout + run.stderr)
    assert run.returncode == 0, "vvp failed"
    return run.stdout


def test_bench_passes(bench_output):
    failing = [line for line in bench_output.splitlines() if line.startswith("FAIL")]
    assert figure(bench_output, "failures") == 0, "\n".join(failing)
    assert not failing


def test_no_unknown_output_after_reset(bench_output):
    assert figure(bench_output, "reset_unknown_outputs") == 0


def test_done_within_limit(bench_output):
    assert 0 < figure(bench_output, "done_cycles") <= 176


def test_lint_clean():
    lint = subprocess.run([tool("verilator"), "--lint-only", "-Wall", str(RTL)],
                          capture_output=True, text=True)
    print(lint.stdout + lint.stderr)
    assert lint.returncode == 0
    assert "%Warning" not in lint.stderr
