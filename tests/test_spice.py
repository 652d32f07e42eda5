import json
import os

import pytest

from kozeff import spice

ENVIRONMENT = {"PDK": "sky130A", "PDK_ROOT": "/opt/pdk"}


@pytest.fixture
def model(tmp_path):
    path = tmp_path / "model.sp"
    path.write_text(".model nfast nmos level=1 vto=0.4\n")
    return path


@pytest.fixture
def bench(model):
    body = f"* probe bench\n.include {model}\n@PARAMETERS@\nvsupply vdd 0 {{vdd}}\nr1 vdd a {{rload}}\n.end\n"
    return spice.Bench("probe", None, None, body, {"vdd": 1.8, "rload": 1e3})


def probe_run(rload=2e3, name="probe.r"):
    return spice.Run(name, {"rload": rload}, 1e-9, 1e-12, ["meas tran t_in when v(a)=0.9 cross=1"], ("t_in",))


def probe_result(name="probe.r"):
    return spice.Result(name, {"t_in": 1.833333e-10}, 3014, 0, 1e-14)


# cache keys

def test_key_follows_parameters(tmp_path, bench):
    cache = spice.Cache(tmp_path / "cache")
    context = cache.context(bench, "", ENVIRONMENT)

    first = cache.key(bench, probe_run(2e3), context)
    second = cache.key(bench, probe_run(3e3), context)

    assert first != second
    assert cache.key(bench, probe_run(2e3), context) == first


def test_changed_include_misses(tmp_path, bench, model):
    cache = spice.Cache(tmp_path / "cache")
    run = probe_run()
    key = cache.key(bench, run, cache.context(bench, "", ENVIRONMENT))
    cache.put(key, probe_result())
    assert cache.get(key, run.name).values == {"t_in": 1.833333e-10}

    model.write_text(".model nfast nmos level=1 vto=0.5\n")
    fresh = spice.Cache(tmp_path / "cache")
    changed = fresh.key(bench, run, fresh.context(bench, "", ENVIRONMENT))

    assert changed != key
    assert fresh.get(changed, run.name) is None


def test_changed_include_misses_in_same_cache(tmp_path, bench, model):
    cache = spice.Cache(tmp_path / "cache")
    run = probe_run()
    key = cache.key(bench, run, cache.context(bench, "", ENVIRONMENT))
    cache.put(key, probe_result())

    model.write_text(".model nfast nmos level=1 vto=0.5\n")
    changed = cache.key(bench, run, cache.context(bench, "", ENVIRONMENT))

    assert changed != key
    assert cache.get(changed, run.name) is None


def keep_stamp(path, text):
    """Write the text into the file and set its time stamps back, so only its bytes differ."""
    status = path.stat()
    path.write_text(text)
    os.utime(path, ns=(status.st_atime_ns, status.st_mtime_ns))
    assert (path.stat().st_size, path.stat().st_mtime_ns) == (status.st_size, status.st_mtime_ns)


def test_same_size_edit_misses_in_same_cache(tmp_path, bench, model):
    cache = spice.Cache(tmp_path / "cache")
    run = probe_run()
    key = cache.key(bench, run, cache.context(bench, "", ENVIRONMENT))
    cache.put(key, probe_result())

    keep_stamp(model, ".model nfast nmos level=1 vto=0.5\n")
    changed = cache.key(bench, run, cache.context(bench, "", ENVIRONMENT))

    assert changed != key
    assert cache.get(changed, run.name) is None


def test_same_size_replacement_changes_key(tmp_path, bench, model):
    cache = spice.Cache(tmp_path / "cache")
    run = probe_run()
    key = cache.key(bench, run, cache.context(bench, "", ENVIRONMENT))
    status = model.stat()

    replacement = tmp_path / "model.new"
    replacement.write_text(".model nfast nmos level=1 vto=0.6\n")
    os.utime(replacement, ns=(status.st_atime_ns, status.st_mtime_ns))
    replacement.replace(model)

    assert (model.stat().st_size, model.stat().st_mtime_ns) == (status.st_size, status.st_mtime_ns)
    assert cache.key(bench, run, cache.context(bench, "", ENVIRONMENT)) != key


def test_include_switched_in_place_is_followed(tmp_path, bench, model):
    first = tmp_path / "one.sp"
    second = tmp_path / "two.sp"
    first.write_text(".model pslow pmos level=1 vto=-0.4\n")
    second.write_text(".model pslow pmos level=1 vto=-0.5\n")
    model.write_text(f".include {first}\n")
    cache = spice.Cache(tmp_path / "cache")
    cache.context(bench, "", ENVIRONMENT)

    keep_stamp(model, f".include {second}\n")
    switched = cache.context(bench, "", ENVIRONMENT)
    second.write_text(".model pslow pmos level=1 vto=-0.6\n")

    assert spice.included_files(bench.text(), None) == [model, second]
    assert cache.context(bench, "", ENVIRONMENT) != switched


@pytest.mark.parametrize("name, value", [("PDK", "ihp-sg13g2"), ("PDK_ROOT", "/opt/other")])
def test_context_follows_pdk_variables(tmp_path, bench, name, value):
    cache = spice.Cache(tmp_path / "cache")

    assert cache.context(bench, "", ENVIRONMENT) != cache.context(bench, "", {**ENVIRONMENT, name: value})


def test_context_follows_spiceinit(tmp_path, bench):
    cache = spice.Cache(tmp_path / "cache")

    assert cache.context(bench, "set num_threads=1\n", ENVIRONMENT) != cache.context(bench, "", ENVIRONMENT)


# garbled entries

def stored_entry(tmp_path):
    cache = spice.Cache(tmp_path / "cache")
    key = "ab" + "0" * 62
    cache.put(key, probe_result())
    return cache, key, cache.path(key)


def test_truncated_entry_is_refused(tmp_path):
    cache, key, path = stored_entry(tmp_path)
    path.write_text(path.read_text()[:40])

    with pytest.raises(spice.CacheError, match=str(path)):
        cache.get(key, "probe.r")


def test_edited_entry_is_refused(tmp_path):
    cache, key, path = stored_entry(tmp_path)
    entry = json.loads(path.read_text())
    entry["result"]["values"]["t_in"] = 2e-10
    path.write_text(json.dumps(entry))

    with pytest.raises(spice.CacheError, match=str(path)):
        cache.get(key, "probe.r")


def test_entry_under_another_key_is_refused(tmp_path):
    cache, key, path = stored_entry(tmp_path)
    other = "ab" + "1" * 62
    cache.path(other).write_text(path.read_text())

    with pytest.raises(spice.CacheError, match=other):
        cache.get(other, "probe.r")


def test_missing_entry_is_none(tmp_path):
    assert spice.Cache(tmp_path / "cache").get("cd" + "0" * 62, "probe.r") is None


# start-up files

def test_spiceinit_expands_pdk_variables(tmp_path):
    osdi = tmp_path / "sky" / "osdi" / "psp103.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.write_bytes(b"\0")
    text = "* models\nosdi  '$PDK_ROOT/$PDK/osdi/psp103.osdi'\n*osdi '/nowhere/r3_cmc.osdi'\n"

    assert spice.startup_files(text, {"PDK_ROOT": str(tmp_path), "PDK": "sky"}, ".spiceinit") == [(osdi, True)]


def test_spiceinit_missing_osdi(tmp_path):
    text = "osdi '$PDK_ROOT/$PDK/osdi/missing.osdi'\n"

    with pytest.raises(spice.SpiceError, match="missing.osdi"):
        spice.startup_files(text, {"PDK_ROOT": str(tmp_path), "PDK": "sky"}, ".spiceinit")


def compiled_model(tmp_path):
    """A kit-like tree under PDK_ROOT with one compiled model, and a .spiceinit that loads it as the sg13g2
    start-up file does."""
    model = tmp_path / "pdk" / "nokit" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    model.parent.mkdir(parents=True)
    model.write_bytes(bytes(range(256)) * 8)
    environment = {"PDK": "nokit", "PDK_ROOT": str(tmp_path / "pdk")}
    spiceinit = "* models\nosdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\nset num_threads=1\n"
    return model, environment, spiceinit


def flip_byte(path, offset=100):
    data = bytearray(path.read_bytes())
    data[offset] ^= 1
    path.write_bytes(bytes(data))


def stored_key(tmp_path, bench, spiceinit, environment):
    cache = spice.Cache(tmp_path / "cache")
    key = cache.key(bench, probe_run(), cache.context(bench, spiceinit, environment))
    cache.put(key, probe_result())
    return key


def fresh_key(tmp_path, bench, spiceinit, environment):
    cache = spice.Cache(tmp_path / "cache")
    key = cache.key(bench, probe_run(), cache.context(bench, spiceinit, environment))
    return key, cache.get(key, "probe.r")


def test_recompiled_osdi_misses(tmp_path, bench):
    model, environment, spiceinit = compiled_model(tmp_path)
    key = stored_key(tmp_path, bench, spiceinit, environment)
    size = model.stat().st_size

    flip_byte(model)
    changed, hit = fresh_key(tmp_path, bench, spiceinit, environment)

    assert model.stat().st_size == size
    assert changed != key
    assert hit is None


def test_context_with_missing_osdi_names_it(tmp_path, bench):
    model, environment, spiceinit = compiled_model(tmp_path)
    model.unlink()

    with pytest.raises(spice.SpiceError, match="psp103.osdi"):
        spice.Cache(tmp_path / "cache").context(bench, spiceinit, environment)


@pytest.mark.parametrize("command", ["source", "pre_osdi", "codemodel"])
def test_file_loaded_by_other_commands_misses(tmp_path, bench, command):
    model, environment, _ = compiled_model(tmp_path)
    if command == "source":
        script = tmp_path / "models.init"
        script.write_text(f"* sourced\npre_osdi {model}\n")
        spiceinit = f"source '{script}'\n"
    else:
        spiceinit = f"{command} {model}\n"
    key = stored_key(tmp_path, bench, spiceinit, environment)

    flip_byte(model)
    changed, hit = fresh_key(tmp_path, bench, spiceinit, environment)

    assert changed != key
    assert hit is None


@pytest.mark.parametrize("line, message", [
    ("osdi psp103.osdi", "relative path"),
    ("codemodel $NOWHERE/analog.cm", r"\$NOWHERE"),
    ("if $?osdi_enabled\nset num_threads=1", "not closed"),
    ("end", "end outside"),
    ("pre_osdi", "no file"),
], ids=["relative-path", "unknown-variable", "open-block", "stray-end", "no-file"])
def test_start_up_line_that_cannot_be_followed_is_refused(line, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.startup_files(f"* models\n{line}\n", {"PDK": "nokit"}, ".spiceinit")


# ngspice's own start-up script

def spinit_folder(tmp_path, text):
    folder = tmp_path / "scripts"
    folder.mkdir(exist_ok=True)
    (folder / "spinit").write_text(text)
    return folder


def code_model(tmp_path):
    path = tmp_path / "lib" / "analog.cm"
    path.parent.mkdir(exist_ok=True)
    path.write_bytes(bytes(range(256)) * 8)
    return path


def test_changed_spinit_code_model_misses(tmp_path, bench):
    model = code_model(tmp_path)
    folder = spinit_folder(tmp_path, f"alias exit quit\nif $?xspice_enabled\n codemodel {model}\nend\n")
    environment = {**ENVIRONMENT, "SPICE_SCRIPTS": str(folder)}
    key = stored_key(tmp_path, bench, "", environment)

    flip_byte(model)
    changed, hit = fresh_key(tmp_path, bench, "", environment)

    assert changed != key
    assert hit is None


def test_changed_spinit_misses(tmp_path, bench):
    folder = spinit_folder(tmp_path, "alias exit quit\n")
    environment = {**ENVIRONMENT, "SPICE_SCRIPTS": str(folder)}
    key = stored_key(tmp_path, bench, "", environment)

    spinit_folder(tmp_path, "alias exit quit\nset ngbehavior=hsa\n")

    assert fresh_key(tmp_path, bench, "", environment)[0] != key


def test_spinit_code_model_missing_is_named(tmp_path, bench):
    folder = spinit_folder(tmp_path, f"if $?xspice_enabled\n codemodel {tmp_path}/lib/gone.cm\nend\n")

    with pytest.raises(spice.SpiceError, match="gone.cm"):
        spice.Cache(tmp_path / "cache").context(bench, "", {**ENVIRONMENT, "SPICE_SCRIPTS": str(folder)})


def test_block_that_spinit_switches_off_may_name_absent_files(tmp_path, bench):
    absent = tmp_path / "lib" / "bjt504t.osdi"
    folder = spinit_folder(tmp_path, f"unset osdi_enabled\nif $?osdi_enabled\n osdi {absent}\nend\n")
    environment = {**ENVIRONMENT, "SPICE_SCRIPTS": str(folder)}
    key = stored_key(tmp_path, bench, "", environment)

    absent.parent.mkdir()
    absent.write_bytes(b"\0")

    assert fresh_key(tmp_path, bench, "", environment)[0] != key


@pytest.mark.parametrize("text", [
    "if $?osdi_enabled\n osdi {path}\nend\n",
    "unset osdi_enabled\nif $?osdi_enabled\nelse\n osdi {path}\nend\n",
    "unset osdi_enabled\nset osdi_enabled\nif $?osdi_enabled\n osdi {path}\nend\n",
], ids=["condition-unknown", "else-branch", "set-again"])
def test_block_that_may_run_needs_its_files(tmp_path, text):
    path = tmp_path / "gone.osdi"

    with pytest.raises(spice.SpiceError, match="gone.osdi"):
        spice.startup_files(text.format(path=path), {}, "spinit")


def test_spinit_lookup_order(tmp_path):
    scripts = spinit_folder(tmp_path, "")
    library = tmp_path / "share"
    (library / "scripts").mkdir(parents=True)
    (library / "scripts" / "spinit").write_text("")

    assert spice.spinit_path({"SPICE_SCRIPTS": str(scripts), "SPICE_LIB_DIR": str(library)}) == scripts / "spinit"
    assert spice.spinit_path({"SPICE_LIB_DIR": str(library)}) == library / "scripts" / "spinit"
    assert spice.spinit_path({}).name == "spinit"


def test_missing_spinit_is_named(tmp_path):
    with pytest.raises(spice.SpiceError, match="spinit"):
        spice.spinit_path({"SPICE_SCRIPTS": str(tmp_path)})


# included files

def test_included_files_follow_nested_paths(tmp_path):
    top = tmp_path / "top"
    (top / "models").mkdir(parents=True)
    (top / "devices").mkdir()
    (top / "cells").mkdir()
    corners = top / "models" / "corners.lib"
    nmos = top / "devices" / "nmos.sp"
    cells = top / "cells" / "cells.sp"
    corners.write_text(".lib tt\n.include ../devices/nmos.sp\n.endl tt\n")
    nmos.write_text(".model nfast nmos level=1\n")
    cells.write_text(".subckt inv a y\n.ends\n")
    deck = ".lib models/corners.lib tt\n.INCLUDE 'cells/cells.sp'\n.lib tt\n.endl tt\n"

    assert sorted(spice.included_files(deck, top)) == sorted([corners, nmos, cells])


def test_included_file_that_includes_itself(tmp_path):
    path = tmp_path / "loop.sp"
    path.write_text(".include loop.sp\n")

    assert spice.included_files(".inc loop.sp\n", tmp_path) == [path]


def test_missing_included_file(tmp_path):
    (tmp_path / "top.sp").write_text(".include gone.sp\n")

    with pytest.raises(spice.SpiceError, match="gone.sp"):
        spice.included_files(".include top.sp\n", tmp_path)


# run logs

LOG = """ngspice 10 -> rusage accept rejected
Accepted timepoints = 1200

Rejected timepoints = 7
ngspice 11 -> tran 1e-13 1e-09 0 1e-12
ngspice 12 -> meas tran t_in when v(a)=0.9 cross=1
t_in                =  1.833333e-10
ngspice 13 -> meas tran t_out when v(y)=0.9 cross=1
t_out               =  2.416667e-10
ngspice 14 -> rusage accept rejected
Accepted timepoints = 4214

Rejected timepoints = 9
ngspice 15 -> print vecmin(kz_steps)
vecmin(kz_steps) = 1.000000e-14
"""


def log_run():
    return spice.Run("buf.A.none.rise", {}, 1e-9, 1e-12, [], ("t_in", "t_out"))


def test_parse_run_reads_values():
    result = spice.parse_run(log_run(), LOG)

    assert result.values == {"t_in": 1.833333e-10, "t_out": 2.416667e-10}
    assert (result.accepted, result.rejected, result.smallest_step) == (3014, 2, 1e-14)
    assert not result.cached


def test_parse_run_missing_measurement():
    body = LOG.replace("t_out               =  2.416667e-10\n", "")

    with pytest.raises(spice.RunFailed, match="t_out"):
        spice.parse_run(log_run(), body)


@pytest.mark.parametrize("line", [
    " meas tran t_out when v(y)=0.9 cross=1 failed!",
    "Error: measure  t_out  when(WHEN) : out of interval",
])
def test_parse_run_failed_measure(line):
    with pytest.raises(spice.RunFailed, match="buf.A.none.rise"):
        spice.parse_run(log_run(), LOG + line + "\n")


def test_parse_run_missing_rejected_count():
    body = LOG.replace("Rejected timepoints = 9\n", "")

    with pytest.raises(spice.RunFailed, match="Rejected timepoints"):
        spice.parse_run(log_run(), body)


def test_parse_run_count_that_falls_is_refused():
    body = LOG.replace("Accepted timepoints = 4214", "Accepted timepoints = 1000")

    with pytest.raises(spice.RunFailed, match="fell"):
        spice.parse_run(log_run(), body)


def test_parse_run_missing_smallest_step():
    body = LOG.replace("vecmin(kz_steps) = 1.000000e-14\n", "")

    with pytest.raises(spice.RunFailed):
        spice.parse_run(log_run(), body)


@pytest.mark.parametrize("value", ["nan", "NaN", "-nan", "inf"])
def test_parse_run_value_not_finite(value):
    body = LOG.replace("2.416667e-10", value)

    with pytest.raises(spice.RunFailed, match="t_out"):
        spice.parse_run(log_run(), body)


def test_parse_run_ignores_prompt_lines():
    body = LOG.replace("t_out               =  2.416667e-10\n", "ngspice 16 -> t_out = 2.416667e-10\n")

    with pytest.raises(spice.RunFailed, match="t_out is missing"):
        spice.parse_run(log_run(), body)


# guards

def test_simulator_needs_a_worker(tmp_path):
    with pytest.raises(spice.SpiceError, match="worker"):
        spice.Simulator(None, tmp_path, workers=0)


def test_bench_unknown_parameter(bench):
    with pytest.raises(spice.SpiceError, match="cload"):
        bench.text({"cload": 1e-15})


def test_bench_text_sets_parameters(bench):
    text = bench.text({"rload": 2e3})

    assert ".param rload=2000\n.param vdd=1.8\n" in text
    assert "@PARAMETERS@" not in text


def test_render_missing_template():
    with pytest.raises(spice.SpiceError, match="nodeck.sp"):
        spice.render("nodeck.sp")


def test_render_missing_field():
    with pytest.raises(spice.SpiceError, match="pin"):
        spice.render("input_ramp.sp", tag="c0")


def test_relative_include_in_a_bench_is_refused(tmp_path):
    bench = spice.Bench("relative", None, None, "* relative\n.include models.sp\n@PARAMETERS@\n.end\n", {"x": 1.0})
    cache = spice.Cache(tmp_path / "cache")

    with pytest.raises(spice.SpiceError, match="relative path"):
        cache.context(bench, "", {"PDK": "sky130A", "PDK_ROOT": str(tmp_path)})


def test_run_sets_every_parameter_of_the_bench():
    run = spice.Run("one", {"slew_c0": 2e-11}, 1e-9, 1e-11, [], ())
    control = run.control({"slew_c0": 1e-11, "cload_c1": 5e-15})

    assert "alterparam slew_c0=2e-11" in control
    assert "alterparam cload_c1=5e-15" in control
    assert "alterparam slew_c0=1e-11" not in control


def test_run_alters_every_device_of_the_bench():
    run = spice.Run("one", {}, 1e-9, 1e-11, [], (), {"cc0_load": 2e-15})
    control = run.control({}, {"cc0_load": 1e-15, "@vc0_a[pwl]": (0.0, 0.0, 1e-10, 1.8)})

    assert "alter cc0_load = 2e-15" in control
    assert "alter @vc0_a[pwl] = [ 0 0 1e-10 1.8 ]" in control
    assert "alter cc0_load = 1e-15" not in control
    assert "reset" not in control.split("\n")


def test_run_that_alters_an_unknown_device_is_refused():
    run = spice.Run("one", {}, 1e-9, 1e-11, [], (), {"cc9_load": 2e-15})

    with pytest.raises(spice.SpiceError, match="cc9_load"):
        run.control({}, {"cc0_load": 1e-15})


def test_key_follows_altered_device_values(tmp_path, bench):
    bench.devices = {"r1": 1e3}
    cache = spice.Cache(tmp_path / "cache")
    context = cache.context(bench, "", ENVIRONMENT)
    first = spice.Run("probe.r", {}, 1e-9, 1e-12, [], (), {"r1": 2e3})
    second = spice.Run("probe.r", {}, 1e-9, 1e-12, [], (), {"r1": 3e3})

    assert cache.key(bench, first, context) != cache.key(bench, second, context)
