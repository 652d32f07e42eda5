import codecs
import hashlib
import json
import math
import os
import re
import shutil
import signal
import string
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

DECKS = Path(__file__).resolve().parents[2] / "decks"


class SpiceError(Exception):
    pass


class RunFailed(SpiceError):
    def __init__(self, run, message):
        super().__init__(f"{run}: {message}")
        self.run = run


class CacheError(SpiceError):
    pass


# decks

def template(name):
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"missing deck template {path}")
    return string.Template(path.read_text())


def render(name, **fields):
    try:
        return template(name).substitute(**fields)
    except KeyError as missing:
        raise SpiceError(f"deck template {name} needs {missing}") from None


def number(value):
    return f"{value:.9g}"


def parameter_lines(params):
    return "\n".join(f".param {name.lower()}={number(value)}" for name, value in sorted(params.items()))


def device_value(value):
    """A value for alter: a number, or a vector such as the points of a PWL source."""
    if isinstance(value, (list, tuple)):
        return "[ " + " ".join(number(item) for item in value) + " ]"
    return number(value)


def net_elements(tree, loads=None, prefix=""):
    """SPICE lines of a net (and grounded loads by node), with its nodes renamed n0, n1, ... in the tree's
    order after an optional prefix; returns the lines and the map from tree node to SPICE node."""
    names = {node: f"{prefix}n{index}" for index, node in enumerate(tree.nodes)}
    lines = [f"r{prefix}{index} {names[first]} {names[second]} {number(value)}"
             for index, (first, second, value) in enumerate(tree.resistors, 1)]
    lines += [f"l{prefix}{index} {names[first]} {names[second]} {number(value)}"
              for index, (first, second, value) in enumerate(tree.inductors, 1)]
    capacitance = dict(tree.capacitors)
    for node, value in (loads or {}).items():
        capacitance[node] = capacitance.get(node, 0.0) + value
    lines += [f"c{prefix}{index} {names[node]} 0 {number(value)}"
              for index, (node, value) in enumerate(sorted(capacitance.items()), 1) if value > 0]
    return lines, names


@dataclass
class Run:
    name: str
    params: dict
    stop: float
    max_step: float
    measures: list
    expect: tuple
    alters: dict = field(default_factory=dict)

    def control(self, defaults=None, devices=None):
        """The run's commands. Every parameter and every altered device of the bench is set, not only the
        run's own, so a run never inherits values that an earlier run of the same session left behind.
        Parameters need a reset, which re-processes the whole circuit, so benches whose runs differ only in
        device values (loads, source points) set them with alter and skip it."""
        unknown = sorted(set(self.alters) - set(devices or {}))
        if unknown:
            raise SpiceError(f"run {self.name} alters {', '.join(unknown)}, which the bench does not list")
        values = {**(defaults or {}), **self.params}
        lines = [f"alterparam {name.lower()}={number(value)}" for name, value in sorted(values.items())]
        if values:
            lines.append("reset")
        settings = {**(devices or {}), **self.alters}
        lines += [f"alter {name.lower()} = {device_value(value)}" for name, value in sorted(settings.items())]
        # ngspice counts time points over the whole session unless a reset clears them, so the run's own
        # counts are the difference between a reading before and one after its transient
        lines += ["rusage accept rejected",
                  f"tran {number(self.max_step / 10)} {number(self.stop)} 0 {number(self.max_step)}"]
        lines += self.measures
        lines += [
            "rusage accept rejected",
            "let kz_points = length(time)",
            "let kz_steps = time[1,kz_points-1] - time[0,kz_points-2]",
            "print vecmin(kz_steps)",
            "destroy all",
        ]
        return "\n".join(lines)


@dataclass
class Result:
    name: str
    values: dict
    accepted: int
    rejected: int
    smallest_step: float
    cached: bool = False

    def to_json(self):
        return {"name": self.name, "values": self.values, "accepted": self.accepted,
                "rejected": self.rejected, "smallest_step": self.smallest_step}


@dataclass
class Bench:
    """A deck for one kit and corner whose runs differ only in .param values and altered device values."""
    name: str
    kit: object
    corner: object
    body: str
    defaults: dict
    devices: dict = field(default_factory=dict)

    def text(self, params=None):
        values = dict(self.defaults)
        for key, value in (params or {}).items():
            if key not in values:
                raise SpiceError(f"bench {self.name} has no parameter {key}")
            values[key] = value
        return self.body.replace("@PARAMETERS@", parameter_lines(values))


# result cache

_NGSPICE_VERSION = None


def ngspice_version():
    global _NGSPICE_VERSION
    if _NGSPICE_VERSION is None:
        if not shutil.which("ngspice"):
            raise SpiceError("ngspice is not on PATH")
        output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
        match = re.search(r"ngspice-(\S+)", output)
        if not match:
            raise SpiceError(f"cannot read the ngspice version from: {output.strip()[:200]}")
        _NGSPICE_VERSION = match[1]
    return _NGSPICE_VERSION


# a .lib line with one word opens a section, so only the two-word form includes a file
_INCLUDE = re.compile(r"^\s*(?:\.(?:include|inc)\s+['\"]?([^\s'\"]+)['\"]?|\.lib\s+['\"]?([^\s'\"]+)['\"]?\s+\w+)\s*$",
                      re.I | re.M)


def _direct_includes(text, folder):
    found = []
    for match in _INCLUDE.finditer(text):
        path = Path(os.path.expandvars(match[1] or match[2]))
        if not path.is_absolute():
            if folder is None:
                raise SpiceError(f"deck includes {path} by a relative path, which only its run folder resolves")
            path = folder / path
        found.append(path.resolve())
    return found


def included_contents(text, base):
    """The bytes of every file that a deck pulls in through .include and .lib, by path, followed into the
    files themselves. Each file is read once, and its includes are taken from the bytes returned."""
    found = {}
    pending = [_direct_includes(text, Path(base) if base is not None else None)]
    while pending:
        for path in pending.pop():
            if path in found:
                continue
            if not path.is_file():
                raise SpiceError(f"included file {path} is missing")
            found[path] = path.read_bytes()
            pending.append(_direct_includes(found[path].decode(errors="replace"), path.parent))
    return found


def included_files(text, base):
    """Every file that a deck pulls in through .include and .lib, followed into the files themselves."""
    return list(included_contents(text, base))


_LOADING = {"osdi", "codemodel", "source"}
_BLOCKS = {"if", "while", "repeat", "dowhile", "foreach"}


def _script_path(argument, environment, where):
    text = argument.strip()
    if not text:
        raise SpiceError(f"{where}: no file is named")
    if text[0] in "'\"" and text[0] in text[1:]:
        text = text[1:text.index(text[0], 1)]
    else:
        text = text.split()[0]

    def expand(match):
        if match[1] not in environment:
            raise SpiceError(f"{where}: ${match[1]} is not in the environment, so the file cannot be followed")
        return environment[match[1]]

    path = Path(re.sub(r"\$\{?(\w+)\}?", expand, text))
    if not path.is_absolute():
        raise SpiceError(f"{where}: {path} is a relative path, which ngspice resolves by its own search path")
    return path


def startup_files(text, environment, origin, seen=None):
    """Every file that an ngspice start-up script loads by osdi, codemodel or source (with or without pre_),
    followed into sourced scripts, as (path, present) pairs. A file inside an if block on a variable that the
    script has unset is still listed, because ngspice skips the block only while the script stays as it is;
    such a file may be absent. Every other file must exist."""
    seen = set() if seen is None else seen
    unset = set()
    skipped = []
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(maxsplit=1)
        if not words or words[0].startswith(("*", "#")):
            continue
        command = words[0].lower()
        argument = words[1] if len(words) > 1 else ""
        where = f"{origin} line {number}"
        outer = bool(skipped) and skipped[-1]
        if command in _BLOCKS:
            condition = re.fullmatch(r"\$\?(\w+)", argument.strip())
            skipped.append(outer or (command == "if" and bool(condition) and condition[1] in unset))
        elif command == "else":
            if not skipped:
                raise SpiceError(f"{where}: else outside a block")
            skipped[-1] = len(skipped) > 1 and skipped[-2]
        elif command == "end":
            if not skipped:
                raise SpiceError(f"{where}: end outside a block")
            skipped.pop()
        elif command in ("set", "unset"):
            names = {re.split(r"\s*=", name)[0] for name in argument.split() if name[:1] not in "=(\"'"}
            if command == "unset" and not skipped:
                unset |= names
            else:
                unset -= names
        elif command.removeprefix("pre_") in _LOADING:
            path = _script_path(argument, environment, where)
            present = path.is_file()
            if not present and not outer:
                raise SpiceError(f"{where} loads {path}, which is missing")
            found.append((path, present))
            if present and command.removeprefix("pre_") == "source" and path.resolve() not in seen:
                seen.add(path.resolve())
                found += startup_files(path.read_text(errors="replace"), environment, str(path), seen)
    if skipped:
        raise SpiceError(f"{origin}: a block is not closed by end")
    return found


def spinit_path(environment):
    """The spinit that ngspice reads before .spiceinit: from SPICE_SCRIPTS, else SPICE_LIB_DIR/scripts, else the
    scripts folder of the installation that holds the ngspice on PATH."""
    if environment.get("SPICE_SCRIPTS"):
        folder = Path(environment["SPICE_SCRIPTS"])
    elif environment.get("SPICE_LIB_DIR"):
        folder = Path(environment["SPICE_LIB_DIR"]) / "scripts"
    else:
        binary = shutil.which("ngspice", path=environment.get("PATH"))
        if not binary:
            raise SpiceError("ngspice is not on PATH")
        folder = Path(binary).resolve().parent.parent / "share" / "ngspice" / "scripts"
    path = folder / "spinit"
    if not path.is_file():
        raise SpiceError(f"ngspice's start-up script {path} is missing")
    return path


class Cache:
    """Results keyed by everything that can change them (design-review finding R7)."""

    def __init__(self, folder):
        self.folder = Path(folder)

    def context(self, bench, spiceinit, environment):
        """The part of every key that one session shares: model and netlist bytes, ngspice's spinit, the
        .spiceinit text, the bytes of every file that either loads, the kit variables and the ngspice version.
        Every file is read and hashed on every call. A memo on size and time stamps would go stale, because an
        edit within one clock tick to the same size keeps both."""
        digest = hashlib.sha256()
        for path, data in included_contents(bench.text(), None).items():
            digest.update(f"{path}\0{hashlib.sha256(data).hexdigest()}\0".encode())
        spinit = spinit_path(environment)
        data = spinit.read_bytes()
        digest.update(f"{spinit}\0{hashlib.sha256(data).hexdigest()}\0".encode())
        digest.update(spiceinit.encode())
        loaded = startup_files(data.decode(errors="replace"), environment, str(spinit))
        loaded += startup_files(spiceinit, environment, ".spiceinit")
        for path, present in loaded:
            content = hashlib.sha256(path.read_bytes()).hexdigest() if present else "absent"
            digest.update(f"{path}\0{content}\0".encode())
        for name in ("PDK", "PDK_ROOT"):
            digest.update(f"{name}={environment.get(name, '')}\0".encode())
        digest.update(f"ngspice {ngspice_version()}\0".encode())
        return digest.hexdigest()

    def key(self, bench, run, context):
        digest = hashlib.sha256()
        digest.update(bench.text(run.params).encode())
        digest.update(run.control(bench.defaults, bench.devices).encode())
        digest.update(context.encode())
        return digest.hexdigest()

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key, name):
        path = self.path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
            body = entry["result"]
            check = hashlib.sha256(json.dumps(body, sort_keys=True).encode()).hexdigest()
            if entry["key"] != key or entry["check"] != check:
                raise ValueError("checksum or key does not match")
            values = {name_: float(value) for name_, value in body["values"].items()}
            result = Result(name, values, int(body["accepted"]), int(body["rejected"]),
                            float(body["smallest_step"]), cached=True)
        except (ValueError, KeyError, TypeError) as problem:
            raise CacheError(f"cache entry {path} for {name} is garbled ({problem}); remove it to rerun") from None
        return result

    def put(self, key, result):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        body = result.to_json()
        entry = {"key": key, "check": hashlib.sha256(json.dumps(body, sort_keys=True).encode()).hexdigest(),
                 "result": body}
        temporary = path.with_suffix(".tmp")
        temporary.write_text(json.dumps(entry, sort_keys=True))
        temporary.replace(path)


# ngspice output

_VALUE = re.compile(r"^\s*([A-Za-z_][\w()]*)\s*=\s*([-+0-9.eE]+|[-+]?nan|[-+]?inf)(?:\s|$)", re.I)
_TROUBLE = re.compile(r"^\s*(error\b|error:|fatal\b)|failed!|timestep too small|simulation\(s\) aborted|"
                      r"no such vector|not available or has zero length|no such command|singular matrix|"
                      r"unknown subckt|could not find|can't find|unable to open|unable to find|no circuits? loaded|"
                      r"aren't any circuits loaded|interrupted due to error|parameters for subcircuit type|"
                      r"undefined parameter|expression err|cannot compute substitute|expansion errors", re.I)
_PROMPT = re.compile(r"^ngspice \d+ -> ")


def trouble(text):
    return [line.strip() for line in text.splitlines() if not _PROMPT.match(line) and _TROUBLE.search(line)]


def parse_run(run, body):
    """One run's measurements and convergence from its part of the session log; any trouble fails the run."""
    problems = trouble(body)
    if problems:
        raise RunFailed(run.name, "; ".join(problems[:4]))
    values = {}
    for line in body.splitlines():
        if _PROMPT.match(line):
            continue
        match = _VALUE.match(line)
        if match:
            values[match[1]] = float(match[2])
    accepted = _counter(body, "Accepted timepoints", run.name)
    rejected = _counter(body, "Rejected timepoints", run.name)
    if "vecmin(kz_steps)" not in values:
        raise RunFailed(run.name, "no smallest time step in the log")
    smallest = values.pop("vecmin(kz_steps)")
    measured = {}
    for name in run.expect:
        if name not in values:
            raise RunFailed(run.name, f"measurement {name} is missing")
        if not math.isfinite(values[name]):
            raise RunFailed(run.name, f"measurement {name} is {values[name]}")
        measured[name] = values[name]
    return Result(run.name, measured, accepted, rejected, smallest)


def _counter(body, label, name):
    found = [int(value) for value in re.findall(rf"^\s*{label}\s*=\s*(\d+)", body, re.M)]
    if len(found) != 2:
        raise RunFailed(name, f"{len(found)} readings of '{label}' in the log, not one before and one after the run")
    if found[1] < found[0]:
        raise RunFailed(name, f"'{label}' fell from {found[0]} to {found[1]} during the run")
    return found[1] - found[0]


# sessions

def default_workers():
    """WORKERS from the environment, else the cores this process may run on."""
    text = os.environ.get("WORKERS", "").strip()
    if text:
        try:
            count = int(text)
        except ValueError:
            raise SpiceError(f"WORKERS={text!r} is not a count") from None
        if count < 1:
            raise SpiceError(f"WORKERS must be at least 1, not {count}")
        return count
    return len(os.sched_getaffinity(0))


@dataclass
class Report:
    sessions: int = 0
    simulated: int = 0
    cached: int = 0
    seconds: float = 0.0
    cpu_seconds: float = 0.0
    results: list = field(default_factory=list)
    retries: list = field(default_factory=list)

    def lines(self):
        rows = ["run,cached,accepted_points,rejected_points,smallest_step_s"]
        for result in self.results:
            rows.append(f"{result.name},{int(result.cached)},{result.accepted},{result.rejected},{result.smallest_step:.3e}")
        return rows

    def summary(self):
        simulated = [result for result in self.results if not result.cached]
        rejected = sum(result.rejected for result in simulated)
        worst = max((result.rejected for result in simulated), default=0)
        smallest = min((result.smallest_step for result in simulated), default=float("nan"))
        return (f"ngspice sessions (model loads) {self.sessions}, runs simulated {self.simulated}, "
                f"from cache {self.cached}, rejected time points {rejected} (worst run {worst}), "
                f"smallest step {smallest:.3g} s, ngspice CPU {self.cpu_seconds:.1f} s, "
                f"simulation wall time {self.seconds:.1f} s")


_READY = re.compile(r"ngspice \d+ -> ")
_BLOCK = re.compile(r"(?:> ?)+")
# these open or leave a control block, or end ngspice, so it would never prompt for the next command
_UNPROMPTED = {"if", "else", "end", "while", "repeat", "dowhile", "foreach", "label", "goto", "break", "continue",
               "quit", "exit"}


class Session:
    """One ngspice process in pipe mode that holds a bench's circuit and models for all of its runs."""

    def __init__(self, bench, folder, spiceinit, environment):
        if re.search(r"^\s*set\s+prompt\b", spiceinit, re.M | re.I):
            raise SpiceError("the start-up file sets ngspice's prompt, which the session reads to know a command is done")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit)
        deck = self.folder / f"{bench.name}.sp"
        deck.write_text(bench.text())
        self.defaults = dict(bench.defaults)
        self.devices = dict(bench.devices)
        self.cpu_seconds = 0.0
        self.broken = ""
        self._prompt = ""
        self._decoder = codecs.getincrementaldecoder("utf-8")(errors="replace")
        self.log = open(self.folder / f"{bench.name}.log", "w")
        if not shutil.which("ngspice") or not shutil.which("stdbuf"):
            self.log.close()
            raise SpiceError("ngspice and stdbuf must be on PATH")
        # stdbuf keeps ngspice's output line by line, so an unfinished line at the end of a read is its prompt
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", deck.name], cwd=self.folder,
                                        env=environment, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=0)
        try:
            self._command("set num_threads=1")
        except SpiceError as problem:
            self.close()
            raise SpiceError(f"ngspice could not load {deck}: {problem}") from None

    def _command(self, line):
        """Send one command and return ngspice's output for it, read up to the prompt for the next. Commands
        go one at a time, because a whole run written at once can fill the pipe to ngspice while ngspice waits
        for room in the pipe back, and then neither side moves. The first error line that ngspice prints ends
        the session at once, with that line as the reason."""
        if self.broken:
            raise SpiceError(f"the session stopped earlier: {self.broken}")
        words = line.split(maxsplit=1)
        if words and words[0].lower() in _UNPROMPTED:
            raise SpiceError(f"command '{line}' would leave ngspice without its prompt")
        try:
            self.process.stdin.write(line.encode() + b"\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        parts = [self._prompt]
        tail = self._prompt
        while True:
            chunk = os.read(self.process.stdout.fileno(), 1 << 16)
            if not chunk:
                self._stop(parts, "ngspice ended")
            parts.append(self._decoder.decode(chunk))
            cut = parts[-1].rfind("\n")
            if cut < 0:
                tail += parts[-1]
            else:
                problems = trouble(tail + parts[-1][:cut])
                if problems:
                    self._stop(parts, "; ".join(problems[:4]), quote=False)
                tail = parts[-1][cut + 1:]
            if _READY.fullmatch(tail):
                break
            if _BLOCK.fullmatch(tail):
                self._stop(parts, f"ngspice waits for the end of a control block after '{line}'")
        self._prompt = tail
        text = "".join(parts)[:-len(tail)]
        self.log.write(text)
        self.log.flush()
        return text

    def _stop(self, parts, reason, quote=True):
        text = "".join(parts)
        self.log.write(text + "\n")
        self.log.flush()
        if quote:
            said = trouble(text)[-3:] or [line.strip() for line in text.splitlines() if line.strip()][-3:]
            reason += ": " + " | ".join(said) if said else ", with no message"
        self.broken = reason
        raise SpiceError(reason)

    def run(self, run):
        """Send a run's commands and read its values. A run that ngspice answers with an error fails with
        ngspice's words, and the simulator starts a new session for the worker's next run."""
        body = []
        for line in run.control(self.defaults, self.devices).splitlines():
            try:
                body.append(self._command(line))
            except SpiceError as problem:
                raise RunFailed(run.name, str(problem)) from None
        return parse_run(run, "".join(body))

    def _reaped(self, options):
        # wait4 gives the CPU time of this ngspice alone (stdbuf execs it, so the pid is ngspice's); poll()
        # would reap the process first and lose it
        pid, status, usage = os.wait4(self.process.pid, options)
        if not pid:
            return False
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds = usage.ru_utime + usage.ru_stime
        return True

    def close(self):
        if self.process.returncode is None:
            # a session stopped in a control block would take quit as one more line of the block
            if self.broken:
                self._kill()
            else:
                try:
                    self.process.stdin.write(b"quit\n")
                    self.process.stdin.flush()
                except BrokenPipeError:
                    pass
                # up to a minute for ngspice to quit
                for _ in range(600):
                    if self._reaped(os.WNOHANG):
                        break
                    time.sleep(0.1)
                else:
                    self._kill()
        self.log.close()

    def _kill(self):
        # Popen.kill would poll, and so reap the process before wait4 reads its CPU time
        os.kill(self.process.pid, signal.SIGKILL)
        self._reaped(0)


class Simulator:
    """Runs a bench's runs in a fixed number of ngspice sessions, one run folder and one thread each."""

    def __init__(self, kit, folder, workers=None, cache=None):
        workers = default_workers() if workers is None else workers
        if workers < 1:
            raise SpiceError(f"worker count must be at least 1, not {workers}")
        self.kit = kit
        self.folder = Path(folder)
        self.workers = workers
        self.cache = cache
        self.report = Report()
        self.sessions = {}
        self.environment = {**os.environ, **kit.environment()}
        self.spiceinit = kit.spiceinit()
        self.contexts = {}
        self._lock = threading.Lock()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        for name in list(self.sessions):
            self.release(name)

    def release(self, bench):
        """Close the sessions of one bench and add their CPU time to the report."""
        name = bench if isinstance(bench, str) else bench.name
        with self._lock:
            sessions = self.sessions.pop(name, [])
        for session in sessions:
            if session is not None:
                session.close()
                with self._lock:
                    self.report.cpu_seconds += session.cpu_seconds

    def _session(self, bench, index, count):
        with self._lock:
            sessions = self.sessions.setdefault(bench.name, [None] * count)
            if len(sessions) < count:
                sessions.extend([None] * (count - len(sessions)))
        if sessions[index] is not None and sessions[index].broken:
            # a session that ngspice left is closed and started again for the worker's next run
            stopped, sessions[index] = sessions[index], None
            stopped.close()
            with self._lock:
                self.report.cpu_seconds += stopped.cpu_seconds
        if sessions[index] is None:
            folder = self.folder / bench.name / f"worker{index}"
            sessions[index] = Session(bench, folder, self.spiceinit, self.environment)
            with self._lock:
                self.report.sessions += 1
        return sessions[index]

    def run(self, bench, runs, workers=None):
        """Simulate the runs that the cache lacks in up to workers sessions of the bench (default: all)."""
        workers = workers or self.workers
        runs = list(runs)
        names = [run.name for run in runs]
        if len(set(names)) != len(names):
            raise SpiceError(f"bench {bench.name} has runs with the same name")
        started = time.monotonic()
        if self.cache and bench.name not in self.contexts:
            self.contexts[bench.name] = self.cache.context(bench, self.spiceinit, self.environment)
        results = {}
        missing = []
        keys = {}
        for run in runs:
            if self.cache:
                keys[run.name] = self.cache.key(bench, run, self.contexts[bench.name])
                hit = self.cache.get(keys[run.name], run.name)
                if hit:
                    results[run.name] = hit
                    continue
            missing.append(run)

        shares = [(index, missing[index::workers]) for index in range(workers)]
        shares = [(index, share) for index, share in shares if share]

        def work(index, share):
            try:
                session = self._session(bench, index, workers)
            except RunFailed:
                raise
            except SpiceError as problem:
                raise RunFailed(share[0].name, str(problem)) from None
            return [session.run(run) for run in share]

        with ThreadPoolExecutor(max_workers=max(1, len(shares))) as pool:
            futures = [pool.submit(work, index, share) for index, share in shares]
            for future in futures:
                for result in future.result():
                    results[result.name] = result
                    if self.cache:
                        self.cache.put(keys[result.name], result)

        ordered = [results[name] for name in names]
        with self._lock:
            self.report.simulated += len(missing)
            self.report.cached += len(runs) - len(missing)
            self.report.seconds += time.monotonic() - started
            self.report.results.extend(ordered)
        return ordered
