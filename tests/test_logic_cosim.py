"""Known-answer bit order of the d_cosim wrapper of cinsar_logic."""

import pathlib
import re
import resource
import shutil
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_bitorder.sp"
RUN = ROOT / "build" / "rtl" / "cosim_bitorder"

VDD = 1.8
PERIOD = 12.5e-9
START = 42.55e-9
CONVERSION = 16 * PERIOD
CODE = 0x2A5

SIGNALS = (["clk", "sample", "cmp_clk"] + [f"dac_p{i}" for i in range(9)] + [f"dac_n{i}" for i in range(9)]
           + [f"trim_p{i}" for i in range(6)] + [f"trim_n{i}" for i in range(6)]
           + [f"dout{i}" for i in range(10)] + ["dvalid", "plate_short"] + [f"trim_out{i}" for i in range(6)])

# TRIM in force from cycle 2 of each conversion on, and the u expected on trim_p
TRIM_STEPS = [(0, 0), (1, -32), (3, -1), (5, 0), (7, 31)]


def expand(deck_text):
    """Inline every $ROOT include and substitute $ROOT, as signoff does with a bench deck."""
    lines = []
    for line in deck_text.splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if match:
            lines.extend(expand((ROOT / match.group(1)).read_text()).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"


@pytest.fixture(scope="module")
def waves():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    built = subprocess.run(["make", "-C", str(ROOT), "rtl"], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr

    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / ".spiceinit").write_text("set num_threads=1\n")
    (RUN / "run.sp").write_text(expand(DECK.read_text()))
    result = RUN / "cosim_bitorder.txt"
    result.unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=RUN, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run.stdout + run.stderr
    (RUN / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    assert run.returncode == 0 and not errors and result.exists(), "\n".join(errors) or log[-3000:]

    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"cosim_bitorder: ngspice CPU {cpu:.1f} s")

    data = np.loadtxt(result)
    time = data[:, 0]
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}
    return time, columns


def level(waves, name, when):
    time, columns = waves
    volts = float(np.interp(when, time, columns[name]))
    assert volts < 0.1 * VDD or volts > 0.9 * VDD, f"{name} at {volts:.3f} V, {when * 1e9:.2f} ns"
    return int(volts > VDD / 2)


def word(waves, stem, width, when):
    return sum(level(waves, f"{stem}{bit}", when) << bit for bit in range(width))


def in_cycle(conversion, cycle, fraction=0.75):
    return START + conversion * CONVERSION + (cycle + fraction) * PERIOD


def test_every_output_known_after_reset(waves):
    for conversion in range(8):
        for cycle in range(16):
            for fraction in (0.25, 0.75):
                for name in SIGNALS[1:]:
                    level(waves, name, in_cycle(conversion, cycle, fraction))


def test_dout_bit_order(waves):
    for conversion in range(1, 8):
        when = in_cycle(conversion, 15, 0.5)
        assert level(waves, "dvalid", when) == 1, f"no dvalid in conversion {conversion}"
        assert word(waves, "dout", 10, when) == CODE, f"dout {word(waves, 'dout', 10, when):#05x}"
    assert level(waves, "dvalid", in_cycle(0, 15, 0.5)) == 0, "dvalid in the first conversion"
    assert level(waves, "dvalid", in_cycle(3, 14, 0.5)) == 0


def test_dac_bit_order(waves):
    for conversion in range(8):
        assert word(waves, "dac_p", 9, in_cycle(conversion, 1)) == 0
        assert word(waves, "dac_n", 9, in_cycle(conversion, 1)) == 0
        assert word(waves, "dac_p", 9, in_cycle(conversion, 13)) == CODE >> 1
        assert word(waves, "dac_n", 9, in_cycle(conversion, 13)) == ~(CODE >> 1) & 0x1FF
        assert word(waves, "dac_p", 9, in_cycle(conversion, 14)) == 0
        assert word(waves, "dac_n", 9, in_cycle(conversion, 14)) == 0


def test_sample_and_comparator_clock(waves):
    for conversion in range(8):
        for cycle in range(16):
            assert level(waves, "sample", in_cycle(conversion, cycle)) == int(cycle < 4)
            assert level(waves, "cmp_clk", in_cycle(conversion, cycle, 0.75)) == int(4 <= cycle <= 13 or cycle == 15)
            assert level(waves, "plate_short", in_cycle(conversion, cycle)) == int(cycle >= 14)
            assert level(waves, "cmp_clk", in_cycle(conversion, cycle, 0.25)) == 0


@pytest.mark.parametrize("first, trim", TRIM_STEPS)
def test_trim_bit_order(waves, first, trim):
    expected = trim + 32
    last = next((start for start, _ in TRIM_STEPS if start > first), 8)
    for conversion in range(first, last):
        for cycle in (2, 8, 15):
            when = in_cycle(conversion, cycle)
            assert word(waves, "trim_p", 6, when) == expected, f"trim_p in conversion {conversion} cycle {cycle}"
            assert word(waves, "trim_n", 6, when) == 63 - expected, f"trim_n in conversion {conversion} cycle {cycle}"
            assert word(waves, "trim_out", 6, when) == trim & 0x3F, f"trim_out in conversion {conversion} cycle {cycle}"
