# =====================================================================
# test_prbs.py           PRBS7 bits and PWL stimulus files
# =====================================================================

import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT, needs_ngspice

from dhavo import MeasureError
from dhavo.prbs import AMPLITUDE, parse_pattern, pattern_bits, prbs7, pwl_points
from dhavo.stimuli import STIMULI, generate


# ---------------------------------------------------------------------
# Sequence
# ---------------------------------------------------------------------

def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64
    assert not any(np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_prbs7_start_from_all_ones():
    bits = prbs7(40)
    expected = "1111111" + "000000" + "1" + "00000" + "11" + "0000" + "101" + "000" + "1111" + "00" + "1" + "00"
    assert "".join(map(str, bits)) == expected


def test_prbs7_follows_its_recurrence():
    bits = prbs7(300)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


def test_prbs7_runs():
    text = "".join(map(str, prbs7(127)))
    doubled = text + text
    assert "1" * 7 in doubled and "1" * 8 not in doubled
    assert "0" * 6 in doubled and "0" * 7 not in doubled


def test_prbs7_rejects_zero_state():
    with pytest.raises(MeasureError):
        prbs7(10, state=0)


# ---------------------------------------------------------------------
# Patterns
# ---------------------------------------------------------------------

def test_pattern_segments_restart_prbs():
    bits = pattern_bits("prbs7:60 ones:120 prbs7:137")
    assert bits.size == 317
    assert np.array_equal(bits[:60], prbs7(60))
    assert bits[60:180].all()
    assert np.array_equal(bits[180:], prbs7(137))
    assert parse_pattern("zeros:3, ones:2") == [("zeros", 3), ("ones", 2)]
    assert pattern_bits("zeros:3 ones:2").tolist() == [0, 0, 0, 1, 1]


@pytest.mark.parametrize("text", ["", "prbs9:10", "ones", "ones:-1", "ones:0", "ones:x", "prbs7:1.5"])
def test_pattern_rejects_bad_segments(text):
    with pytest.raises(MeasureError):
        pattern_bits(text)


# ---------------------------------------------------------------------
# PWL points
# ---------------------------------------------------------------------

def test_pwl_edges_are_centred_with_given_10_90_time():
    rate, edge, t0 = 1e9, 100e-12, 5e-9
    points = pwl_points("zeros:3 ones:2 zeros:1", rate, edge, t0)
    times = [t for t, _ in points]
    currents = [i for _, i in points]
    assert currents == [0, 0, AMPLITUDE, AMPLITUDE, 0, 0]
    ramp = edge / 0.8
    rise = t0 + 3e-9
    assert times[1] == pytest.approx(rise - ramp / 2, abs=1e-18)
    assert times[2] == pytest.approx(rise + ramp / 2, abs=1e-18)
    assert (times[1] + 0.9 * ramp) - (times[1] + 0.1 * ramp) == pytest.approx(edge)
    assert times[-1] == pytest.approx(t0 + 6e-9)


def test_pwl_is_compact():
    bits = prbs7(137)
    points = pwl_points(bits, 1e9, 100e-12, 5e-9)
    transitions = int(np.sum(np.diff(np.concatenate(([0], bits))) != 0))
    assert len(points) == 2 * transitions + 2
    times = np.array([t for t, _ in points])
    assert (np.diff(times) > 0).all()


def test_pwl_first_one_starts_at_t0():
    points = pwl_points("ones:3", 2e9, 50e-12, 5e-9)
    assert (points[1][0] + points[2][0]) / 2 == pytest.approx(5e-9)
    assert points[2][1] == AMPLITUDE


@pytest.mark.parametrize("rate, edge, t0", [(1e9, 900e-12, 5e-9), (1e9, 100e-12, 0.0), (0, 100e-12, 5e-9)])
def test_pwl_rejects_impossible_timing(rate, edge, t0):
    with pytest.raises(MeasureError):
        pwl_points("prbs7:10", rate, edge, t0)


# ---------------------------------------------------------------------
# Stimulus files
# ---------------------------------------------------------------------

def test_committed_cases_match_generator(tmp_path):
    written = generate(tmp_path)
    assert [path.name for path in written] == [f"{name}.spice" for name, *_ in STIMULI]
    for path in written:
        committed = ROOT / "tests" / "cases" / path.name
        assert committed.exists(), f"{committed} is missing, run python -m dhavo.stimuli"
        assert committed.read_text() == path.read_text(), f"{committed} differs, run python -m dhavo.stimuli"


def test_case_file_layout():
    text = (ROOT / "tests" / "cases" / "prbs7_wake.spice").read_text()
    lines = text.splitlines()
    header = [line for line in lines[:8] if line.startswith("*")]
    assert any("python -m dhavo.stimuli" in line for line in header)
    assert any("Do not edit by hand" in line for line in header)
    assert ".subckt prbs7_wake cathode anode" in lines
    assert "ipd cathode anode pwl(" in lines
    body = lines[lines.index("ipd cathode anode pwl(") + 1:lines.index(".ends prbs7_wake")]
    assert body and all(line.startswith("+") for line in body)


def test_cli_writes_same_body_as_generator(tmp_path):
    out = tmp_path / "prbs7_1g.spice"
    result = subprocess.run([sys.executable, "-m", "dhavo.prbs", "--rate", "1e9", "--edge", "100e-12",
                             "--t0", "5e-9", "--pattern", "prbs7:137", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    body = out.read_text().split(".subckt", 1)[1]
    assert body == (ROOT / "tests" / "cases" / "prbs7_1g.spice").read_text().split(".subckt", 1)[1]
    assert "python -m dhavo.prbs" in out.read_text().splitlines()[3]


def test_cli_refuses_bad_pattern(tmp_path):
    out = tmp_path / "bad.spice"
    result = subprocess.run([sys.executable, "-m", "dhavo.prbs", "--rate", "1e9", "--edge", "100e-12",
                             "--t0", "5e-9", "--pattern", "prbs9:10", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "prbs9:10" in result.stderr
    assert not out.exists()


@needs_ngspice
def test_ngspice_reads_stimulus_with_current_into_anode(tmp_path):
    deck = tmp_path / "pd.sp"
    deck.write_text(f"""* stimulus check
.include {ROOT / 'tests' / 'cases' / 'prbs7_1g.spice'}
xpd 0 in prbs7_1g
rload in 0 1k
.tran 5p 30n
.control
set num_threads=1
run
meas tran mid0 find v(in) at=5.5n
meas tran mid7 find v(in) at=12.5n
meas tran cross find time when v(in)=0.125 rise=1
meas tran fall find time when v(in)=0.125 fall=1
echo "result $&mid0 $&mid7 $&cross $&fall"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    line = next(line for line in result.stdout.splitlines() if line.startswith("result"))
    mid0, mid7, cross, fall = map(float, line.split()[1:])
    assert mid0 == pytest.approx(0.25, rel=1e-3)
    assert mid7 == pytest.approx(0.0, abs=1e-6)
    assert cross == pytest.approx(5e-9, abs=1e-12)
    assert fall == pytest.approx(12e-9, abs=1e-12)
