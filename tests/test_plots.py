# ==============================================================================
# test_plots.py   tests of the datasheet plots' readers
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

TIME = [0.0, 1e-9, 2e-9, 3e-9]
REQ  = [0.10, 0.11, 0.12, 0.13]
ACK  = [0.20, 0.21, 0.22, 0.23]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "single_scale_header.dat",
    "single_scale_no_header.dat",
    "paired_header.dat",
    "paired_no_header.dat",
])
def test_columns(name):
    scale, (req, ack) = plots.columns(CASES / name, 2)
    np.testing.assert_allclose(scale, TIME)
    np.testing.assert_allclose(req, REQ)
    np.testing.assert_allclose(ack, ACK)


def test_butterfly_curves():
    (q_a, qb_a), (q_b, qb_b) = plots.butterfly_curves(CASES / "snm_run")
    np.testing.assert_allclose(q_a, [0.0, 0.675, 1.35])
    np.testing.assert_allclose(qb_a, [1.35, 1.2, 0.05])
    np.testing.assert_allclose(q_b, [1.35, 1.1, 0.04])
    np.testing.assert_allclose(qb_b, [0.0, 0.675, 1.35])


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, count", [
    ("absent.dat",                 2),
    ("empty.dat",                  2),
    ("garbled.dat",                2),
    ("ragged.dat",                 2),
    ("single_scale_header.dat",    3),
    ("paired_no_header.dat",       7),
])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_bad_file_fails(name, count):
    with pytest.raises((OSError, ValueError, SystemExit)):
        plots.columns(CASES / name, count)


def test_run_folder_without_second_sweep(tmp_path):
    (tmp_path / "snm_q.dat").write_text((CASES / "snm_run" / "snm_q.dat").read_text())
    with pytest.raises(OSError):
        plots.butterfly_curves(tmp_path)
