"""The README's run command stops at once, with one line, when a tool or the kit is missing."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_adc(env, root=ROOT):
    # run as a user would, not as a child of make test
    env = {k: v for k, v in env.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES")}
    result = subprocess.run(["make", "-s", "adc"], cwd=root, env=env, capture_output=True, text=True, timeout=60)
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    return result.returncode, lines


def without_tool(tool, tmp_path):
    """PATH on which every program stays reachable except TOOL."""
    shadow = tmp_path / "bin"
    shadow.mkdir()
    kept = []
    for folder in os.environ["PATH"].split(os.pathsep):
        if not folder or not os.path.isdir(folder):
            continue
        if os.path.exists(os.path.join(folder, tool)):
            for name in os.listdir(folder):
                target = os.path.join(folder, name)
                if name != tool and not (shadow / name).exists() and os.access(target, os.X_OK):
                    (shadow / name).symlink_to(target)
            if str(shadow) not in kept:
                kept.append(str(shadow))
        else:
            kept.append(folder)
    env = dict(os.environ, PATH=os.pathsep.join(kept))
    assert shutil.which(tool, path=env["PATH"]) is None
    return env


def check_one_line(code, lines, words):
    assert code != 0
    setup = [line for line in lines if line.startswith("setup:")]
    assert len(setup) == 1, lines
    for word in words:
        assert word in setup[0]
    assert not any("Traceback" in line for line in lines)
    # nothing ran: the only other line is make's own report of the failed target
    assert all(line.startswith(("setup:", "make:")) for line in lines), lines


def test_pdk_root_unset():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    code, lines = run_adc(env)
    check_one_line(code, lines, ["PDK_ROOT is not set"])


def test_pdk_root_without_the_kit(tmp_path):
    (tmp_path / "nokit").mkdir()
    code, lines = run_adc(dict(os.environ, PDK_ROOT=str(tmp_path)))
    check_one_line(code, lines, [str(tmp_path), "no sky130A kit"])


@pytest.mark.parametrize("tool", ["ngspice", "signoff"])
def test_missing_tool(tool, tmp_path):
    code, lines = run_adc(without_tool(tool, tmp_path))
    check_one_line(code, lines, ["missing tool", tool])


def test_path_with_whitespace(tmp_path):
    checkout = tmp_path / "two words" / "signet-sar"
    checkout.mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", checkout)
    shutil.copytree(ROOT / "scripts", checkout / "scripts")
    code, lines = run_adc(dict(os.environ), checkout)
    check_one_line(code, lines, ["whitespace", "OpenROAD flow", str(checkout)])
