import struct
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "input_core.py"

BGNLIB = 0x0102
BGNSTR = 0x0502
ENDLIB = 0x0400


def draw(output):
    done = subprocess.run([sys.executable, str(SCRIPT), "-o", str(output)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return output.read_bytes()


def dates(data):
    """The modification and access dates of the library and of every cell, as GDS stores them."""
    found = []
    position = 0
    while position < len(data):
        length, kind = struct.unpack(">HH", data[position:position + 4])
        assert length >= 4, f"bad record length at byte {position}"
        if kind in (BGNLIB, BGNSTR):
            found.append(struct.unpack(">12h", data[position + 4:position + 28]))
        if kind == ENDLIB:
            break
        position += length
    return found


def test_two_builds_give_the_same_bytes(tmp_path):
    first = draw(tmp_path / "first.gds")

    # a stamp taken from the clock would differ in the next second
    start = int(time.time())
    while int(time.time()) == start:
        time.sleep(0.05)

    second = draw(tmp_path / "second.gds")
    assert first == second


def test_every_date_is_the_fixed_stamp(tmp_path):
    found = dates(draw(tmp_path / "input_core.gds"))
    assert len(found) >= 2
    assert set(found) == {(70, 1, 1, 0, 0, 0) * 2}
