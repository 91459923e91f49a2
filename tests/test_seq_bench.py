# =====================================================================
# test_seq_bench.py      Sequencer bench script on good and bad RTL
# =====================================================================

import os
import shutil
import subprocess

import pytest
from conftest import ROOT, assert_refused, figures

FAULT = ROOT / "tests" / "faults" / "seq_valid_late.patch"
FIGURES = ("failures", "unknown_outputs")


@pytest.fixture(autouse=True)
def icarus():
    """A case fails, never skips, where Icarus is missing."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so this case cannot run")


def run_bench(root, folder, *args):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run(["bash", str(root / "tb" / "seq_bench.sh"), *args], cwd=folder,
                          env=env, capture_output=True, text=True, timeout=120)


def project_copy(tmp_path):
    copy = tmp_path / "project"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


# ---------------------------------------------------------------------
# Product
# ---------------------------------------------------------------------

def test_product_passes(tmp_path):
    result = run_bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["failures"] == 0
    assert values["unknown_outputs"] == 0
    assert values["checks"] > 1000
    for wake, rest in (("default", "default"), (2, "default"), (8, "default"), (15, "default"),
                       ("default", 2), ("default", 3)):
        assert f"dhavo_seq_tb, WAKE_CYCLES {wake}, SLEEP_CYCLES {rest}: 0 failed of" in result.stdout


def test_root_given_as_argument(tmp_path):
    result = run_bench(ROOT, tmp_path, str(ROOT))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] == 0


# ---------------------------------------------------------------------
# Broken RTL
# ---------------------------------------------------------------------

def test_missing_rtl_refused(tmp_path):
    copy = project_copy(tmp_path)
    (copy / "rtl" / "dhavo_seq.sv").unlink()
    assert_refused(run_bench(copy, tmp_path), *FIGURES)


@pytest.mark.parametrize("damage", ["truncated", "unknown token"])
def test_garbled_rtl_refused(tmp_path, damage):
    copy = project_copy(tmp_path)
    rtl = copy / "rtl" / "dhavo_seq.sv"
    text = rtl.read_text()
    if damage == "truncated":
        text = text[: text.index("assign rx_valid")]
    else:
        assert "awake   <= ~pd_q;" in text
        text = text.replace("awake   <= ~pd_q;", "awake   <= ~pd_q $$;")
    rtl.write_text(text)
    assert_refused(run_bench(copy, tmp_path), *FIGURES)


def test_missing_bench_refused(tmp_path):
    copy = project_copy(tmp_path)
    (copy / "tb" / "dhavo_seq_reset_tb.sv").unlink()
    assert_refused(run_bench(copy, tmp_path), *FIGURES)


# ---------------------------------------------------------------------
# Planted fault
# ---------------------------------------------------------------------

def test_planted_fault_caught(tmp_path):
    copy = project_copy(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULT)],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    result = run_bench(copy, tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["failures"] > 0
    assert "rx_valid high while pd is high" in result.stdout


def test_gate_skew_caught(tmp_path):
    """valid_q set from the second stage alone rises where pd_q falls."""
    copy = project_copy(tmp_path)
    rtl = copy / "rtl" / "dhavo_seq.sv"
    text = rtl.read_text()
    old = "valid_q <= request & ~pd_q & awake"
    assert old in text
    rtl.write_text(text.replace(old, "valid_q <= ~pd_q & awake"))

    result = run_bench(copy, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0
    assert "inputs of rx_valid's gate rose" in result.stdout
