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


def write_test(folder, text):
    folder.mkdir(exist_ok=True)
    (folder / "test_sample.py").write_text(text)
    return folder


MARKED = ("import pytest\n\n\n@pytest.mark.ngspice\n@pytest.mark.xfail(strict=True, reason=\"listed miss\")\n"
          "def test_one():\n    assert False\n\n\ndef test_two():\n    pass\n")


def test_expected_failure_is_found_by_file_and_name(tmp_path):
    assert pending.expected_failures(write_test(tmp_path / "tests", MARKED)) == ["test_sample.py::test_one"]


def test_expected_failure_without_its_row_fails(tmp_path):
    folder = write_test(tmp_path / "tests", MARKED)

    with pytest.raises(pending.PendingError, match="test_sample.py::test_one is marked xfail and has no row"):
        pending.check_tests({"kozeff:x": "some other reason"}, folder)


def test_expected_failure_with_its_row_passes(tmp_path):
    folder = write_test(tmp_path / "tests", MARKED)

    pending.check_tests({"kozeff:test:test_sample.py::test_one": "a listed miss here"}, folder)


def test_row_of_a_test_no_longer_marked_fails(tmp_path):
    folder = write_test(tmp_path / "tests", MARKED.replace("@pytest.mark.xfail(strict=True, reason=\"listed miss\")\n", ""))

    with pytest.raises(pending.PendingError, match="names no test marked xfail"):
        pending.check_tests({"kozeff:test:test_sample.py::test_one": "a listed miss here"}, folder)


def test_module_wide_xfail_cannot_be_matched(tmp_path):
    folder = write_test(tmp_path / "tests", "import pytest\n\npytestmark = pytest.mark.xfail\n\n\ndef test_one():\n    pass\n")

    with pytest.raises(pending.PendingError, match="not a test's own decorator"):
        pending.expected_failures(folder)


def test_missing_test_folder_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing test folder"):
        pending.expected_failures(tmp_path / "absent")


def test_committed_list_has_a_row_for_every_expected_failure():
    pending.check_tests(pending.check(LIST.read_text()), LIST.parents[1] / "tests")

