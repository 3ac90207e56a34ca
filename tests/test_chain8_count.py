# ----------------------------------------------------------------------------
# test_chain8_count.py    counter of the chain8 bench on written waveforms
# ----------------------------------------------------------------------------

import io
import os
import subprocess
import sys

import pytest

import chain8_waves
import ngspice
import scripts

ROOT   = ngspice.ROOT
SCRIPT = ROOT / "benches" / "chain8_count.py"
CASES  = ROOT / "tests" / "cases" / "chain8"


counter = scripts.load("benches/chain8_count.py")


@pytest.fixture(autouse=True)
def no_vdd(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


def written(name, folder):
    return chain8_waves.write(chain8_waves.load(CASES / f"{name}.toml"), folder)


def figures(folder):
    return dict(counter.count(folder, out=io.StringIO()))


def damaged(folder, edit):
    path = folder / "chain8.data"
    path.write_text(edit(path.read_text()))
    return folder


# ----------------------------------------------------------------------------
# counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, both, wrong", [
    ("clean",             0, 0),
    ("both_high",         1, 0),
    ("carry_wrong",       0, 1),
    ("carry_late",        0, 1),
    ("valid_just_late",   0, 1),
    ("valid_just_early",  0, 0),
    ("spacer_just_late",  0, 1),
    ("spacer_just_early", 0, 0),
    ("a_last",            0, 0),
    ("ci_last",           0, 0),
])
def test_counts(tmp_path, case, both, wrong):
    found = figures(written(case, tmp_path))
    assert (found["both_high_count"], found["wrong_count"], found["operand_count"]) == (both, wrong, 2)


def test_forward_latency(tmp_path):
    # CI at 1.5 ns, CO[0] at 1 ns and CO[bit] 0.5 ns per bit after it
    found = figures(written("clean", tmp_path))
    assert found["ci_to_co7_ns"] == pytest.approx(4.5, abs=1e-6)
    assert found["per_bit_ns"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("case, valid, spacer", [
    ("clean",             4.5,   4.5),
    ("valid_just_early",  19.99, 4.5),
    ("spacer_just_early", 4.5,   19.99),
])
def test_settle(tmp_path, case, valid, spacer):
    # defaults put CO[7] 1 ns plus 0.5 ns per bit after the last input edge
    found = figures(written(case, tmp_path))
    assert found["valid_settle_ns"] == pytest.approx(valid, abs=1e-6)
    assert found["spacer_settle_ns"] == pytest.approx(spacer, abs=1e-6)


@pytest.mark.parametrize("late", [0, 1])
def test_settle_takes_the_latest_operand(tmp_path, late):
    case = chain8_waves.load(CASES / "clean.toml")
    case["operand"][late]["co_valid"] = {3: 12.0}
    case["operand"][1 - late]["co_valid"] = {5: 9.0}
    case["operand"][late]["co_spacer"] = {6: 11.0}
    found = figures(chain8_waves.write(case, tmp_path))
    assert found["valid_settle_ns"] == pytest.approx(12.0, abs=1e-6)
    assert found["spacer_settle_ns"] == pytest.approx(11.0, abs=1e-6)


def test_single_operand(tmp_path):
    found = figures(written("single", tmp_path))
    assert (found["both_high_count"], found["wrong_count"], found["operand_count"]) == (0, 0, 1)


def test_latency_needs_ci_last(tmp_path):
    with pytest.raises(counter.CountError, match="last input to arrive is a_t_0, not CI_T"):
        figures(written("latency_ci_early", tmp_path))


def test_wrong_results_are_listed(tmp_path):
    out = io.StringIO()
    counter.count(written("carry_wrong", tmp_path), out=out)
    assert "wrong: operand 1 CO[2] not valid 1" in out.getvalue()


@pytest.mark.parametrize("swap", [False, True])
def test_both_high_between_samples(swap):
    # one rail up through vdd/2 at 10.1 ns, the other down at 10.15 ns, no sample between
    times = [10.0, 10.05, 10.2, 10.25]
    rising, falling = [0.0, 0.45, 1.8, 1.8], [1.8, 1.8, 0.45, 0.0]
    true, false = (falling, rising) if swap else (rising, falling)
    assert counter.both_high(times, true, false, 0.9) == [pytest.approx(10.1)]


@pytest.mark.parametrize("swap", [False, True])
def test_crossing_rails_apart(swap):
    # the falling rail passes vdd/2 ahead of the rising one
    times = [10.0, 10.05, 10.2, 10.25]
    rising, falling = [0.0, 0.0, 1.35, 1.8], [1.8, 1.35, 0.0, 0.0]
    true, false = (falling, rising) if swap else (rising, falling)
    assert counter.both_high(times, true, false, 0.9) == []


def test_both_high_spans_samples():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    true  = [0.0, 1.8, 1.8, 1.8, 1.8, 1.8]
    false = [0.0, 0.0, 1.8, 1.8, 0.0, 1.8]
    assert counter.both_high(times, true, false, 0.9) == [pytest.approx(1.5), pytest.approx(4.5)]


def test_both_high_from_the_start():
    times = [0.0, 1.0, 2.0]
    assert counter.both_high(times, [1.8, 1.8, 0.0], [1.8, 1.8, 1.8], 0.9) == [0.0]


def test_vdd_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    folder = damaged(written("clean", tmp_path), drop_column("v(vpwr)"))
    assert figures(folder)["wrong_count"] == 0


def test_environment_ahead_of_data(tmp_path, monkeypatch):
    # at 3.6 V no rail of the case reaches vdd/2
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    with pytest.raises(counter.CountError, match="no input rises"):
        figures(written("clean", tmp_path))


def test_vdd_from_uneven_supply_fails(tmp_path):
    folder = damaged(written("clean", tmp_path), replace_word(20, 1, "1.7"))
    with pytest.raises(counter.CountError, match="vpwr is not constant"):
        figures(folder)


# ----------------------------------------------------------------------------
# broken input
# ----------------------------------------------------------------------------

def drop_column(name):
    def edit(text):
        rows = [line.split() for line in text.splitlines()]
        index = rows[0].index(name)
        return "\n".join(" ".join(row[:index] + row[index + 1:]) for row in rows) + "\n"
    return edit


def replace_word(row, column, word):
    def edit(text):
        lines = text.splitlines()
        words = lines[row].split()
        words[column] = word
        lines[row] = " ".join(words)
        return "\n".join(lines) + "\n"
    return edit


def keep_until(stop_ns, cut_line=False):
    def edit(text):
        lines = text.splitlines()
        kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) * 1e9 <= stop_ns]
        if cut_line:
            kept[-1] = " ".join(kept[-1].split()[:10])
        return "\n".join(kept) + "\n"
    return edit


def swap_rows(first, second):
    def edit(text):
        lines = text.splitlines()
        lines[first], lines[second] = lines[second], lines[first]
        return "\n".join(lines) + "\n"
    return edit


@pytest.mark.parametrize("edit, message", [
    (drop_column("v(co_t_7)"),   "no column co_t_7"),
    (drop_column("la_f_3"),      "no column la_f_3"),
    (drop_column("p_t_0"),       "no column p_t_0"),
    (drop_column("v(ci_f)"),     "no column ci_f"),
    (drop_column("v(vpwr)"),     "no column vpwr"),
    (replace_word(20, 50, "0.9x"), r"line 21: '0.9x' is no number"),
    (replace_word(20, 50, "nan"),  "line 21: nan is not finite"),
    (replace_word(0, 0, "step"),   "does not start with time"),
    (replace_word(0, 5, "v(ack)"), "a column is named twice"),
    (swap_rows(20, 21),          "line 22: time does not increase"),
    (keep_until(90.0),           "ends at .* before the stop at 105 ns"),
    (keep_until(104.0, True),    r"line \d+: 10 values, not 104"),
    (lambda text: "",            "is empty"),
    (lambda text: text.splitlines()[0] + "\n", "fewer than two rows"),
])
def test_broken_data_fails(tmp_path, edit, message):
    folder = damaged(written("clean", tmp_path), edit)
    with pytest.raises(counter.CountError, match=message):
        figures(folder)


def edit_log(folder, edit):
    path = folder / "run.log"
    path.write_text(edit(path.read_text()))
    return folder


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("carries 06", "carries zz"), "unparsed schedule line"),
    (lambda text: text.replace(" latency", ""),            "not exactly one latency operand"),
    (lambda text: text.replace("operands 2", "operands 3"), r"operands \[1, 2\], not 1 to 3"),
    (lambda text: text.replace("chain8 schedule", "chain8 plan"), "unparsed schedule line"),
    (lambda text: "\n".join(line for line in text.splitlines() if "schedule" not in line),
     "holds no 'chain8 schedule' line"),
    (lambda text: text.replace("valid 6.000", "valid 6.500"), "last input valid edge .* says 6.500"),
    (lambda text: text.replace("a 06 b 02", "a 07 b 02"),   "input A.0. is not the scheduled value"),
    (lambda text: text.replace("ack 28", "ack 25"),         "a deadline falls after the ACK edge"),
    (lambda text: text.replace("deadline 20", "deadline 2x"), "deadline: '2x' is no number"),
])
def test_broken_schedule_fails(tmp_path, edit, message):
    folder = edit_log(written("clean", tmp_path), edit)
    with pytest.raises(counter.CountError, match=message):
        figures(folder)


@pytest.mark.parametrize("name", ["chain8.data", "run.log"])
def test_missing_file_fails(tmp_path, name):
    folder = written("clean", tmp_path)
    (folder / name).unlink()
    with pytest.raises(counter.CountError, match=f"{name} is missing"):
        figures(folder)


# ----------------------------------------------------------------------------
# as signoff runs it
# ----------------------------------------------------------------------------

def run_script(environment, *arguments):
    environment = {key: value for key, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    folder = written("carry_late", tmp_path)
    result = run_script(dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8"))
    assert result.returncode == 0, result.stderr
    found = ngspice.figures(result.stdout)
    assert [name for name, _ in found] == ["both_high_count", "wrong_count", "operand_count",
                                           "valid_settle_ns", "spacer_settle_ns", "ci_to_co7_ns",
                                           "per_bit_ns"]
    assert dict(found)["wrong_count"] == 1


def test_script_fails_on_truncated_data(tmp_path):
    folder = damaged(written("clean", tmp_path), keep_until(60.0))
    result = run_script(dict(os.environ, SIGNOFF_DIR=str(folder)))
    assert result.returncode == 1
    assert "before the stop" in result.stderr
    assert "wrong_count" not in result.stdout


def test_script_needs_a_folder():
    result = run_script(dict(os.environ, SIGNOFF_DIR=None))
    assert result.returncode == 2
