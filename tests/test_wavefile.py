from pathlib import Path

import numpy as np
import pytest

from marnow.clock import Clock
from marnow.wavefile import WaveError, read

CASE = Path(__file__).parent / "cases" / "clock_2ns.dat"


def variant(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    return path


def test_reads_ngspice_columns():
    waves = read(CASE)
    assert waves.names == ["time", "v(clk)", "v(q)"]
    assert len(waves.time) == 80
    assert waves.time[-1] == pytest.approx(4e-9)
    assert waves["V(CLK)"].max() == pytest.approx(1.8)


def test_clock_edges_of_a_known_pulse():
    # pulse(0 1.8 1n 0.1n 0.1n 0.9n 2n) crosses 0.9 V halfway up and down its ramps
    clock = Clock(read(CASE), "v(clk)")
    assert clock.threshold == pytest.approx(0.9)
    assert np.allclose(clock.rising, [1.05e-9, 3.05e-9], atol=1e-13)
    assert np.allclose(clock.falling, [2.05e-9], atol=1e-13)
    assert clock.period == pytest.approx(2e-9, abs=1e-13)
    assert clock.next_rising(1.1e-9) == pytest.approx(3.05e-9)
    assert clock.next_falling(2.1e-9) is None


def test_missing_file(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read(tmp_path / "link.dat")


def test_missing_signal():
    with pytest.raises(WaveError, match=r"no signal v\(d0\) among time v\(clk\) v\(q\)"):
        read(CASE)["v(d0)"]


def test_garbled_number(tmp_path):
    lines = CASE.read_text().splitlines(keepends=True)
    lines[30] = lines[30].replace("e-", "x-", 1)
    with pytest.raises(WaveError, match="line 31: not a number"):
        read(variant(tmp_path, "".join(lines)))


def test_cut_inside_the_last_line(tmp_path):
    text = CASE.read_text()
    with pytest.raises(WaveError, match="truncated"):
        read(variant(tmp_path, text[:-12]))


def test_short_row(tmp_path):
    lines = CASE.read_text().splitlines(keepends=True)
    lines[40] = lines[40][:32] + "\n"
    with pytest.raises(WaveError, match="line 41: 2 columns under a header of 3"):
        read(variant(tmp_path, "".join(lines)))


def test_header_without_time(tmp_path):
    text = CASE.read_text().split("\n", 1)[1]
    with pytest.raises(WaveError, match="not time"):
        read(variant(tmp_path, text))


def test_empty_file(tmp_path):
    with pytest.raises(WaveError, match="empty"):
        read(variant(tmp_path, ""))


def test_header_alone(tmp_path):
    with pytest.raises(WaveError, match="fewer than two time points"):
        read(variant(tmp_path, CASE.read_text().split("\n", 1)[0] + "\n"))


def test_not_finite(tmp_path):
    lines = CASE.read_text().splitlines(keepends=True)
    lines[5] = " 6.4e-12 nan 0\n"
    with pytest.raises(WaveError, match="line 6: a value that is not finite"):
        read(variant(tmp_path, "".join(lines)))


def test_time_backwards(tmp_path):
    lines = CASE.read_text().splitlines(keepends=True)
    lines[10], lines[11] = lines[11], lines[10]
    with pytest.raises(WaveError, match="line 12: time runs backwards"):
        read(variant(tmp_path, "".join(lines)))
