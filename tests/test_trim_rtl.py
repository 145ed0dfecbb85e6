"""Production trim procedure against cinsar_logic in Icarus."""

import collections
import pathlib
import queue
import random
import shutil
import subprocess
import threading

import pytest

from cinsar.trim import TRIM_MAX, TRIM_MIN, TrimError, TrimSearch, run_trim

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
IMAGE = BUILD / "tb_trim_tester.vvp"

STEP_MV = 1.0
OFFSETS_MV = [9.7, -12.3, 0.4, -0.6]
REPLY_TIMEOUT_S = 20.0
SEED = 1

# A write after the edge that starts cycle 14 reaches the trim register one conversion late, while the
# DVALID it discards is the one of cycle 15 in that same conversion, so the read it keeps is still stale.


def trip_mv(offset_mv, code, step_mv=STEP_MV):
    return offset_mv + step_mv * (code + 0.5)


def expected_code(offset_mv, step_mv=STEP_MV):
    # highest code still read as too low, as the noiseless search with one read per code keeps it
    low = [code for code in range(TRIM_MIN, TRIM_MAX + 1) if trip_mv(offset_mv, code, step_mv) < 0]
    return max(low, default=TRIM_MIN)


@pytest.fixture(scope="module")
def image():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    BUILD.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "tb_trim_tester", "-o", str(IMAGE),
         str(ROOT / "rtl" / "cinsar_logic.sv"), str(ROOT / "tests" / "rtl" / "tb_trim_tester.sv")],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return IMAGE


class RtlTester:
    """The testbench behind the write_trim and read_msb calls of a tester.

    place() gives the cycle of the running conversion in which each TRIM write lands.
    """

    def __init__(self, image, offset_mv, place, step_mv=STEP_MV, plusargs=()):
        self.place = place
        self.writes = []
        self.broken = False
        self.output = collections.deque(maxlen=20)
        self.process = subprocess.Popen(
            ["vvp", "-n", str(image), f"+offset_mv={offset_mv}", f"+step_mv={step_mv}", *plusargs],
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._collect, daemon=True).start()

    def _collect(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def _send(self, text):
        try:
            self.process.stdin.write(text + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError) as error:
            self.broken = True
            raise RuntimeError(f"testbench is gone: {self._last_words()}") from error

    def _last_words(self):
        return " | ".join(self.output) or "no output"

    def _reply(self, kind):
        try:
            line = self.lines.get(timeout=REPLY_TIMEOUT_S)
        except queue.Empty:
            self.broken = True
            raise TimeoutError(f"no reply from the testbench in {REPLY_TIMEOUT_S} s") from None
        if line is None:
            self.broken = True
            code = self.process.wait(timeout=REPLY_TIMEOUT_S)
            raise RuntimeError(f"testbench exited with {code}: {self._last_words()}")
        self.output.append(line)
        fields = line.split()
        if not fields or fields[0] != kind:
            self.broken = True
            raise RuntimeError(f"testbench replied {line!r}, expected {kind}")
        return fields

    def write_trim(self, code):
        self._send(f"T {code} {self.place()}")
        fields = self._reply("W")
        self.writes.append((code, int(fields[1])))

    def read_msb(self):
        self._send("R")
        fields = self._reply("D")
        bits = fields[1] if len(fields) == 2 else ""
        if len(bits) != 10 or set(bits) - {"0", "1"}:
            raise ValueError(f"DOUT {bits!r} is not 10 known bits")
        return int(bits[0])

    def close(self):
        if not self.broken:
            self._send("Q")
            self._reply("Q")
        self.process.wait(timeout=REPLY_TIMEOUT_S)

    def __enter__(self):
        return self

    def __exit__(self, *error):
        try:
            if error[0] is None and not self.broken:
                self.close()
        finally:
            if self.process.poll() is None:
                self.process.kill()
                self.process.wait()
            self.process.stdin.close()


def random_place(seed):
    generator = random.Random(seed)
    return lambda: generator.randrange(16)


def run_without_discard(tester):
    search = TrimSearch(1)
    while not search.done:
        code = search.next_code()
        tester.write_trim(code)
        search.record(tester.read_msb())
    return search.result


def test_expected_codes():
    assert [expected_code(offset) for offset in OFFSETS_MV] == [-11, 11, -1, 0]


# writes at random points of continuous conversion
# With seed 1 the last write of every case lands in cycle 14, which is the case that a load at cycle 0 missed.
@pytest.mark.parametrize("offset_mv", [9.7, -12.3, 0.4, -0.6])
def test_trim_lands_within_one_step(image, offset_mv):
    with RtlTester(image, offset_mv, random_place(SEED)) as tester:
        result = run_trim(tester.write_trim, tester.read_msb)
    cycles = [cycle for _, cycle in tester.writes]
    print(f"offset {offset_mv} mV: code {result.code}, write cycles {cycles}")
    assert len(tester.writes) == 6
    assert any(1 <= cycle <= 14 for cycle in cycles)
    assert result.code == expected_code(offset_mv)
    assert abs(trip_mv(offset_mv, result.code)) <= STEP_MV


# every write in one cycle of the conversion
@pytest.mark.parametrize("cycle", range(16))
def test_trim_write_cycle(image, cycle):
    codes = {}
    for offset_mv in OFFSETS_MV:
        with RtlTester(image, offset_mv, lambda: cycle) as tester:
            codes[offset_mv] = run_trim(tester.write_trim, tester.read_msb).code
        assert {landed for _, landed in tester.writes} == {cycle}
    assert codes == {offset_mv: expected_code(offset_mv) for offset_mv in OFFSETS_MV}


# the discard is needed
def test_reading_without_discard_goes_wrong(image):
    misses = {}
    for offset_mv in OFFSETS_MV:
        with RtlTester(image, offset_mv, random_place(SEED)) as tester:
            code = run_without_discard(tester).code
        misses[offset_mv] = abs(code - expected_code(offset_mv))
    print(f"codes off by {misses}")
    assert min(misses.values()) >= 4


# broken testbench output
def test_unknown_dout_fails(image):
    with RtlTester(image, 9.7, random_place(SEED), plusargs=["+garble_read=4"]) as tester:
        with pytest.raises(TrimError, match=r"TRIM -16, read 1 of 1: no decision \(DOUT 'x"):
            run_trim(tester.write_trim, tester.read_msb)


def test_fatal_testbench_fails(image):
    with RtlTester(image, 9.7, random_place(SEED), plusargs=["+die_read=3"]) as tester:
        failure = r"TRIM -16, discarded read: no decision \(testbench replied 'FATAL.*read 3'"
        with pytest.raises(TrimError, match=failure):
            run_trim(tester.write_trim, tester.read_msb)


def test_killed_testbench_fails(image):
    with RtlTester(image, 9.7, random_place(SEED)) as tester:
        reads = 0

        def read_msb():
            nonlocal reads
            reads += 1
            if reads == 3:
                tester.process.kill()
            return tester.read_msb()

        failure = r"TRIM -16, discarded read: no decision \(testbench (exited|is gone)"
        with pytest.raises(TrimError, match=failure):
            run_trim(tester.write_trim, read_msb)
