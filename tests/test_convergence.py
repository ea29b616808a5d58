"""Known answers for the stepping-note count"""

import pytest

from aubris import convergence

HEAD = "Circuit: * aubris bench\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\n"
DYNAMIC = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
END = "Note: Simulation executed from .control section \n"
LADDER = """Warning: singular matrix:  check node xcore.drain

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def run(folder, text, deck=True, extra=None, log="run.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text(text + END if "Circuit:" in text else text)
    if deck:
        (folder / "run.sp").write_text("bench\n.end\n")
    for name, body in (extra or {}).items():
        (folder / name).write_text(body)
    return folder


# One log

def test_a_clean_log_counts_nothing():
    found = convergence.count_text(HEAD + "No. of Data Rows : 256\n")
    assert (found.gmin, found.source, found.optran, found.failed) == (0, 0, 0, 0)


def test_starts_are_counted_not_completions():
    found = convergence.count_text(HEAD + DYNAMIC * 3)
    assert (found.gmin, found.source, found.failed) == (3, 0, 0)


def test_every_rung_of_the_ladder_and_its_failures():
    found = convergence.count_text(HEAD + LADDER)
    assert (found.gmin, found.source, found.optran, found.failed) == (2, 1, 1, 3)


def test_spice3_gmin_and_source_stepping():
    text = HEAD + ("Note: Starting spice3 gmin stepping\nWarning: gmin step failed\nWarning: spice3 gmin stepping failed\n"
                   "Note: Starting source stepping\nNote: Source stepping completed\n")
    found = convergence.count_text(text)
    assert (found.gmin, found.source, found.failed) == (1, 1, 1)


def test_debug_steps_on_one_line_with_their_notes():
    text = ("Note: Starting dynamic gmin stepping\nTrying gmin =   1.0000E-03 Note: One successful gmin step\n"
            "Trying gmin =   1.0000E-04 Warning: Further gmin increment\nSupplies reduced to   0.0000% "
            "Note: One successful source step\nNote: Dynamic gmin stepping completed\n")
    found = convergence.count_text(text)
    assert (found.gmin, found.source, found.failed) == (1, 0, 0)


def test_a_failed_transient_op_is_a_failure():
    found = convergence.count_text("Note: Transient op started\nError: Transient op failed, timestep too small\n")
    assert (found.optran, found.failed) == (1, 1)


def test_an_unknown_stepping_note_fails():
    with pytest.raises(convergence.ConvergenceError, match="unknown stepping note"):
        convergence.count_text(HEAD + "Note: Starting adaptive gmin stepping\n")


def test_a_cut_stepping_note_fails():
    with pytest.raises(convergence.ConvergenceError):
        convergence.count_text(HEAD + "Note: Starting dynamic gmin stepp\n")


# Run folders

def test_benches_keep_their_own_counts_in_either_order(tmp_path):
    run(tmp_path / "spec/alpha/tt", HEAD + DYNAMIC * 2)
    run(tmp_path / "spec/beta/tt", HEAD + DYNAMIC * 5 + LADDER)
    run(tmp_path / "spec/gamma/tt", HEAD + DYNAMIC * 5)
    run(tmp_path / "spec/gamma/ss_cold", HEAD + DYNAMIC * 2)
    counts, without = convergence.count_folder(tmp_path)
    assert without == []
    assert (counts["alpha"].gmin, counts["alpha"].runs) == (2, 1)
    assert (counts["beta"].gmin, counts["beta"].source, counts["beta"].failed) == (7, 1, 3)
    assert (counts["gamma"].gmin, counts["gamma"].runs) == (7, 2)


def test_samples_in_nested_run_folders(tmp_path):
    for sample, steps in ((1, 0), (2, 4), (3, 1)):
        run(tmp_path / f"spec/dnl/tt/s{sample}", HEAD + DYNAMIC * steps)
    counts, _ = convergence.count_folder(tmp_path)
    assert (counts["dnl"].runs, counts["dnl"].gmin, len(counts["dnl"].stepped)) == (3, 5, 2)


def test_a_command_bench_counts_the_logs_of_its_decks(tmp_path):
    run(tmp_path / "spec/model/tt", "model: simulating steps\n", deck=False, log="command.log",
        extra={"steps.log": HEAD + DYNAMIC + END, "core.log": HEAD + LADDER + END})
    counts, _ = convergence.count_folder(tmp_path)
    assert (counts["model"].gmin, counts["model"].source, counts["model"].failed) == (3, 1, 3)


def test_a_bench_without_ngspice_is_named(tmp_path):
    run(tmp_path / "spec/sar_rtl/run", "PASS: 32 codes\n", deck=False, log="command.log")
    run(tmp_path / "spec/ota/tt", HEAD)
    counts, without = convergence.count_folder(tmp_path)
    assert list(counts) == ["ota"] and without == ["sar_rtl"]
    assert "no ngspice log: sar_rtl" in convergence.table(counts, without, tmp_path)


def test_a_deck_whose_log_has_no_circuit_fails(tmp_path):
    run(tmp_path / "spec/dnl/tt", "")
    with pytest.raises(convergence.ConvergenceError, match="no ngspice circuit"):
        convergence.count_folder(tmp_path)


def test_an_aborted_deck_is_named_and_fails(tmp_path, capsys):
    run(tmp_path / "spec/cosim/tt", HEAD + "Too few parameters\n    Simulation interrupted due to error!\n")
    run(tmp_path / "spec/ota/tt", HEAD + DYNAMIC)
    assert convergence.main([str(tmp_path)]) == 1
    assert "spec/cosim/tt/run.log: aborted" in capsys.readouterr().out


def test_a_log_cut_short_is_named_and_still_counted(tmp_path, capsys):
    folder = run(tmp_path / "spec/dnl/ss_cold_s3", HEAD)
    (folder / "run.log").write_text(HEAD + DYNAMIC * 4 + "Note: Starting dynamic gmin stepping\n")
    assert convergence.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "dnl              1      5" in out and "run.log: unfinished" in out


def test_a_deck_that_left_no_log_fails(tmp_path):
    run(tmp_path / "spec/dnl/tt", HEAD)
    folder = tmp_path / "spec/dnl/ff_hot"
    folder.mkdir()
    (folder / "run.sp").write_text("bench\n.end\n")
    with pytest.raises(convergence.ConvergenceError, match="ff_hot: neither run.log nor command.log"):
        convergence.count_folder(tmp_path)


def test_a_bench_without_run_logs_fails(tmp_path):
    (tmp_path / "spec/dnl/tt").mkdir(parents=True)
    with pytest.raises(convergence.ConvergenceError, match="no run.log or command.log"):
        convergence.count_folder(tmp_path)


def test_a_folder_without_spec_fails(tmp_path):
    assert convergence.main([str(tmp_path)]) == 1


def test_the_table_of_a_run(tmp_path, capsys):
    run(tmp_path / "spec/dnl/tt", HEAD + DYNAMIC * 3)
    assert convergence.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "dnl              1      3      0      0      0" in out
    assert "spec/dnl/tt: 3 0 0 0" in out
