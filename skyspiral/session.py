"""One ngspice process in pipe mode, driven one command block at a time.

Every run of one sample goes through one session, because the kit's mismatch is drawn when the deck
is parsed and signoff's seed keeps that draw across alterparam and reset, while a second process with
another deck can draw other values for the same device (design review R13).
"""

import itertools
import os
import queue
import re
import shutil
import subprocess
import threading
from pathlib import Path

from skyspiral.kit import KIT, kit_root
from skyspiral.ngspice import TIMEOUT_S

SPICEINIT = Path("libs.tech") / "ngspice" / ".spiceinit"
PROMPT = re.compile(r"^(?:ngspice \d+ -> )+")
FAILURES = re.compile(r"^\s*error|simulation\(s\) aborted|^\s*doanalyses:|no such command|"
                      r"is not available or has zero length", re.IGNORECASE)
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class SessionError(RuntimeError):
    """ngspice printed an error, aborted a run, quit or did not answer in time."""


def prepare(folder):
    """The kit's .spiceinit in folder, with one thread for every analysis."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / SPICEINIT, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")


class Session:
    """ngspice -p on deck in folder. send() returns what a block of commands printed, and raises
    SessionError on the first failure line. The log of the whole session is kept in folder."""

    def __init__(self, deck, folder, timeout_s=TIMEOUT_S, prefix=(), log="session.log"):
        self.folder = Path(folder)
        self.timeout_s = timeout_s
        self._marks = itertools.count(1)
        self._lines = queue.Queue()
        self._ended = False
        self._log = open(self.folder / log, "w")
        environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        self._process = subprocess.Popen([*prefix, "ngspice", "-p", str(deck)], cwd=self.folder, env=environment,
                                         stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                         stderr=subprocess.STDOUT, text=True, bufsize=1)
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.send()
        except SessionError:
            self.close()
            raise

    def _read(self):
        for line in self._process.stdout:
            self._lines.put(line.rstrip("\n"))
        self._lines.put(None)

    def send(self, *commands):
        """Runs commands and returns their output, the prompts taken off."""
        # the process can still be exiting after its output has ended
        if self._ended or self._process.poll() is not None:
            raise SessionError("ngspice has ended")
        mark = f"skyspiral_done_{next(self._marks)}"
        text = "".join(f"{command}\n" for command in commands) + f"echo {mark}\n"
        self._log.write(text)
        try:
            self._process.stdin.write(text)
            self._process.stdin.flush()
        except BrokenPipeError:
            raise SessionError("ngspice has ended") from None

        output, failure = [], None
        while True:
            try:
                line = self._lines.get(timeout=self.timeout_s)
            except queue.Empty:
                self.close()
                raise SessionError(f"ngspice did not answer {commands!r} within {self.timeout_s} s") from None
            if line is None:
                self._ended = True
                raise SessionError(f"ngspice ended during {commands!r}: {failure or 'no message'}")
            self._log.write(line + "\n")
            line = PROMPT.sub("", line)
            if line.strip() == mark:
                break
            if failure is None and FAILURES.search(line):
                failure = line.strip()
            output.append(line)
        self._log.flush()
        if failure is not None:
            raise SessionError(f"ngspice failed in {self.folder} on {commands!r}: {failure}")
        return "\n".join(output)

    def values(self, *names):
        """Values that print gives for names, such as i(vf2), as floats by name."""
        found = {}
        for line in self.send(f"print {' '.join(names)}").splitlines():
            match = VALUE.match(line)
            if match:
                found[match.group(1).lower()] = match.group(2)
        values = {}
        for name in names:
            text = found.get(name.lower())
            if text is None:
                raise SessionError(f"print gave no value for {name}")
            try:
                values[name] = float(text)
            except ValueError:
                raise SessionError(f"print gave {text!r} for {name}") from None
        return values

    def close(self):
        if self._process.poll() is None:
            try:
                self._process.stdin.write("quit\n")
                self._process.stdin.flush()
                self._process.wait(timeout=10)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self._process.kill()
                self._process.wait()
        self._log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
