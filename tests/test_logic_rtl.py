"""Icarus testbench of cinsar_logic."""

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"


def test_tb_cinsar_logic():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "tb_cinsar_logic.vvp"

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "tb_cinsar_logic", "-o", str(image),
         str(ROOT / "rtl" / "cinsar_logic.sv"), str(ROOT / "tests" / "rtl" / "tb_cinsar_logic.sv")],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    print(run.stdout)
    failures = [line for line in run.stdout.splitlines() if line.startswith(("FAIL", "FATAL"))]
    assert run.returncode == 0 and not failures, "\n".join(failures[:40]) + run.stderr
    assert "tb_cinsar_logic: PASS" in run.stdout
