import pytest

from conftest import ROOT
from ufleak import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_committed_list_reads_and_holds_no_accuracy_miss():
    rows = pending.read(ROOT / "signoff" / "pending")
    assert rows and not pending.accuracy_misses(rows)
    assert pending.main([str(ROOT / "signoff" / "pending")]) == 0


def test_accuracy_gate_as_a_miss_fails(tmp_path):
    rows = pending.read(write(tmp_path, "# list\n\nufleak:arcs:nand3/tt/A  6.1% over the 5% bound\n"))
    assert pending.accuracy_misses(rows) == [("ufleak:arcs:nand3/tt/A", "6.1% over the 5% bound")]
    assert pending.main([str(tmp_path / "pending")]) == 1
    rows = pending.read(write(tmp_path, "plan:check:unseen  ufl_nand3_svt_1 ff at 1.02 of the bound\n"))
    assert pending.accuracy_misses(rows)


def test_gate_not_built_yet_stands(tmp_path):
    rows = pending.read(write(tmp_path, "plan:check:timed_path  not built yet: the five-cell chain\n"))
    assert not pending.accuracy_misses(rows)
    rows = pending.read(write(tmp_path, "plan:check:timed_path  built, 12% off; not built yet elsewhere\n"))
    assert pending.accuracy_misses(rows)


def test_similar_keys_are_not_gates(tmp_path):
    rows = pending.read(write(tmp_path, "plan:cell:ufl_arcsine_1  measured miss\n"))
    assert not pending.accuracy_misses(rows)


@pytest.mark.parametrize("text", ["plan:cell:inv_8\n", "no key here at all\n", "plan: reason\n"])
def test_garbled_rows_fail(tmp_path, text):
    with pytest.raises(pending.PendingError):
        pending.read(write(tmp_path, text))
    assert pending.main([str(tmp_path / "pending")]) == 1


def test_missing_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pending.read(tmp_path / "none")
    assert pending.main([str(tmp_path / "none")]) == 1


def test_left_out_cell_lookup():
    rows = [("ufleak:liberty:ufl_nand3_svt_1/ss_100C_1v60/present", "2.1 of the bound")]
    assert pending.listed(rows, "liberty:ufl_nand3_svt_1/ss_100C_1v60/present")
    assert not pending.listed(rows, "liberty:ufl_nand3_svt_1/tt_025C_1v80/present")
