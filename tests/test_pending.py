from pathlib import Path

import pytest

from kozeff import pending

LIST = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def test_committed_list_reads():
    rows = pending.check(LIST.read_text())

    assert rows
    assert not any(key.startswith("kozeff:gate") for key in rows)


def test_reason_of_three_words_is_enough():
    assert pending.rows("kozeff:x  three words here\n") == {"kozeff:x": "three words here"}

    with pytest.raises(pending.PendingError, match="kozeff:x needs a reason"):
        pending.rows("kozeff:x  two words\n")


def test_row_listed_twice_fails():
    with pytest.raises(pending.PendingError, match="listed twice"):
        pending.rows("kozeff:x  one reason here\nkozeff:x  another reason here\n")


def test_comments_and_blank_lines_are_skipped():
    assert pending.rows("# a comment line\n\nkozeff:y  a plain reason\n") == {"kozeff:y": "a plain reason"}


def test_accuracy_gate_may_stand_only_unbuilt():
    assert pending.check("kozeff:stage-model:held-out  not built yet: the stage model\n")

    with pytest.raises(pending.PendingError, match="accuracy gate"):
        pending.check("kozeff:stage-model:held-out  misses by 6% on two nets\n")


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.main(tmp_path / "pending")
