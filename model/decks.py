"""Block decks from the project's benches"""

import os
import re
import resource
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ngspice reports that void a run, matched case-insensitively in its log
LOG_FAILURES = ("error", "fatal", "aborted", "singular matrix", "timestep too small",
                "transient op", "no such vector", "unknown parameter", "could not find",
                "unable to open")


class SimulationError(RuntimeError):
    pass


class Bench:
    """A bench deck split into its title, circuit lines and control lines."""

    def __init__(self, title, circuit, control):
        self.title = title
        self.circuit = list(circuit)
        self.control = list(control)

    @classmethod
    def read(cls, path):
        full = path if os.path.isabs(path) else os.path.join(ROOT, path)
        try:
            with open(full) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise SimulationError(f"cannot read bench {path}: {error}") from error
        if not lines or not lines[0].strip():
            raise SimulationError(f"{path} has no title line")
        circuit, control = [], []
        part = circuit
        for line in lines[1:]:
            word = line.strip().lower()
            if word == ".control":
                part = control
            elif word == ".endc":
                part = None
            elif word == ".end":
                break
            elif part is not None:
                part.append(line)
        if not control:
            raise SimulationError(f"{path} has no control section")
        return cls(lines[0], circuit, control)

    def replace(self, name, line):
        """Put a new line in place of the element `name`, which must exist exactly once."""
        hits = [index for index, text in enumerate(self.circuit)
                if text.split() and text.split()[0].lower() == name.lower()]
        if len(hits) != 1:
            raise SimulationError(f"{self.title}: {len(hits)} elements named {name}")
        self.circuit[hits[0]] = line
        return self

    def add(self, *lines):
        self.circuit.extend(lines)
        return self

    def control_lines(self, first, last):
        """The control lines from the first that contains `first` to the next that contains `last`."""
        start = next((index for index, text in enumerate(self.control) if first in text), None)
        if start is None:
            raise SimulationError(f"{self.title}: no control line with '{first}'")
        stop = next((index for index in range(start, len(self.control))
                     if last in self.control[index]), None)
        if stop is None:
            raise SimulationError(f"{self.title}: no control line with '{last}' after '{first}'")
        return self.control[start:stop + 1]

    def text(self, header, netlist, control=None):
        lines = [self.title, f".include {header}", f".include {netlist}"]
        lines += [absolute_include(line) for line in self.circuit]
        lines += [".control", "set num_threads=1"]
        lines += self.control if control is None else control
        lines += [".endc", ".end", ""]
        return "\n".join(lines)


def absolute_include(line):
    match = re.match(r"^(\s*\.include\s+)(\S+)(.*)$", line, re.IGNORECASE)
    if not match or os.path.isabs(match.group(2)):
        return line
    return match.group(1) + os.path.join(ROOT, match.group(2)) + match.group(3)


def localise_cosim(deck, folder):
    """Give each included file that names $ROOT a copy in the run folder.

    Only signoff's own runs fill in $ROOT. The copy points d_cosim at a link in the run
    folder, with a lower-case name, because ngspice lowers the case of the path.
    """
    def replace_root(match):
        target = os.path.join(ROOT, match.group(2))
        if not os.path.exists(target):
            raise SimulationError(f"{target} is missing; run make cosim")
        name = os.path.basename(target).lower()
        link = os.path.join(folder, name)
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(target, link)
        return f'{match.group(1)}./{name}"'

    def replace_include(match):
        path = match.group(2)
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError:
            return match.group(0)
        if "$ROOT" not in text:
            return match.group(0)
        local = os.path.join(folder, os.path.basename(path))
        text = re.sub(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)"', replace_root, text)
        if "$ROOT" in text:
            raise SimulationError(f"{path} names $ROOT outside a d_cosim path")
        with open(local, "w") as handle:
            handle.write(text)
        return match.group(1) + local + match.group(3)

    return re.sub(r"(?im)^(\s*\.include\s+)(\S+)(.*)$", replace_include, deck)


def mismatch_header(header, seed):
    """A copy of the corner's header with device mismatch on and its own seed."""
    with open(header) as handle:
        text = handle.read()
    text, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^\.option\s+seed\s*=.*$", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise SimulationError(f"{header}: cannot switch mismatch on")
    return text


class Runner:
    """Runs each deck in its own folder and keeps the CPU seconds of every run."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.cpu_seconds = {}

    def run(self, name, bench, control=None, header=None, expect=()):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        deck = os.path.join(folder, "run.sp")
        text = localise_cosim(bench.text(header or self.header, self.netlist, control), folder)
        with open(deck, "w") as handle:
            handle.write(text)

        # time the child alone, as user plus system seconds
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(folder, "run.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

        check_log(os.path.join(folder, "run.log"), result.returncode)
        missing = [path for path in expect if not os.path.exists(os.path.join(folder, path))]
        if missing:
            raise SimulationError(f"{name} wrote no " + ", ".join(missing))
        return folder


def check_log(path, code):
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    if code != 0:
        raise SimulationError(f"ngspice exit code {code}, see {path}")
    for line in lines:
        low = line.lower()
        if any(word in low for word in LOG_FAILURES):
            raise SimulationError(f"{path}: {line.strip()}")
