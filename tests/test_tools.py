"""The tools the flow runs and the kit it runs them on.

No other test skips when a tool is missing: it fails where it needs the tool. The tests here say which
one it is, one test per tool, so a missing tool is a single named failure rather than a quiet skip.

A wrong kit name (the made-up `nokit`) is a one-line error with exit code 2, from the main CLI and from
the layout CLI alike.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ["magic", "netgen", "klayout", "xschem", "ngspice", "openvaf"]


@pytest.mark.parametrize("tool", TOOLS)
def test_tool_is_on_the_path(tool):
    assert shutil.which(tool), f"{tool} is not on PATH (the flow needs it)"


def _run(module: str, *args: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, PDK="nokit")          # PDK_ROOT as it is: only the kit's name is wrong
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def _one_line_error(r: subprocess.CompletedProcess, prog: str) -> None:
    assert r.returncode == 2, (r.returncode, r.stdout[-500:], r.stderr[-500:])
    assert r.stderr.count("\n") == 1 and r.stderr.startswith(f"{prog}: error: "), r.stderr
    assert "nokit" in r.stderr, r.stderr                       # it names what is wrong


def test_wrong_kit_name_is_a_one_line_error():
    _one_line_error(_run("ibris", "pdk"), "ibris")


def test_wrong_kit_name_is_a_one_line_error_in_the_layout_cli():
    _one_line_error(_run("ibris.layout", "lvs", "res_div", "--force"), "ibris.layout")
