# ==============================================================================
# test_snm.py   tests of the read static noise margin script
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "snm.py"
VDD    = 1.35
STEP   = 1e-3
WIDTH  = 0.5e-3


# ------------------------------------------------------------------------------
# Butterflies
# ------------------------------------------------------------------------------

def inverter(threshold):
    """Nearly ideal inverter, switching over 1 mV at its threshold."""
    def output(level):
        share = (threshold + WIDTH - level) / (2 * WIDTH)
        return VDD * min(1.0, max(0.0, share))
    return output


def sweep_levels():
    count = round(VDD / STEP)
    return [VDD * index / count for index in range(count + 1)]


def write_sweep(path, rows):
    lines = [" v-sweep        v(xcell.q)     v(xcell.qb)"]
    lines += [f" {sweep:.7e}  {q:.7e}  {qb:.7e}" for sweep, q, qb in rows]
    path.write_text("\n".join(lines) + "\n")


def write_butterfly(folder, threshold_q, threshold_qb):
    """threshold_q is where qb flips as q is forced, threshold_qb the reverse."""
    levels = sweep_levels()
    qb_from_q = inverter(threshold_q)
    q_from_qb = inverter(threshold_qb)
    write_sweep(folder / "snm_q.dat", [(level / VDD, level, qb_from_q(level)) for level in levels])
    write_sweep(folder / "snm_qb.dat", [(level / VDD, q_from_qb(level), level) for level in levels])


def run(folder=None, environment=None):
    arguments = [sys.executable, str(SCRIPT)] + ([str(folder)] if folder else [])
    return subprocess.run(arguments, capture_output=True, text=True, env=environment, timeout=60)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# With step inverters each lobe is a rectangle. The q-low lobe spans q from 0
# to threshold_q and qb from threshold_qb to vdd, so its square side is the
# shorter of the two, and the q-high lobe takes the rest of each axis.

@pytest.mark.parametrize("threshold_q, threshold_qb, side_q0, side_q1", [
    (0.50, 0.80, 0.50, 0.80),
    (0.85, 0.55, 0.80, 0.50),
    (0.675, 0.675, 0.675, 0.675),
    (0.40, 0.60, 0.40, 0.60),
])
def test_step_butterfly(tmp_path, threshold_q, threshold_qb, side_q0, side_q1):
    write_butterfly(tmp_path, threshold_q, threshold_qb)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr

    values = figures(result.stdout)
    assert values["snm_q0_mv"] == pytest.approx(1e3 * side_q0, abs=2.0)
    assert values["snm_q1_mv"] == pytest.approx(1e3 * side_q1, abs=2.0)
    assert values["read_snm_mv"] == pytest.approx(1e3 * min(side_q0, side_q1), abs=2.0)


def test_smaller_lobe_either_way(tmp_path):
    low_first, high_first = tmp_path / "low", tmp_path / "high"
    low_first.mkdir()
    high_first.mkdir()
    write_butterfly(low_first, 0.30, 0.70)
    write_butterfly(high_first, 1.05, 0.65)

    first = figures(run(low_first).stdout)
    second = figures(run(high_first).stdout)
    assert first["read_snm_mv"] == pytest.approx(first["snm_q0_mv"]) == pytest.approx(300, abs=2.0)
    assert second["read_snm_mv"] == pytest.approx(second["snm_q1_mv"]) == pytest.approx(300, abs=2.0)


def test_run_folder_from_environment(tmp_path):
    write_butterfly(tmp_path, 0.50, 0.80)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run(environment=environment)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["read_snm_mv"] == pytest.approx(500, abs=2.0)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_sweep(tmp_path):
    write_butterfly(tmp_path, 0.50, 0.80)
    (tmp_path / "snm_qb.dat").unlink()
    assert_fails(run(tmp_path))


def test_no_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(run(environment=environment))


@pytest.mark.parametrize("damage", [
    lambda text: "",
    lambda text: "\n".join(text.splitlines()[:20]),
    lambda text: text.replace("v(xcell.qb)", "v(xcell.qbar)"),
    lambda text: text.replace("1.3500000e+00", "1.35OOOOOe+00", 1),
    lambda text: text.replace("1.3500000e+00", "nan", 1),
    lambda text: text[: len(text) // 2],
    lambda text: "\n".join(reversed(text.splitlines())),
], ids=["empty", "short", "renamed", "letters", "nan", "cut", "reversed"])
def test_garbled_sweep(tmp_path, damage):
    write_butterfly(tmp_path, 0.50, 0.80)
    path = tmp_path / "snm_q.dat"
    path.write_text(damage(path.read_text()))
    assert_fails(run(tmp_path))


def test_swapped_sweeps(tmp_path):
    write_butterfly(tmp_path, 0.50, 0.80)
    forced_q, forced_qb = tmp_path / "snm_q.dat", tmp_path / "snm_qb.dat"
    text_q, text_qb = forced_q.read_text(), forced_qb.read_text()
    forced_q.write_text(text_qb)
    forced_qb.write_text(text_q)
    assert_fails(run(tmp_path))


def test_supplies_differ(tmp_path):
    write_butterfly(tmp_path, 0.50, 0.80)
    path = tmp_path / "snm_qb.dat"
    rows = [line.split() for line in path.read_text().splitlines()[1:]]
    scaled = [(float(sweep), 1.2 / VDD * float(q), 1.2 / VDD * float(qb)) for sweep, q, qb in rows]
    write_sweep(path, scaled)
    assert_fails(run(tmp_path))


def test_folded_curve(tmp_path):
    write_butterfly(tmp_path, 0.50, 0.80)
    path = tmp_path / "snm_q.dat"
    rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines()[1:]]
    rows[200][2] += 0.25
    write_sweep(path, rows)
    assert_fails(run(tmp_path))
