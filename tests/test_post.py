import os
import subprocess
import sys
from pathlib import Path

from test_link import link_file
from test_trim import trim_file

ROOT = Path(__file__).parent.parent


def post(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "marnow.post", name], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_link_figures(tmp_path):
    link_file(tmp_path)
    run = post("link", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["words_ok = 64", "first_data_cycle = 23"]


def test_trim_figures(tmp_path):
    trim_file(tmp_path)
    run = post("trim", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["best_code = 8", "cal_code = 9", "code_error_lsb = 1", "cal_cycles = 20",
                                       "step_mv = 26", "swing_code0_mv = 505", "swing_code15_mv = 170"]


def test_missing_file_fails(tmp_path):
    run = post("link", tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "link.dat: no such file" in run.stderr


def test_truncated_file_fails(tmp_path):
    path = trim_file(tmp_path)
    path.write_text(path.read_text()[:-20])
    run = post("trim", tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "truncated" in run.stderr


def test_absent_signal_fails(tmp_path):
    path = link_file(tmp_path)
    path.write_text(path.read_text().replace("v(q2)", "v(x2)", 1))
    run = post("link", tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "no signal v(q2)" in run.stderr


def test_unknown_measurement_fails(tmp_path):
    run = post("swing", tmp_path)
    assert run.returncode != 0 and "usage" in run.stderr
