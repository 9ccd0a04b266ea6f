import subprocess
import sys
import time

import pytest

from baize import cpu

BURN = 0.6  # CPU seconds


def burn(seconds):
    start = time.process_time()
    while time.process_time() - start < seconds:
        pass


def minutes_of(lines, name):
    found = [line for line in lines if line.startswith(f"cpu_minutes_{name} = ")]
    assert len(found) == 1, lines
    return float(found[0].split("=")[1])


def test_a_part_counts_a_child_process():
    lines = []
    with cpu.part("child", lines.append):
        subprocess.run([sys.executable, "-c", f"import time\nstart = time.process_time()\n"
                        f"while time.process_time() - start < {BURN}: pass"], check=True)
    assert minutes_of(lines, "child") == pytest.approx(BURN / 60, abs=0.4 * BURN / 60)


def test_a_part_counts_its_own_process():
    lines = []
    with cpu.part("own", lines.append):
        burn(BURN)
    assert minutes_of(lines, "own") == pytest.approx(BURN / 60, abs=0.4 * BURN / 60)


def test_a_part_that_fails_prints_nothing():
    lines = []
    with pytest.raises(RuntimeError):
        with cpu.part("broken", lines.append):
            raise RuntimeError("the run stopped")
    assert lines == []


def test_the_total_grows_with_both():
    before = cpu.seconds()
    burn(BURN)
    assert cpu.seconds() - before >= BURN
    assert cpu.minutes() == pytest.approx(cpu.seconds() / 60, abs=0.01)


def test_command_exits_with_main_code():
    with pytest.raises(SystemExit) as done:
        cpu.command(lambda: 0)
    assert done.value.code == 0


def test_command_prints_a_listed_error_and_exits_one(capsys):
    def main():
        raise ValueError("no band")

    with pytest.raises(SystemExit) as done:
        cpu.command(main)
    assert done.value.code == 1
    assert capsys.readouterr().err == "error: no band\n"


def test_command_lets_an_unlisted_error_through():
    def main():
        raise KeyError("vbp")

    with pytest.raises(KeyError):
        cpu.command(main, (ValueError,))
