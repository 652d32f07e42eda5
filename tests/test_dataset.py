import re
import subprocess
from pathlib import Path

import pandas
import pytest

from kozeff import coupledstage, dataset, kits, reference, sdf, sta
from kozeff.dataset import DataError

from built import library_of

ROOT = Path(__file__).resolve().parents[1]


# writing and reading back

def rows_of(name, count=2):
    return [tuple(f"{index}.{column}" for column in range(len(dataset.COLUMNS[name]))) for index in range(count)]


@pytest.mark.parametrize("name", sorted(dataset.COLUMNS))
def test_every_file_reads_back_with_pandas(tmp_path, name):
    path = dataset.write(tmp_path, name, rows_of(name), "kozeff test header, ngspice 45")
    assert path.read_text().startswith("# kozeff test header, ngspice 45\n")
    frame = pandas.read_csv(path, comment="#", dtype=str)
    assert tuple(frame.columns) == dataset.COLUMNS[name]
    assert len(frame) == 2
    assert not list(tmp_path.glob("*.tmp"))


def test_same_rows_write_the_same_bytes(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = dataset.write(tmp_path / "a", "failed.csv", rows_of("failed.csv"), "header")
    second = dataset.write(tmp_path / "b", "failed.csv", rows_of("failed.csv"), "header")
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("change", [-1, 1])
def test_a_row_of_the_wrong_length_fails_and_leaves_the_file(tmp_path, change):
    target = dataset.write(tmp_path, "failed.csv", rows_of("failed.csv"), "earlier")
    before = target.read_bytes()
    row = tuple(str(value) for value in range(len(dataset.COLUMNS["failed.csv"]) + change))
    with pytest.raises(DataError, match="values against"):
        dataset.write(tmp_path, "failed.csv", [row], "later")
    assert target.read_bytes() == before


def test_reading_a_missing_table_fails(tmp_path):
    with pytest.raises(DataError, match="missing"):
        dataset.read_table(tmp_path / "stage.csv", ("driver",))


def test_reading_a_table_without_a_column_fails(tmp_path):
    (tmp_path / "stage.csv").write_text("# header\ndriver,net\nbuf,n1\n")
    with pytest.raises(DataError, match="no column pin"):
        dataset.read_table(tmp_path / "stage.csv", ("driver", "pin"))


@pytest.mark.parametrize("name, corner, low, high", [("sky130", "tt_025C_1v80", 20, 80), ("asap7", "TT", 10, 90)])
def test_provenance_names_commit_kit_files_ngspice_and_thresholds(name, corner, low, high):
    kit = kits.kit(name)
    line = dataset.provenance(kit, kit.corner(), ROOT)
    assert re.fullmatch(r"kozeff [0-9a-f]{12}( with uncommitted changes in \S+( and \d+ other source files?)?)?, "
                        rf"kit {kit.pdk} {corner} files [0-9a-f]{{12}}, ngspice \S+, delays at 50% and slews from "
                        rf"{low}% to {high}% of the supply", line), line


def test_provenance_outside_a_repository_fails(tmp_path):
    kit = kits.kit("sky130")
    with pytest.raises(DataError, match="commit"):
        dataset.provenance(kit, kit.corner(), tmp_path)


def git(folder, *command):
    return subprocess.run(["git", "-c", "user.name=kozeff tests", "-c", "user.email=tests@kozeff.invalid", *command],
                          cwd=folder, check=True, capture_output=True, text=True).stdout.strip()


@pytest.fixture
def repository(tmp_path):
    for name in ("src/kozeff/cli.py", "decks/stage.sp", "tests/cases/sky130/nets.csv", "signoff/sky130.toml",
                 "doc/centres_sky130_tt_025C_1v80.rst", "README.md", "Makefile"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(f"{name}\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", "-A")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_provenance_names_the_commit_alone_when_the_sources_are_the_commit(repository):
    kit = kits.kit("sky130")
    (repository / "doc" / "centres_sky130_tt_025C_1v80.rst").write_text("rewritten by a later corner\n")
    (repository / "README.md").write_text("edited\n")
    (repository / "src" / "kozeff" / "untracked.py").write_text("")

    line = dataset.provenance(kit, kit.corner(), repository)

    assert line.startswith(f"kozeff {git(repository, 'rev-parse', '--short=12', 'HEAD')}, kit sky130A tt_025C_1v80 ")


def test_provenance_names_the_first_changed_source_file(repository):
    kit = kits.kit("sky130")
    (repository / "signoff" / "sky130.toml").write_text("edited\n")
    (repository / "doc" / "centres_sky130_tt_025C_1v80.rst").write_text("rewritten\n")

    alone = dataset.provenance(kit, kit.corner(), repository)
    (repository / "decks" / "stage.sp").write_text("edited\n")
    both = dataset.provenance(kit, kit.corner(), repository)

    commit = git(repository, "rev-parse", "--short=12", "HEAD")
    assert alone.startswith(f"kozeff {commit} with uncommitted changes in signoff/sky130.toml, kit sky130A ")
    assert both.startswith(f"kozeff {commit} with uncommitted changes in decks/stage.sp and 1 other source file, kit ")


def test_staged_and_deleted_sources_count_as_changed(repository):
    (repository / "Makefile").write_text("edited\n")
    git(repository, "add", "Makefile")
    git(repository, "rm", "-q", "tests/cases/sky130/nets.csv")
    (repository / "src" / "kozeff" / "cli.py").unlink()

    assert dataset.changed_sources(repository) == ["Makefile", "src/kozeff/cli.py", "tests/cases/sky130/nets.csv"]


@pytest.mark.parametrize("name, source", [
    ("src/kozeff/cli.py", True), ("decks/stage.sp", True), ("tcl/dcalc.tcl", True),
    ("tests/cases/sg13g2/heldout/n.spef", True), ("signoff/sky130.toml", True), ("signoff/pending", True),
    ("Makefile", True), ("pyproject.toml", True), ("doc/results.rst", False), ("README.md", False),
    ("tests/test_cli.py", False), ("scripts/check.sh", False), ("signoff/notes/sky130.toml", False),
    ("srcs/x.py", False)])
def test_source_files(name, source):
    assert dataset.is_source(name) is source


def test_changed_sources_outside_a_repository_fail(tmp_path):
    with pytest.raises(DataError, match="compare"):
        dataset.changed_sources(tmp_path)


def test_a_failed_pair_fails_the_data_step(tmp_path):
    rows = [("buf", "n1", "b0", "timestep too small")]
    dataset.write(tmp_path, "failed.csv", rows, "header")
    found = dataset.read_table(tmp_path / "failed.csv", dataset.COLUMNS["failed.csv"])
    with pytest.raises(DataError, match="1 pairs failed their reference runs \\(buf on n1\\)"):
        dataset.refuse_failures(found, tmp_path / "failed.csv")
    dataset.refuse_failures([], tmp_path / "failed.csv")


# the README documents every column once

def readme_columns():
    found = {}
    for line in (ROOT / "README.md").read_text().splitlines():
        match = re.fullmatch(r"\| `(\w+\.csv)` \| `(\w+)` \| (.+) \|", line)
        if match:
            found.setdefault(match[1], []).append(match[2])
    return found


def test_readme_documents_every_column_once_in_order():
    documented = readme_columns()
    assert set(documented) == set(dataset.COLUMNS)
    for name, columns in dataset.COLUMNS.items():
        assert tuple(documented[name]) == columns, name


def test_column_names_carry_units():
    plain = {"net", "split", "family", "dominance", "layers", "sinks", "node", "m0", "fit_order", "fallback", "driver",
             "pin", "state", "input_edge", "role", "output_edge", "iterations", "extrapolated", "input", "calculator",
             "batch", "reason", "pending_row", "receiver_extrapolated", "ccs_path", "inductance_delay_share",
             "inductance_slew_share", "group", "aggressor", "mode", "coupling_share", "switch_factors", "opensta_factor",
             "gated_stopped", "factor_stopped"}
    for name, columns in dataset.COLUMNS.items():
        for column in columns:
            assert column in plain or re.search(r"_(ps|ps2|ps3|ff|ff_ps|ff_ps2|ohm|nh|pct|per_ns)$", column), \
                (name, column)


# the stage rows

def stage_table(driver="buf", net="n1", quantities=("delay", "slew")):
    base = {"library": "kozeff", "reference": "gate", "driver": driver, "pin": "A", "input_edge": "rise", "state": "",
            "input_slew_ps": "20", "net": net, "split": "heldout", "family": "ladder", "node": "U0:X", "role": "driver",
            "output_edge": "rise", "ctotal_ff": "50", "c2_ff": "10", "r_pi_ohm": "300", "c1_ff": "40", "ceff_ff": "30",
            "rd_ohm": "900", "t0_ps": "5", "dt_ps": "60", "iterations": "4", "fit_order": "2", "extrapolated": "0",
            "outside_range": "0"}
    values = {"delay": ("41.5", "40.0", "3.75"), "slew": ("77.0", "70.0", "10.0")}
    return [dict(base, quantity=quantity, model_ps=values[quantity][0], ngspice_ps=values[quantity][1],
                 error_pct=values[quantity][2]) for quantity in quantities]


def physical_row(driver="buf", net="n1"):
    return {"reference": "physical", "driver": driver, "pin": "A", "input_edge": "rise", "state": "",
            "input_slew_ps": "20", "net": net, "node": "U0:X", "delay_ps": "42.0", "slew_ps": "71.0"}


def receiver_table(driver="buf", net="n1", quantities=("delay", "slew")):
    values = {"delay": ("43.1", "42.0", "2.619"), "slew": ("69.5", "71.0", "-2.113")}
    return [dict(row, reference="physical", model_ps=values[row["quantity"]][0], ngspice_ps=values[row["quantity"]][1],
                 error_pct=values[row["quantity"]][2]) for row in stage_table(driver, net, quantities)]


def as_dict(row):
    return dict(zip(dataset.COLUMNS["stage.csv"], row))


def test_stage_row_puts_delay_and_slew_in_their_own_columns():
    [row] = dataset.stage_rows(stage_table(), [physical_row()], set(), receiver_table=receiver_table())
    found = as_dict(row)
    assert (found["kozeff_delay_ps"], found["kozeff_slew_ps"]) == ("41.5", "77.0")
    assert (found["ngspice_delay_ps"], found["ngspice_slew_ps"]) == ("40.0", "70.0")
    assert (found["delay_error_pct"], found["slew_error_pct"]) == ("3.75", "10.0")
    assert (found["physical_delay_ps"], found["physical_slew_ps"]) == ("42.0", "71.0")
    assert (found["receiver_delay_ps"], found["receiver_slew_ps"]) == ("43.1", "69.5")
    assert (found["receiver_delay_error_pct"], found["receiver_slew_error_pct"]) == ("2.619", "-2.113")
    assert found["pending_row"] == ""


@pytest.mark.parametrize("quantity, column, flagged", [
    (None, None, "0"), ("delay", "outside_range", "1"), ("slew", "outside_range", "1"), ("slew", "extrapolated", "1"),
])
def test_receiver_rows_outside_their_range_are_marked(quantity, column, flagged):
    receivers = [dict(row, **{column: "1"}) if row["quantity"] == quantity else row for row in receiver_table()]
    [row] = dataset.stage_rows(stage_table(), [physical_row()], set(), receiver_table=receivers)
    assert as_dict(row)["receiver_extrapolated"] == flagged
    assert as_dict(row)["extrapolated"] == "0"


def test_a_garbled_receiver_range_flag_fails():
    receivers = [dict(row, outside_range="yes") for row in receiver_table()]
    with pytest.raises(DataError, match="gives outside_range 'yes' at buf A rise  20 n1 U0:X, not 0 or 1"):
        dataset.stage_rows(stage_table(), [physical_row()], set(), receiver_table=receivers)


def test_receiver_columns_are_empty_where_the_physical_reference_was_not_run():
    rows = dataset.stage_rows(stage_table() + stage_table(net="n2"), [physical_row()], set(),
                              receiver_table=receiver_table())
    found = {as_dict(row)["net"]: as_dict(row) for row in rows}
    assert found["n1"]["receiver_delay_ps"] == "43.1"
    for column in ("physical_delay_ps", "receiver_delay_ps", "receiver_slew_ps", "receiver_delay_error_pct",
                   "receiver_slew_error_pct", "receiver_extrapolated"):
        assert found["n2"][column] == ""


@pytest.mark.parametrize("receivers, message", [
    (receiver_table(quantities=("delay",)), r"holds \['delay'\] of buf A rise  20 n1 U0:X, not the receiver model"),
    ([], r"holds \[\] of buf A rise  20 n1 U0:X"),
    (receiver_table() + receiver_table(net="n2"), "holds buf A rise  20 n2 U0:X, which has no physical reference row"),
])
def test_receiver_values_that_do_not_match_the_physical_rows_fail(receivers, message):
    with pytest.raises(DataError, match=message):
        dataset.stage_rows(stage_table() + stage_table(net="n2"), [physical_row()], set(), receiver_table=receivers)


def test_a_failed_pair_needs_no_receiver_values():
    rows = dataset.stage_rows(stage_table() + stage_table(net="n2"), [physical_row()], {("buf", "n1")})
    assert [as_dict(row)["net"] for row in rows] == ["n2"]


def test_a_stage_row_without_its_slew_fails():
    with pytest.raises(DataError, match="not delay and slew"):
        dataset.stage_rows(stage_table(quantities=("delay",)), [], set())


def test_a_failed_pair_has_no_stage_row():
    table = stage_table() + stage_table(net="n2")
    rows = dataset.stage_rows(table, [], {("buf", "n1")})
    assert [as_dict(row)["net"] for row in rows] == ["n2"]


def test_a_listed_miss_withholds_kozeff_values():
    withheld = dataset.withheld_by({"kozeff:stage-model:buf:A:rise": "misses"})
    [row] = dataset.stage_rows(stage_table(), [], set(), withheld)
    found = as_dict(row)
    assert found["pending_row"] == "kozeff:stage-model:buf:A:rise"
    for column in ("kozeff_delay_ps", "kozeff_slew_ps", "delay_error_pct", "slew_error_pct"):
        assert found[column] == ""
    assert (found["ngspice_delay_ps"], found["ceff_ff"]) == ("40.0", "30")


def test_a_claimed_edge_keeps_its_values_beside_a_listed_one():
    withheld = dataset.withheld_by({"kozeff:stage-model:buf:A:fall": "misses"})
    falling = [dict(row, output_edge="fall", input_edge="fall") for row in stage_table()]
    rows = [as_dict(row) for row in dataset.stage_rows(stage_table() + falling, [], set(), withheld)]
    found = {row["output_edge"]: row for row in rows}
    assert (found["rise"]["kozeff_delay_ps"], found["rise"]["pending_row"]) == ("41.5", "")
    assert (found["fall"]["kozeff_delay_ps"], found["fall"]["pending_row"]) == ("", "kozeff:stage-model:buf:A:fall")


def test_withheld_names_the_arc_row_before_the_beyond_row():
    listed = {"kozeff:stage-model:beyond:n9": "beyond", "kozeff:stage-model:inv:A:fall": "misses"}
    withheld = dataset.withheld_by(listed)
    assert withheld("inv", "A", "fall", "n9") == "kozeff:stage-model:inv:A:fall"
    assert withheld("inv", "A", "rise", "n9") == "kozeff:stage-model:beyond:n9"
    assert withheld("inv", "A", "rise", "n1") == ""
    assert withheld("buf", "A", "fall", "n1") == ""


# OpenSTA's rows

def opensta_table(calculator="ccs_ceff", ccs_path="0"):
    return [dict({name: f"{name}-value" for name in dataset.OPENSTA_SOURCE}, calculator=calculator, driver="buf",
                 net="n1", ccs_path=ccs_path)]


@pytest.mark.parametrize("calculator, ccs_path", [("ccs_ceff", "0"), ("ccs_ceff", "1"), ("dmp_ceff_elmore", "")])
def test_opensta_rows_carry_the_ccs_path_as_written(calculator, ccs_path):
    [row] = dataset.opensta_rows(opensta_table(calculator, ccs_path), set())
    found = dict(zip(dataset.COLUMNS["opensta.csv"], row))
    assert (found["calculator"], found["ccs_path"], found["ceff_ff"]) == (calculator, ccs_path, "ceff_ff-value")


@pytest.mark.parametrize("calculator, ccs_path", [("ccs_ceff", ""), ("ccs_ceff", "2"), ("dmp_ceff_elmore", "0")])
def test_a_garbled_ccs_path_fails(calculator, ccs_path):
    with pytest.raises(DataError, match=f"ccs_path '{ccs_path}' under {calculator}"):
        dataset.opensta_rows(opensta_table(calculator, ccs_path), set())


def test_an_opensta_table_without_the_ccs_path_fails_by_name(tmp_path):
    columns = [name for name in dataset.OPENSTA_SOURCE if name != "ccs_path"]
    (tmp_path / "opensta.csv").write_text(",".join(columns) + "\n" + ",".join("1" for _ in columns) + "\n")
    with pytest.raises(DataError, match="no column ccs_path"):
        dataset.read_table(tmp_path / "opensta.csv", dataset.OPENSTA_SOURCE)


def test_metrics_without_one_metric_fail():
    rows = [{"net": "n1", "split": "heldout", "family": "ladder", "dominance": "far", "node": "U1:A", "input": "step",
             "input_slew_ps": "0", "metric": metric, "metric_ps": "1", "ngspice_ps": "1",
             "quantity": "delay" if "slew" not in metric and "s2m" not in metric else "slew_1090"}
            for metric in dataset.METRICS[:-1]]
    with pytest.raises(DataError, match="awe_slew_2080"):
        dataset.metric_rows(rows)


# the SDF text

def test_sdf_text_holds_picoseconds_cond_and_both_edges():
    text = sdf.text("top", ("U0", "cell"), [("B1", "Y", "A1&!A2", 12.3456e-12, 7.5e-12)],
                    [("U0/Y", "U1/A", 3e-12, 2e-12)])
    assert "(TIMESCALE 1ps)" in text
    assert "(COND A1&!A2 (IOPATH B1 Y (12.3456:12.3456:12.3456) (7.5000:7.5000:7.5000)))" in text
    assert "(INTERCONNECT U0/Y U1/A (3.0000:3.0000:3.0000) (2.0000:2.0000:2.0000))" in text
    assert text.count("(") == text.count(")")


def test_sdf_text_without_cond_has_a_plain_iopath():
    text = sdf.text("top", ("U0", "cell"), [("A", "X", None, 1e-12, 2e-12)], [])
    assert "        (IOPATH A X (1.0000:1.0000:1.0000) (2.0000:2.0000:2.0000))" in text
    assert "COND" not in text


# the probe comparison

@pytest.mark.parametrize("offset, passes", [(0.09e-12, True), (-0.09e-12, True), (0.11e-12, False),
                                            (-0.11e-12, False)])
def test_probe_bound(offset, passes):
    expected = {0: 100e-12, 1: 200e-12}
    arrivals = {0: 100e-12, 1: 200e-12 + offset}
    if passes:
        dataset.check_arrivals(arrivals, expected)
    else:
        with pytest.raises(DataError, match="probe 1"):
            dataset.check_arrivals(arrivals, expected)


def test_probe_missing_from_the_report_fails():
    with pytest.raises(DataError, match="only one"):
        dataset.check_arrivals({0: 1e-12}, {0: 1e-12, 1: 2e-12})


def test_no_probe_fails():
    with pytest.raises(DataError, match="no SDF probe"):
        dataset.check_arrivals({}, {})


# SDF through OpenSTA

NET = "sky130_tuning_ladder_far_1002"


def synthetic_reference(driver, pin, states, tree):
    """Gate reference rows with unequal delays per state, edge and node, in picoseconds: the driver output
    rises at 100 + 20 s and falls at 80 + 20 s for state index s, and sink i adds 10 (i + 1) rising and
    7 (i + 1) falling."""
    rows = []
    for index, state in enumerate(states):
        for edge, start, step in (("rise", 100, 10), ("fall", 80, 7)):
            base = start + 20 * index
            rows.append({"reference": "gate", "driver": driver, "net": tree.name, "pin": pin, "state": state,
                         "input_slew_ps": "20", "output_edge": edge, "node": tree.driver.node, "delay_ps": str(base)})
            for number, sink in enumerate(tree.sinks):
                rows.append({"reference": "gate", "driver": driver, "net": tree.name, "pin": pin, "state": state,
                             "input_slew_ps": "20", "output_edge": edge, "node": sink.node,
                             "delay_ps": str(base + step * (number + 1))})
    return rows


def designs_for(tmp_path, driver_name, pin, states):
    from kozeff import nets
    kit = kits.kit("sky130")
    [net] = reference.committed(kit, ROOT / "tests" / "cases" / "sky130", ["tuning"], [NET])
    driver = next(driver for driver in kit.drivers if driver.name == driver_name)
    tree = nets.with_driver(net.tree, driver)
    table = synthetic_reference(driver_name, pin, states, tree)
    designs, expected = dataset.sdf_files(kit, table, [net], tmp_path / "sdf", tmp_path / "designs")
    return kit, tree, designs, expected


def test_annotated_arrival_is_iopath_plus_interconnect(tmp_path):
    kit, tree, designs, expected = designs_for(tmp_path, "sky130_fd_sc_hd__clkinv_4", "A", [""])
    # hand sum: output rise 100 ps at the driver, and 10 ps per sink along the list to the last sink
    hand = (100 + 10 * len(tree.sinks)) * 1e-12
    assert expected == {0: pytest.approx(hand, abs=1e-16)}
    arrivals = sta.sdf_check(library_of(kit), designs, tmp_path / "run")
    assert arrivals[0] == pytest.approx(hand, abs=0.1e-12)


def test_annotated_arrival_follows_the_cond_of_its_state(tmp_path):
    states = ["A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0"]
    kit, tree, designs, expected = designs_for(tmp_path, "sky130_fd_sc_hd__a21oi_2", "B1", states)
    [(_, _, files, probes)] = designs
    assert len(files) == 3
    assert all("(COND " in Path(path).read_text() for path in files)
    [(number, path, cases, _, _)] = probes
    state = states[[Path(name) for name in files].index(Path(path))]
    # the probe's state is the first in sorted order, state index 0: 100 ps at the driver
    assert state == "A1=0 A2=0"
    assert sorted(cases) == [("in", 0), ("side1", 0)]
    hand = (100 + 10 * len(tree.sinks)) * 1e-12
    arrivals = sta.sdf_check(library_of(kit), designs, tmp_path / "run")
    assert arrivals[number] == pytest.approx(hand, abs=0.1e-12)


def test_an_sdf_naming_a_missing_instance_is_refused(tmp_path):
    kit, tree, designs, _ = designs_for(tmp_path, "sky130_fd_sc_hd__clkinv_4", "A", [""])
    [(verilog, top, files, probes)] = designs
    wrong = tmp_path / "wrong.sdf"
    wrong.write_text(Path(files[0]).read_text().replace("(INSTANCE U0)", "(INSTANCE U99)"))
    with pytest.raises(sta.StaError, match="instance U99 not found"):
        sta.sdf_check(library_of(kit), [(verilog, top, [wrong], [])], tmp_path / "run")


def test_a_garbled_sdf_is_refused(tmp_path):
    kit, tree, designs, _ = designs_for(tmp_path, "sky130_fd_sc_hd__clkinv_4", "A", [""])
    [(verilog, top, files, probes)] = designs
    garbled = tmp_path / "garbled.sdf"
    garbled.write_text(Path(files[0]).read_text().replace("(IOPATH", "(IOPATH (", 1))
    with pytest.raises(sta.StaError, match="syntax error"):
        sta.sdf_check(library_of(kit), [(verilog, top, [garbled], [])], tmp_path / "run")


def test_a_missing_sdf_is_refused(tmp_path):
    kit, tree, designs, _ = designs_for(tmp_path, "sky130_fd_sc_hd__clkinv_4", "A", [""])
    [(verilog, top, files, probes)] = designs
    with pytest.raises(sta.StaError, match="missing"):
        sta.sdf_check(library_of(kit), [(verilog, top, [tmp_path / "none.sdf"], [])], tmp_path / "run")


def test_reference_rows_with_one_edge_fail(tmp_path):
    from kozeff import nets
    kit = kits.kit("sky130")
    [net] = reference.committed(kit, ROOT / "tests" / "cases" / "sky130", ["tuning"], [NET])
    driver = next(driver for driver in kit.drivers if driver.name == "sky130_fd_sc_hd__clkinv_4")
    table = [row for row in synthetic_reference(driver.name, "A", [""], nets.with_driver(net.tree, driver))
             if row["output_edge"] == "rise"]
    with pytest.raises(DataError, match="not rise and fall"):
        dataset.sdf_files(kit, table, [net], tmp_path / "sdf", tmp_path / "designs")


def test_each_state_keeps_its_own_conditional_iopath(tmp_path):
    # the files of all three states are read; the probe then re-reads the file of state 0 but sets the case
    # analysis of state 1, so state 1's arc must keep the 120 ps of its own file; were the COND ignored, the
    # last file read (state 0, 100 ps) would time it
    states = ["A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0"]
    kit, tree, designs, _ = designs_for(tmp_path, "sky130_fd_sc_hd__a21oi_2", "B1", states)
    [(verilog, top, files, probes)] = designs
    [(number, path, _, sink, edge)] = probes
    inputs = kit.input_pins("sky130_fd_sc_hd__a21oi_2")
    ports = {name: "in" if index == 0 else f"side{index}" for index, name in enumerate(inputs)}
    cases = [(ports["A1"], 0), (ports["A2"], 1)]
    arrivals = sta.sdf_check(library_of(kit), [(verilog, top, files, [(number, files[0], cases, sink, edge)])],
                             tmp_path / "run")
    assert arrivals[number] == pytest.approx((120 + 10 * len(tree.sinks)) * 1e-12, abs=0.1e-12)


# the coupled groups' file

def coupled_stage_row(**change):
    row = {column: "" for column in coupledstage.COLUMNS}
    row.update(group="g1", split="coupled_heldout", driver="sg13g2_buf_4", pin="A", input_edge="rise", state="",
               input_slew_ps="100", aggressor="sg13g2_buf_16", mode="same", aggressor_slew_ps="25", skew_ps="0",
               node="V1:A", role="sink", output_edge="rise", coupling_share="0.4", ngspice_delay_ps="90",
               ngspice_slew_ps="60", gated_delay_ps="91", gated_slew_ps="61")
    row.update(change)
    return row


def opensta_row():
    row = {column: "" for column in coupledstage.OPENSTA_COLUMNS}
    row.update(group="g1", driver="sg13g2_buf_4", pin="A", input_edge="rise", state="", input_slew_ps="100",
               node="V1:A")
    for factor in ("0", "1", "2", "keep"):
        row.update({f"opensta_delay_{factor}_ps": f"{10 + int(factor if factor != 'keep' else 9)}",
                    f"opensta_slew_{factor}_ps": f"{20 + int(factor if factor != 'keep' else 9)}"})
    return row


@pytest.mark.parametrize("mode, factor", [("quiet", "1"), ("same", "0"), ("opposite", "2")])
def test_coupling_rows_take_opensta_at_the_matching_factor(mode, factor):
    row, = dataset.coupling_rows([coupled_stage_row(mode=mode)], [opensta_row()])
    found = dict(zip(dataset.COLUMNS["coupling.csv"], row))

    assert (found["opensta_factor"], found["opensta_delay_ps"], found["opensta_slew_ps"]) == (
        factor, f"{10 + int(factor)}", f"{20 + int(factor)}")
    assert (found["gated_delay_ps"], found["ngspice_delay_ps"]) == ("91", "90")


def test_coupling_row_that_opensta_did_not_time_is_refused():
    with pytest.raises(dataset.DataError, match="coupled_opensta.csv has no row of g1 sg13g2_buf_4 A rise  100 V0:X"):
        dataset.coupling_rows([coupled_stage_row(node="V0:X")], [opensta_row()])


def test_coupling_row_of_an_unknown_mode_is_refused():
    with pytest.raises(dataset.DataError, match="aggressor mode 'sideways'"):
        dataset.coupling_rows([coupled_stage_row(mode="sideways")], [opensta_row()])
