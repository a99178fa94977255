import tempfile
from pathlib import Path

import pytest

from etaquad import deck
from etaquad.runlog import MeasurementError
from etaquad.seqbench import (VDD, build_sequencer, check, compile_model, logic, read_record, ready_delays,
                              refresh_run, sequence_run, write_deck)
from etaquad.sequence import CLOCK_NS, Stimulus, Timing, expected

CASES = Path(__file__).parent / "cases"

# The records in tests/cases/seq_*.data come from the bench's own deck run with this timing,
# written again by `PYTHONPATH=. build/venv/bin/python tests/test_seqbench.py` from the project root.
SHORT = Timing(reset=4, equalize=2, hold=2, zero=3, settle=5, fast=3, precharge=2, refresh_period=6)
SAMPLES = 44


def short_run():
    stimulus = Stimulus(SAMPLES)
    stimulus.release_reset(2)
    stimulus.enable(3)
    return stimulus


def short_check(case):
    return {category: len(messages)
            for category, messages in check(read_record(CASES / case, SAMPLES), short_run(), SHORT).items()}


def state_lengths(trace):
    lengths = []
    for sample in range(1, len(trace)):
        state = trace[sample][1]
        if lengths and lengths[-1][0] == state:
            lengths[-1][1] += 1
        else:
            lengths.append([state, 1])
    return [tuple(length) for length in lengths]


# TABLE
def test_start_up_follows_the_design_lengths():
    lengths = state_lengths(expected(sequence_run(), Timing()))
    start = lengths.index(("RESET", 40))
    assert lengths[start:start + 6] == [("RESET", 40), ("EQUALIZE", 10), ("HOLD", 10), ("ZERO", 35),
                                        ("SETTLE", 85), ("READY", 26)]


def test_rst_falls_for_the_first_reset_cycle_only():
    trace = expected(sequence_run(), Timing())
    resets = [sample for sample in range(1, len(trace)) if trace[sample][1] == "RESET"]
    assert [trace[sample][0]["rst"] for sample in resets[:3]] == [0, 1, 1]


def test_fast_covers_the_first_60_settle_cycles():
    trace = expected(sequence_run(), Timing())
    settle = [trace[sample][0]["fast"] for sample in range(1, len(trace)) if trace[sample][1] == "SETTLE"]
    assert settle[:85] == [1] * 60 + [0] * 25


def test_refresh_holds_ready_and_ends_in_precharge():
    trace = expected(refresh_run(), Timing(refresh_period=50))
    lengths = state_lengths(trace)
    start = lengths.index(("REFRESH RESET", 40))
    assert lengths[start - 1:start + 7] == [("READY", 50), ("REFRESH RESET", 40), ("REFRESH EQUALIZE", 10),
                                            ("REFRESH HOLD", 10), ("REFRESH ZERO", 35), ("PRECHARGE", 50),
                                            ("READY", 50), ("REFRESH RESET", 40)]
    refreshing = [trace[sample][0] for sample in range(1, len(trace)) if trace[sample][1].startswith("REFRESH")]
    assert all(values["ready"] == 1 and values["clear"] == 0 for values in refreshing)


def test_test_mode_has_no_refresh():
    trace = expected(refresh_run(), Timing(refresh_period=50))
    last_start = max(sample for sample in range(1, len(trace)) if trace[sample][1] == "RESET")
    tail = [trace[sample] for sample in range(last_start + 1, len(trace))]
    ready = [values for values, state in tail if state == "READY"]
    assert len(ready) > 50 and all(values["sel_test"] == 1 for values in ready)


def test_dropout_reaches_off_in_its_own_cycle():
    trace = expected(sequence_run(), Timing())
    assert trace[220][1] == "OFF" and trace[219][1] == "READY"
    assert [trace[sample][1] for sample in range(220, 225)] == ["OFF"] * 4 + ["RESET"]


def test_change_near_a_clock_edge_is_refused():
    stimulus = Stimulus(10)
    stimulus.set("en", 445, 1)
    with pytest.raises(ValueError, match="within"):
        expected(stimulus, SHORT)


def test_overrides_name_only_what_differs():
    assert Timing().overrides() == {}
    assert Timing(refresh_period=50).overrides() == {"REFRESH_PERIOD": 50}


# RECORDS
def test_known_record_passes():
    assert short_check("seq_known.data") == {"controls": 0, "lengths": 0, "events": 0, "model": 0}


def test_known_record_reaches_ready():
    levels = [{"ready": logic(row["ready"])} for row in read_record(CASES / "seq_known.data", SAMPLES)]
    assert ready_delays(levels, short_run()) == [("enable", 275, pytest.approx(1975))]


def test_one_wrong_control_is_counted():
    failures = check(read_record(CASES / "seq_wrong_control.data", SAMPLES), short_run(), SHORT)
    assert failures["controls"] == ["cycle 25 (2.5 us, READY): hold_zero reads 1, the table gives 0"]
    assert len(failures["lengths"]) == 1


def test_swapped_state_lengths_are_counted():
    failures = check(read_record(CASES / "seq_swapped_lengths.data", SAMPLES), short_run(), SHORT)
    assert len(failures["controls"]) == 1
    assert failures["lengths"] == [
        "EQUALIZE holds cycles 11 to 12 (2) in the table, cycles 11 to 13 (3) in the record",
        "HOLD+ZERO holds cycles 13 to 17 (5) in the table, cycles 11 to 13 (3) in the record"]


def edited(folder, sample, signal, change):
    """seq_known.data with one value of one sample changed."""
    lines = (CASES / "seq_known.data").read_text().splitlines()
    header = next(number for number, line in enumerate(lines) if line.startswith(" time"))
    column = lines[header].split().index(f"v({signal})")
    words = lines[header + 1 + sample].split()
    words[column] = f"{change(float(words[column])):e}"
    lines[header + 1 + sample] = "  ".join(words)
    path = folder / "edited.data"
    path.write_text("\n".join(lines) + "\n")
    return read_record(path, SAMPLES)


def test_undecided_level_is_a_failure(tmp_path):
    failures = check(edited(tmp_path, 30, "rst", lambda volts: VDD / 2), short_run(), SHORT)
    assert len(failures["controls"]) == 1 and "undecided" in failures["controls"][0]


def test_out_moving_under_hold_is_a_model_failure(tmp_path):
    failures = check(edited(tmp_path, 35, "out", lambda volts: volts + 0.01), short_run(), SHORT)
    assert len(failures["model"]) == 1 and "while held" in failures["model"][0]


def test_out_off_outref_under_clear_is_a_model_failure(tmp_path):
    failures = check(edited(tmp_path, 9, "out", lambda volts: volts + 0.01), short_run(), SHORT)
    assert len(failures["model"]) == 1 and "from outref" in failures["model"][0]


def test_record_of_another_run_is_refused():
    other = Stimulus(SAMPLES)
    other.release_reset(2)
    other.enable(5)
    with pytest.raises(MeasurementError, match="not of this run"):
        check(read_record(CASES / "seq_known.data", SAMPLES), other, SHORT)


@pytest.mark.parametrize("case, message", [
    ("seq_missing.data", "no such record"),
    ("empty.log", "empty"),
    ("seq_short.data", "samples, the run has"),
    ("seq_garbled.data", "is not 17 numbers"),
])
def test_bad_records_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        read_record(CASES / case, SAMPLES)


def test_record_of_other_columns_fails(tmp_path):
    lines = (CASES / "seq_known.data").read_text().splitlines()
    (tmp_path / "columns.data").write_text("\n".join(line.replace("v(hold_zero)", "v(hold)") for line in lines))
    with pytest.raises(MeasurementError, match="columns are not"):
        read_record(tmp_path / "columns.data", SAMPLES)


# CASES
def write_cases():
    """Runs the short timing through the bench's deck and writes the seq_*.data cases."""
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        compile_model(folder)
        path = write_deck(folder, "short", short_run(), build_sequencer(folder, "etaquad_seq_short", SHORT))
        deck.finish(path, deck.start(path))
        lines = (folder / "short.data").read_text().splitlines()

    def cell(line, column, volts):
        words = line.split()
        words[column] = f"{volts:.8e}"
        return "  ".join(words)

    def write(case, how, body):
        note = f"# Written by tests/test_seqbench.py: a record of the seqbench deck with its short timing{how}."
        (CASES / case).write_text("\n".join([note, *body]) + "\n")

    columns = lines[0].split()
    write("seq_known.data", "", lines)
    wrong = list(lines)
    wrong[1 + 25] = cell(wrong[1 + 25], columns.index("v(hold_zero)"), VDD)
    write("seq_wrong_control.data", ", with hold_zero high in cycle 25", wrong)
    swapped = list(lines)
    swapped[1 + 13] = cell(swapped[1 + 13], columns.index("v(rst)"), VDD)
    write("seq_swapped_lengths.data", ", with EQUALIZE lasting 3 cycles and ZERO 2", swapped)
    write("seq_short.data", ", cut after 30 samples", lines[:31])
    garbled = list(lines)
    garbled[1 + 20] = garbled[1 + 20][:len(garbled[1 + 20]) // 2]
    write("seq_garbled.data", ", with sample 20 cut short", garbled)
    assert SAMPLES * CLOCK_NS == round(float(lines[-1].split()[0]) * 1e9)


if __name__ == "__main__":
    write_cases()
