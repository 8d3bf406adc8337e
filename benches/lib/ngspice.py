import re
import subprocess
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.\[\]@#]*)\s*=\s*({NUMBER})(?:\s|$)")
ERROR = re.compile(
    r"^\s*error\b|\berror:|could not find|no such (?:vector|command|file)|is not available"
    r"|\bfailed!|command '[^']*' failed|aborted|timestep too small|simulation interrupted",
    re.IGNORECASE,
)
PROMPT = re.compile(r"^(?:ngspice \d+ -> )+")
VECTORS_FILE = "simulator_vectors.txt"


class NgspiceError(RuntimeError):
    pass


def _errors(lines):
    return [line.strip() for line in lines if ERROR.search(line)]


def figures(lines):
    """The "name = number" lines of an ngspice listing, as a dict."""
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found:
            raise NgspiceError(f"{name} is printed twice")
        found[name] = value
    return found


# BATCH RUN
def run_batch(deck_path, workdir):
    """Run a deck through ngspice -b and return the figures it prints."""
    deck = Path(deck_path).resolve()
    result = subprocess.run(
        ["ngspice", "-b", "-D", "num_threads=1", str(deck)],
        cwd=workdir,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    )
    lines = result.stdout.splitlines()
    bad = _errors(lines)
    if result.returncode != 0 or bad:
        shown = "\n".join(bad or lines[-20:])
        raise NgspiceError(f"ngspice -b {deck.name} exited {result.returncode}:\n{shown}")
    return figures(lines)


# PIPE SIMULATOR
class Simulator:
    """One ngspice process that loads a deck once and then runs many analyses.

    Every reset re-seeds the random generator before the deck is expanded
    again, so a mismatch sample drawn by agauss stays the same across
    alterparam and reset. A bare "reset" command would draw a new sample.
    A value set by alter() takes effect at the next reset().
    """

    def __init__(self, deck_path, workdir, seed=1):
        self.workdir = Path(workdir)
        self.seed = int(seed)
        self._replies = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p"],
            cwd=self.workdir,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
            bufsize=1,
        )
        try:
            self.command("set num_threads=1\nset numdgt=12\nset noaskquit")
            self.command(f"setseed {self.seed}")
            self.command(f"source {Path(deck_path).resolve()}")
        except NgspiceError:
            self.process.kill()
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        # Quit rather than just closing stdin, because after a failed source
        # ngspice 45 spins for minutes on end of input before it exits.
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        self.process.wait()
        self.process.stdout.close()

    def command(self, text):
        """Send one or more command lines and return the reply, raising on an error line."""
        sent = [line.strip() for line in text.splitlines() if line.strip()]
        self._replies += 1
        marker = f"simulator-reply-{self._replies}"
        echo = f"echo {marker}"

        # ngspice answers each line in turn, so the echoed marker closes the
        # reply. Its stderr shares the pipe, so an error line lands before it.
        try:
            self.process.stdin.write("".join(line + "\n" for line in sent) + echo + "\n")
            self.process.stdin.flush()
        except (OSError, ValueError) as error:
            raise NgspiceError(f"ngspice is not running (exit {self.process.poll()}) for: {text}") from error

        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                tail = "\n".join(reply[-20:])
                raise NgspiceError(f"ngspice ended (exit {self.process.wait()}) during: {text}\n{tail}")
            line = PROMPT.sub("", line.rstrip("\n"))
            if line.strip() == marker:
                break
            if line.strip() in sent or line.strip() == echo:
                continue
            reply.append(line)

        bad = _errors(reply)
        if bad:
            raise NgspiceError(f"ngspice error on: {text}\n" + "\n".join(bad))
        return reply

    def alter(self, name, value):
        self.command(f"alterparam {name}={value}")

    def reset(self):
        self.command(f"setseed {self.seed}\nreset")

    def value(self, expression):
        """A scalar expression, read back at full precision."""
        self.command(f"let simulator_value = {expression}")
        reply = self.command("print simulator_value")
        found = figures(reply)
        if list(found) != ["simulator_value"]:
            raise NgspiceError(f"no scalar value for {expression}: {reply}")
        return found["simulator_value"]

    def values(self, expressions, chunk=50):
        """Many scalar expressions, a chunk an exchange, in order."""
        found = []
        for start in range(0, len(expressions), chunk):
            part = expressions[start:start + chunk]
            names = [f"simulator_value_{i}" for i in range(len(part))]
            self.command("\n".join(f"let {name} = {text}" for name, text in zip(names, part)))
            reply = figures(self.command("print " + " ".join(names)))
            if sorted(reply) != sorted(names):
                raise NgspiceError(f"expected {len(names)} scalar values, got {sorted(reply)}")
            found += [reply[name] for name in names]
        return found

    def measure(self, text):
        """Run a meas command and return its result, which ngspice keeps to 7 digits."""
        words = text.split()
        if len(words) < 3 or words[0].lower() not in ("meas", "measure"):
            raise ValueError(f"not a meas command: {text}")
        name = words[2].lower()
        reply = self.command(text)
        found = figures(reply)
        if name not in found:
            raise NgspiceError(f"meas printed no {name}: {reply}")
        return found[name]

    def vectors(self, *expressions):
        """Real vectors of the current plot, with its scale under its own name."""
        if not expressions:
            raise ValueError("no vector asked for")
        names = [f"simulator_vector_{i}" for i in range(len(expressions))]
        path = self.workdir / VECTORS_FILE
        path.unlink(missing_ok=True)
        self.command("\n".join(f"let {name} = {text}" for name, text in zip(names, expressions)))
        self.command(f"set wr_singlescale\nset wr_vecnames\nwrdata {VECTORS_FILE} " + " ".join(names))

        if not path.exists():
            raise NgspiceError(f"wrdata wrote no {path}")
        with open(path) as table:
            header = table.readline().split()
            try:
                data = np.loadtxt(table, ndmin=2)
            except ValueError as error:
                raise NgspiceError(f"{path} does not parse") from error
        # wrdata gives a complex vector two columns, which would shift every later one
        if header[1:] != names or data.shape[1] != len(names) + 1 or data.shape[0] == 0:
            raise NgspiceError(f"{path} has columns {header}, expected a scale and {names} (complex vectors need mag() or real())")

        result = {header[0]: data[:, 0]}
        for i, text in enumerate(expressions):
            result[text] = data[:, i + 1]
        return result
