"""One transient run forward in pieces by ngspice in pipe mode, with settings changed between pieces."""

import os
import re
import resource
import subprocess
import time as clock
from pathlib import Path

from . import ngspice
from .ngspice import SimulationError
from .strike import drop_repeats

# ngspice answers each command in order, so an echo after a command marks its end in the output.
_MARK = "@@done"
_PAUSED = re.compile(r"condition met: stop\s+when\s+time\s*>\s*([-+.\deE]+)")
_IGNORED = ("pause requested", "simulation interrupted")


class Session:
    """ngspice -p on one deck without a control section. The transient is started by the first
    run_to and paused at every later stop; stop bounds the whole run."""

    def __init__(self, text, name, folder, stop, step="0.5p", max_step="1p"):
        if re.search(r"^\s*\.control\b", text, re.IGNORECASE | re.MULTILINE):
            raise SimulationError(f"{name}: a session deck takes its commands from the session, not a .control block")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.deck = self.folder / f"{name}.sp"
        self.log_path = self.folder / f"{name}.log"
        self.deck.write_text(text if text.endswith("\n") else text + "\n")
        self.stop = float(stop)
        self.tran = f"tran {step} {self.stop:.9g} 0 {max_step} uic"
        self.time = 0.0
        self.started = False
        self.closed = False
        self.pieces = 0
        self._count = 0
        self._before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self._opened = clock.monotonic()
        self._log = self.log_path.open("w")
        try:
            self._process = subprocess.Popen([ngspice.NGSPICE, "-p", self.deck.name], cwd=self.folder,
                                             stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                             stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            self._log.close()
            raise SimulationError(f"{ngspice.NGSPICE} not found") from None
        for line in ("set noaskquit", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                     "option numdgt=12"):
            self.command(line)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        self.close(failed=kind is not None)
        return False

    def command(self, line):
        """Send one command and return what ngspice printed for it; any error in it raises."""
        if self.closed:
            raise SimulationError(f"{self.name}: the session is closed")
        self._count += 1
        mark = f"{_MARK}{self._count}"
        self._log.write(f"> {line} (at {clock.monotonic() - self._opened:.1f} s)\n")
        try:
            self._process.stdin.write(f"{line}\necho {mark}\n")
            self._process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.log_path}: ngspice has gone before '{line}'") from None
        lines = []
        while True:
            out = self._process.stdout.readline()
            if not out:
                self._log.flush()
                raise SimulationError(f"{self.log_path}: ngspice ended during '{line}'")
            if out.strip() == mark:
                break
            lines.append(out)
            self._log.write(out)
        self._log.flush()
        text = "".join(lines)
        bad = [found for found in ngspice._bad_lines(text)
               if not any(word in found for word in _IGNORED) and mark not in found]
        if bad:
            raise SimulationError(f"{self.log_path}: {bad[0]} (after '{line}')")
        return text

    def run_to(self, time):
        """Run the transient on to time (s) and pause at the first step past it. A pause on time equal to
        a value that is not a whole number of picoseconds never came at ss (the run stepped on
        without end), so the condition is 'time >'."""
        time = float(time)
        if not time > self.time:
            raise SimulationError(f"{self.name}: {time:.6g} s is not after the present {self.time:.6g} s")
        if time >= self.stop:
            raise SimulationError(f"{self.name}: {time:.6g} s is past the run's end {self.stop:.6g} s")
        self.command(f"stop when time > {time:.9g}")
        text = self.command("resume" if self.started else self.tran)
        self.started = True
        if not _PAUSED.findall(text):
            raise SimulationError(f"{self.log_path}: the run did not pause at {time:.6g} s")
        self.command("delete all")
        self.time = time
        self.pieces += 1
        return text

    def alter(self, line):
        self.command(f"alter {line}")

    def read(self, vectors, name=None):
        """The vectors (with time) from the start of the run to the present pause."""
        if not self.started:
            raise SimulationError(f"{self.name}: nothing has run yet")
        path = self.folder / f"{name or self.name}.dat"
        path.unlink(missing_ok=True)
        self.command(f"wrdata {path.name} {' '.join(vectors)}")
        drop_repeats(path)
        return ngspice.read_wrdata(path, vectors)

    def cpu(self):
        """CPU seconds that the running ngspice has used so far."""
        try:
            fields = Path(f"/proc/{self._process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            raise SimulationError(f"{self.name}: no CPU count for ngspice") from None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self, failed=False):
        """End ngspice and count its CPU time."""
        if self.closed:
            return
        self.closed = True
        try:
            if not failed:
                self._log.write("> rusage time\n")
                self._process.stdin.write("rusage time\nquit\n")
                self._process.stdin.flush()
            self._process.stdin.close()
        except BrokenPipeError:
            pass
        rest = self._process.stdout.read()
        self._log.write(rest)
        self._log.close()
        code = self._process.wait()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        ngspice.charge_cpu(self._before, after)
        if code != 0 and not failed:
            raise SimulationError(f"{self.log_path}: ngspice exited with {code}")
