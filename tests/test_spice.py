import pickle
import struct

import joblib
import pytest

from conftest import ROOT
from ufleak import paths, spice

RUNS = ROOT / "build" / "runs" / "test"

DIVIDER = """* spice test divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
.control
op
echo @probe 0
print v(b)
.endc
.end
"""

UNKNOWN_SUBCKT = """* spice test unknown subckt
v1 a 0 dc 1
x1 a 0 nosuch
r1 a 0 1k
.control
op
print v(a)
.endc
.end
"""

SUBSTITUTE = """* spice test bad model
v1 a 0 dc 1
d1 a 0 nomodel
.control
op
.endc
.end
"""


def probe(log, label):
    return spice.printed_blocks(log, "@probe", label)[(0,)]


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_memory", joblib.Memory(tmp_path / "cache", verbose=0))
    return tmp_path / "cache"


def files(folder):
    return sorted(entry.name for entry in folder.iterdir())


# NGSPICE ERRORS

def test_unknown_subckt_names_its_deck_line():
    run_dir = RUNS / "spice_unknown_subckt"
    with pytest.raises(spice.SimulationError) as caught:
        spice.run_ngspice(UNKNOWN_SUBCKT, run_dir, "subckt test")
    assert str(caught.value) == (
        "subckt test: ngspice exited with 1 and says 'Error: unknown subckt: x1 a 0 nosuch' "
        f"at deck line 3 'x1 a 0 nosuch' before the first analysis (see {run_dir}/ngspice.log)")


def test_undefined_parameter_names_its_deck_line_after_the_kit_library():
    deck = spice.header("tt", "spice test parameter") + (
        "v1 a 0 dc 1\nr1 a 0 {abc}\n.control\nop\nprint v(a)\n.endc\n.end\n")
    run_dir = RUNS / "spice_undefined_parameter"
    with pytest.raises(spice.SimulationError) as caught:
        spice.run_ngspice(deck, run_dir, "parameter test")
    assert str(caught.value) == (
        "parameter test: ngspice exited with 1 and says 'Undefined parameter [abc]' "
        f"at deck line 5 'r1 a 0 {{abc}}' before the first analysis (see {run_dir}/ngspice.log)")


def test_error_after_a_marker_names_its_analysis():
    deck = DIVIDER.replace("print v(b)\n", "print v(b)\necho @probe 1\nalter vx dc=2\nop\n")
    with pytest.raises(spice.SimulationError) as caught:
        spice.run_ngspice(deck, RUNS / "spice_after_marker", "marker test")
    assert ("marker test: ngspice says 'Error: no such device or model name vx' "
            "in the analysis after '@probe 1' (see ") in str(caught.value)


def test_reason_below_a_heading_is_reported():
    with pytest.raises(spice.SimulationError) as caught:
        spice.run_ngspice(SUBSTITUTE, RUNS / "spice_substitute", "model test")
    assert ("ngspice exited with 1 and says 'could not find a valid modelname' "
            "at deck line 3 'd1 a 0 nomodel' before") in str(caught.value)


def test_line_of_an_included_file_is_not_taken_for_a_deck_line():
    log = "Circuit: * t\n\nNetlist line no. 3:\nUndefined parameter [xyz]\n"
    deck = "* t\n.include sub.sp\nv1 a 0 dc 1\nx1 a 0 sub\n"
    assert spice._problem(log, deck, 1) == ("ngspice exited with 1 and says 'Undefined parameter "
                                            "[xyz]' at line 3 of a file the deck includes before "
                                            "the first analysis ")
    heading = "Error on line 4 or its substitute:\n  d.x1.d1 a 0 nomodel\ncould not find a valid modelname\n"
    assert "at line 4 of a file the deck includes" in spice._problem(heading, deck, 1)
    named = 'Error: unknown subckt: x1.x3 a 0 nosub\n    in line no. 5 from file "sub.sp\n'
    assert "at line 5 of sub.sp before" in spice._problem(named, deck, 1)


def test_continued_card_and_quoted_card():
    deck = "* t\nv1 a 0 dc 1\nx1 a 0 sub\n.subckt sub p n\nd1 p n\n+ nomodel\n.control\nop\n.endc\n"
    heading = "Error on line 5 or its substitute:\n  d.x1.d1 a 0 nomodel\ncould not find a valid modelname\n"
    assert "at deck line 5 'd1 p n + nomodel' before" in spice._problem(heading, deck, 1)
    mismatch = ("Error: Mismatch of .subckt ... .ends statements!\n    in file deck.sp\n"
                "    This will cause subsequent errors.\n\nCheck line .subckt sub p n\n")
    assert "at deck line 4 '.subckt sub p n' before" in spice._problem(mismatch, deck, 1)
    twice = deck.replace("x1 a 0 sub\n", "x1 a 0 sub\n.subckt sub p n\n")
    assert "deck line" not in spice._problem(mismatch, twice, 1)


def test_line_number_at_and_past_the_deck_end():
    deck = "* t\nv1 a 0 dc 1\nr1 a 0 {abc}"
    assert "at deck line 3 'r1 a 0 {abc}'" in spice._problem(
        "Netlist line no. 3:\nUndefined parameter [abc]\n", deck, 1)
    assert "at line 4 of a file the deck includes" in spice._problem(
        "Netlist line no. 4:\nUndefined parameter [abc]\n", deck, 1)
    assert "at deck line 4 before" in spice._problem(
        "Error: unknown subckt: x1 a 0 s\n    in line no. 4 from file deck.sp\n", deck, 1)


def test_line_number_two_lines_above_and_no_further():
    deck = "* t\nv1 a 0 dc 1\nr1 a 0 {abc}\n"
    two = "Netlist line no. 3:\nnote\nUndefined parameter [abc]\n"
    assert "at deck line 3 'r1 a 0 {abc}'" in spice._problem(two, deck, 1)
    three = "Netlist line no. 3:\nnote\nnote\nUndefined parameter [abc]\n"
    assert "line 3" not in spice._problem(three, deck, 1)
    blank = "Netlist line no. 3:\n\nUndefined parameter [abc]\n"
    assert "line 3" not in spice._problem(blank, deck, 1)


def test_first_of_two_errors_is_reported():
    first, second = "Error: unknown subckt: x1 a 0 s", "Undefined parameter [abc]"
    assert f"says '{first}'" in spice._problem(f"{first}\n\n{second}\n", "* t\n", 1)
    assert f"says '{second}'" in spice._problem(f"{second}\n\n{first}\n", "* t\n", 1)


def test_exit_without_an_error_line_and_clean_log():
    assert spice._problem("", "* t\n", 139) == "ngspice exited with 139 before the first analysis "
    assert spice._problem("\x00\x7f garbled\n@probe 0\n", "* t\n", 1) == (
        "ngspice exited with 1 in the analysis after '@probe 0' ")
    assert spice._problem("@probe 0\nv(b) = 7.5e-01\n", DIVIDER, 0) is None


# CORRUPT CACHE ENTRIES

def _entry(cache):
    (output,) = cache.glob("**/output.pkl")
    return output


CORRUPTIONS = [
    ("empty", lambda data: b"", EOFError),
    ("one byte", lambda data: data[:1], IndexError),
    ("five bytes", lambda data: data[:5], struct.error),
    ("half", lambda data: data[:len(data) // 2], pickle.UnpicklingError),
    ("all but one byte", lambda data: data[:-1], EOFError),
    ("garbled", lambda data: b"not a pickle\n", KeyError),
]


@pytest.mark.parametrize("name, corrupt, raised", CORRUPTIONS, ids=[case[0] for case in CORRUPTIONS])
def test_corrupt_output_is_a_cache_miss(cache, capsys, name, corrupt, raised):
    job = spice.Job("test/spice_corrupt", DIVIDER, "tt", probe, "cache test")
    first = spice.execute(job)
    output = _entry(cache)
    output.write_bytes(corrupt(output.read_bytes()))
    capsys.readouterr()

    cached = spice.memory().cache(spice._simulate, ignore=["run_dir", "label"])
    with pytest.raises(raised):
        cached.call_and_shelve(spice.cache_key(DIVIDER, "tt"), DIVIDER, None, None).get()

    assert spice.execute(job) == first == {"v(b)": pytest.approx(0.75, rel=1e-9, abs=0)}
    assert capsys.readouterr().out == ("cache test (test/spice_corrupt): dropped a corrupt cache "
                                       "entry, running the deck again\n")
    assert (RUNS / "spice_corrupt" / "result.json").exists()


def test_garbled_metadata_is_still_a_hit(cache, capsys, monkeypatch):
    job = spice.Job("test/spice_metadata", DIVIDER, "tt", probe, "metadata test")
    first = spice.execute(job)
    (_entry(cache).parent / "metadata.json").write_bytes(b'{"duration": 0.1, "input_ar')
    capsys.readouterr()

    def refuse(*arguments):
        raise AssertionError("ngspice ran on a cache hit")

    monkeypatch.setattr(spice, "run_ngspice", refuse)
    assert spice.execute(job) == first
    assert capsys.readouterr().out == ""


# RUN FOLDERS

def test_run_folder_emptied_before_a_run():
    run_dir = RUNS / "spice_stale"
    (run_dir / "other_job").mkdir(parents=True, exist_ok=True)
    (run_dir / "other_job" / "result.json").write_text("{}")
    for name in ("result.json", "old.raw", "deck.sp"):
        (run_dir / name).write_text("stale")
    spice.run_ngspice(DIVIDER, run_dir, "stale test")
    assert files(run_dir) == [".spiceinit", "deck.sp", "ngspice.log", "other_job"]
    assert (run_dir / "deck.sp").read_text() == DIVIDER
    assert (run_dir / "other_job" / "result.json").read_text() == "{}"


def test_failed_run_then_cache_hit_read_as_one_run(cache, monkeypatch):
    run_dir = RUNS / "spice_one_run"
    with pytest.raises(spice.SimulationError):
        spice.execute(spice.Job("test/spice_one_run", UNKNOWN_SUBCKT, "tt", probe, "folder test"))
    assert files(run_dir) == [".spiceinit", "deck.sp", "ngspice.log"]

    job = spice.Job("test/spice_one_run", DIVIDER, "tt", probe, "folder test")
    result = spice.execute(job)
    log = (run_dir / "ngspice.log").read_text()
    assert files(run_dir) == [".spiceinit", "deck.sp", "ngspice.log", "result.json"]

    for name in ("deck.sp", "ngspice.log", "result.json", "result.json.partial"):
        (run_dir / name).write_text("stale")

    def refuse(*arguments):
        raise AssertionError("ngspice ran on a cache hit")

    monkeypatch.setattr(spice, "run_ngspice", refuse)
    assert spice.execute(job) == result
    assert files(run_dir) == [".spiceinit", "deck.sp", "ngspice.log", "result.json"]
    assert (run_dir / "deck.sp").read_text() == DIVIDER
    assert (run_dir / "ngspice.log").read_text() == log
    assert (run_dir / "result.json").read_text() == '{\n "v(b)": 0.75\n}'


def test_parse_failure_leaves_no_result(cache):
    run_dir = RUNS / "spice_parse_failure"
    spice.execute(spice.Job("test/spice_parse_failure", DIVIDER, "tt", probe, "parse test"))

    def wrong(log, label):
        raise spice.SimulationError(f"{label}: wrong")

    with pytest.raises(spice.SimulationError, match="parse test: wrong"):
        spice.execute(spice.Job("test/spice_parse_failure", DIVIDER, "tt", wrong, "parse test"))
    assert files(run_dir) == [".spiceinit", "deck.sp", "ngspice.log"]


def test_only_folders_below_the_runs_folder_are_emptied(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    runs = tmp_path / "build" / "runs"
    (runs / "job").mkdir(parents=True)
    (runs / "keep.txt").write_text("keep")
    (runs / "job" / "old.log").write_text("stale")
    for folder in (runs, runs / "..", tmp_path, runs / "job" / ".." / ".."):
        with pytest.raises(spice.SimulationError, match="is not below"):
            spice.run_ngspice(DIVIDER, folder, "guard test")
    with pytest.raises(spice.SimulationError, match="is not below"):
        spice.execute(spice.Job("..", DIVIDER, "tt", probe, "guard test"))
    with pytest.raises(spice.SimulationError, match="is not below"):
        spice.execute(spice.Job("", DIVIDER, "tt", probe, "guard test"))
    assert (runs / "keep.txt").exists() and (runs / "job" / "old.log").exists()

    spice._empty(runs / "job")
    assert files(runs / "job") == [] and (runs / "keep.txt").exists()


# MODEL FILES

def fake_kit(root):
    library = root / "fake" / "libs.tech" / "combined"
    library.mkdir(parents=True)
    (library / "sky130.lib.spice").write_text(
        ".lib tt\n.include \"first.spice\"\n.include \"second.spice\"\n.lib \"corners.spice\" tt\n.endl tt\n"
        ".lib ss\n.include \"first.spice\"\n.endl ss\n")
    (library / "first.spice").write_text(".subckt sky130_fd_pr__nfet_first d g s b\n.ends\n")
    (library / "second.spice").write_text(".model sky130_fd_pr__pfet_second pmos\n")
    (library / "corners.spice").write_text(".lib tt\n.inc \"third.spice\"\n.endl tt\n.lib ss\n.endl ss\n")
    (library / "third.spice").write_text(".subckt sky130_fd_pr__nfet_third d g s b\n.ends\n")
    return library


def test_adjacent_includes_are_both_walked(tmp_path, monkeypatch):
    """An include's section word was matched across the newline, so the second of two
    adjacent .include lines dropped out of the model digest."""
    from ufleak import cells

    library = fake_kit(tmp_path)
    monkeypatch.setattr(paths, "PDK_ROOT", tmp_path)
    names = sorted(path.name for path, _ in spice.model_texts("tt", "fake"))
    assert names == ["corners.spice", "first.spice", "second.spice", "sky130.lib.spice", "third.spice"]
    assert cells.model_names("tt", "fake") == {"sky130_fd_pr__nfet_first", "sky130_fd_pr__pfet_second",
                                               "sky130_fd_pr__nfet_third"}
    before = spice.model_digest("tt", "fake")
    (library / "second.spice").write_text(".model sky130_fd_pr__pfet_second pmos level=54\n")
    spice.model_digest.cache_clear()
    spice.model_texts.cache_clear()
    assert spice.model_digest("tt", "fake") != before
    assert [path.name for path, _ in spice.model_texts("ss", "fake")] == ["sky130.lib.spice", "first.spice"]
    with pytest.raises(spice.SimulationError, match="no section ff"):
        spice.model_texts("ff", "fake")
    spice.model_digest.cache_clear()
    spice.model_texts.cache_clear()
    cells.model_names.cache_clear()


# PROGRESS

def test_time_left_from_the_mean_time_of_the_jobs_done():
    assert spice.time_left(30.0, 0, 12) is None
    assert spice.time_left(30.0, 3, 12) == pytest.approx(90.0)
    assert spice.time_left(30.0, 12, 12) == 0


def test_progress_line_gives_the_time_left_until_the_last_job():
    assert spice.progress(3, 12, 30.0) == "3 of 12 jobs done, 30.0 s, about 90 s left"
    assert spice.progress(1, 12, 30.0) == "1 of 12 jobs done, 30.0 s, about 6 min left"
    assert spice.progress(1, 1000, 30.0) == "1 of 1000 jobs done, 30.0 s, about 8.3 h left"
    assert spice.progress(12, 12, 30.0) == "12 of 12 jobs done, 30.0 s"
    assert spice.progress(0, 12, 0.5) == "0 of 12 jobs done, 0.5 s"


def test_progress_lines_named_by_step_or_kept_quiet(monkeypatch, capsys):
    monkeypatch.setenv("UFLEAK_JOBS", "1")
    monkeypatch.setattr(spice, "execute", lambda job: job.upper())
    assert spice.run_jobs(["a", "b", "c"], step="paths") == ["A", "B", "C"]
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(",")[0] for line in lines] == [f"  paths: {done} of 3 jobs done" for done in (1, 2, 3)]
    assert all("left" in line for line in lines[:2]) and "left" not in lines[2]
    assert spice.run_jobs(["a"]) == ["A"]
    assert capsys.readouterr().out.startswith("  1 of 1 jobs done, ")
    assert spice.run_jobs(["a", "b"], quiet=True) == ["A", "B"]
    assert capsys.readouterr().out == ""
