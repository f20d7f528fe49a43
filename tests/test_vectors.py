import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import vectors

ROOT = Path(__file__).resolve().parents[1]
P = vectors.PERIOD_NS


def start(release_ns=437.0):
    return [(0.0, "pd", 0), (0.0, "rst_n", 0), (release_ns, "rst_n", 1)]


# wake-up rule

def test_wake_after_reset_release():
    en, valid = vectors.wake_schedule(start(437.0), 20)
    # first edge after 437 ns is cycle 3, en two edges later, valid three refreshes and two cycles after that
    assert list(np.nonzero(en)[0][:1]) == [5]
    assert list(np.nonzero(valid)[0][:1]) == [10]
    assert en[5:].all() and valid[10:].all()


@pytest.mark.parametrize("release, first_en", [(11 * P - 2.0, 13), (11 * P + 2.0, 14)])
def test_release_either_side_of_an_edge(release, first_en):
    events = start() + [(10 * P + 150.0, "pd", 1), (release, "pd", 0)]
    en, valid = vectors.wake_schedule(events, 30)
    assert en[10] == 1 and en[11] == 0
    assert np.nonzero(en[11:])[0][0] + 11 == first_en
    assert np.nonzero(valid[11:])[0][0] + 11 == first_en + 5


def test_pulse_between_edges_restarts_the_wake_up():
    events = start() + [(20 * P + 10.0, "pd", 1), (20 * P + 190.0, "pd", 0)]
    en, valid = vectors.wake_schedule(events, 40)
    assert en[20] == 1 and valid[20] == 1
    assert en[21] == 0 and en[22] == 0 and en[23] == 1
    assert valid[27] == 0 and valid[28] == 1


def test_overlapping_pd_and_reset_release_on_the_later():
    events = start() + [(20 * P + 100.0, "pd", 1), (22 * P + 30.0, "rst_n", 0), (24 * P + 160.0, "pd", 0),
                        (25 * P + 110.0, "rst_n", 1)]
    intervals = vectors.sleep_intervals(sorted(events), 40 * P)
    assert intervals == [(0.0, 437.0), (20 * P + 100.0, 25 * P + 110.0)]
    en, _ = vectors.wake_schedule(sorted(events), 40)
    assert en[27] == 0 and en[28] == 1


def test_schedule_must_start_asleep():
    with pytest.raises(vectors.VectorError):
        vectors.wake_schedule([(0.0, "pd", 0), (0.0, "rst_n", 1)], 10)


# vector set

@pytest.fixture(scope="module")
def standard():
    return vectors.make_vectors()


def test_vector_set_size_and_bubbles(standard):
    assert int(standard.valid.sum()) >= 1000
    assert all(count > 0 for count in vectors.bubble_counts(standard))


def test_expected_code_is_the_weighted_sum_of_ones(standard):
    checked = np.nonzero(standard.valid)[0]
    sample = checked - vectors.LATENCY
    total = 32 * standard.t1[sample].sum(1) + 8 * standard.t2[sample].sum(1) + standard.t3[sample].sum(1)
    assert np.array_equal(standard.dout[checked], total)
    assert np.all(standard.dout[standard.valid == 0] == -1)
    assert standard.dout[checked].min() == 0 and standard.dout[checked].max() == 255


def test_write_and_read_back(standard, tmp_path):
    path = tmp_path / "vectors.txt"
    vectors.write(standard, path)
    again = vectors.read(path)
    for name in ("t1", "t2", "t3", "dout", "valid", "en"):
        assert np.array_equal(getattr(again, name), getattr(standard, name)), name
    assert again.events == standard.events


def garble(text, how):
    lines = text.split("\n")
    cycle = next(i for i, line in enumerate(lines) if line.startswith("cycle 40 "))
    if how == "bit":
        fields = lines[cycle].split()
        fields[2] = "2" + fields[2][1:]
        lines[cycle] = " ".join(fields)
    elif how == "short":
        lines[cycle] = " ".join(lines[cycle].split()[:-1])
    elif how == "index":
        lines[cycle] = lines[cycle].replace("cycle 40 ", "cycle 41 ", 1)
    elif how == "end":
        lines = [line for line in lines if line != "end"]
    elif how == "header":
        lines[1] = lines[1].replace("cycles", "samples")
    elif how == "code":
        fields = lines[cycle].split()
        fields[5], fields[6] = "300", "1"
        lines[cycle] = " ".join(fields)
    return "\n".join(lines)


GARBLES = ["bit", "short", "index", "end", "header", "code"]


@pytest.mark.parametrize("how", GARBLES)
def test_read_rejects_garbled_file(standard, tmp_path, how):
    path = tmp_path / "vectors.txt"
    vectors.write(standard, path)
    path.write_text(garble(path.read_text(), how))
    with pytest.raises(vectors.VectorError):
        vectors.read(path)


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(vectors.VectorError):
        vectors.read(tmp_path / "absent.txt")


# the Icarus testbench reading the same file

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    image = folder / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "conversion_control_model_tb", "-o", str(image),
                    "rtl/conversion_control_model_tb.sv", "rtl/conversion_control.sv", "rtl/dlclkp_model.sv"],
                   cwd=ROOT, check=True)
    return image


def simulate(image, path):
    return subprocess.run(["vvp", "-n", str(image), f"+vectors={path}"], capture_output=True, text=True,
                          timeout=60)


def test_bench_passes_and_counts(standard, bench, tmp_path):
    path = tmp_path / "vectors.txt"
    vectors.write(standard, path)
    result = simulate(bench, path)
    assert result.returncode == 0
    assert "failures = 0" in result.stdout
    assert f"vectors = {int(standard.valid.sum())}" in result.stdout


def test_bench_sees_a_wrong_code_and_an_early_flag(standard, bench, tmp_path):
    path = tmp_path / "vectors.txt"
    wrong = vectors.make_vectors()
    checked = np.nonzero(wrong.valid)[0]
    wrong.dout[checked[100]] ^= 8
    wrong.valid[checked[0] - 1] = 1
    wrong.dout[checked[0] - 1] = 0
    vectors.write(wrong, path)
    result = simulate(bench, path)
    # the early flag brings its code into the comparison as well
    assert result.returncode == 0
    assert "failures = 3" in result.stdout
    assert "cycle %d: valid 0, model 1" % (checked[0] - 1) in result.stdout


@pytest.mark.parametrize("how", GARBLES)
def test_bench_stops_on_garbled_file(standard, bench, tmp_path, how):
    path = tmp_path / "vectors.txt"
    vectors.write(standard, path)
    path.write_text(garble(path.read_text(), how))
    result = simulate(bench, path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_bench_stops_without_file(bench, tmp_path):
    result = simulate(bench, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_logic_command_fails_on_garbled_file(standard, tmp_path):
    path = tmp_path / "vectors.txt"
    vectors.write(standard, path)
    path.write_text(garble(path.read_text(), "short"))
    result = subprocess.run(["python3", "benches/logic.py", "--out", str(tmp_path / "run"), "--vectors", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
