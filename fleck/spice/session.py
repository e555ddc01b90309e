# ==============================================================================
# session.py    Interactive ngspice process that keeps its library
# ==============================================================================

import itertools
import os
import queue
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fleck.errors import SimulationError
from fleck.spice.ngspice import DECK_NAME, ERROR_LINE, LOG_NAME, SPICEINIT, parse_figures

SENTINEL   = "fleck_done"
HANG_S     = 600


class Session:
    """One ngspice process in pipe mode, in a run folder of its own.

    The deck is read once, so the model library loads once; later commands
    change parameters with alterparam and reset, and run analyses.
    """

    loads = 0
    _counting = threading.Lock()

    def __init__(self, deck_text, run_dir, expect=()):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        (self.run_dir / DECK_NAME).write_text(deck_text)
        (self.run_dir / ".spiceinit").write_text(SPICEINIT)
        self.log = (self.run_dir / LOG_NAME).open("w")
        self.count = itertools.count(1)
        self.process = None

        executable = shutil.which("ngspice")
        if executable is None:
            self.log.write("ngspice is not on PATH\n")
            self.log.close()
            raise SimulationError(f"ngspice is not on PATH (log {self.run_dir / LOG_NAME})")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen([executable, "-p", DECK_NAME], cwd=self.run_dir,
                                        env=environment, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, errors="replace", bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        with Session._counting:
            Session.loads += 1
        self.command([], expect=expect)

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    # --------------------------------------------------------------------------
    # Commands
    # --------------------------------------------------------------------------

    def command(self, lines, expect=()):
        """Sends control lines and returns the figures printed before the sentinel."""
        tag = f"{SENTINEL} {next(self.count)}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f'echo "{tag}"\n')
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self._fail("ngspice closed its input")

        output = []
        while True:
            try:
                line = self.lines.get(timeout=HANG_S)
            except queue.Empty:
                self._fail(f"ngspice printed nothing for {HANG_S} s")
            if line is None:
                self._fail("ngspice stopped")
            self.log.write(line)
            if line.strip() == tag:
                break
            output.append(line)
        self.log.flush()

        text = "".join(output)
        for line in output:
            if ERROR_LINE.search(line) or "no such vector" in line or "unknown command" in line.lower():
                self._fail(f"ngspice reported: {line.strip()}")
        figures = parse_figures(text, self.run_dir / LOG_NAME)
        missing = [name for name in expect if name not in figures]
        if missing:
            self._fail(f"ngspice did not print {', '.join(missing)}")
        return figures

    def _fail(self, why):
        self.close()
        raise SimulationError(f"{why} (log {self.run_dir / LOG_NAME})")

    def close(self):
        if self.process is not None and self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


# ------------------------------------------------------------------------------
# One session per corner
# ------------------------------------------------------------------------------

class CornerSessions:
    """A session for each corner, started and driven side by side."""

    def __init__(self, decks, run_root, expect=(), workers=None):
        self.names = list(decks)
        self.sessions = {}
        self.pool = ThreadPoolExecutor(max_workers=workers or len(self.names) or 1)
        futures = {name: self.pool.submit(Session, decks[name], Path(run_root) / name, expect)
                   for name in self.names}
        failure = None
        for name, future in futures.items():
            try:
                self.sessions[name] = future.result()
            except SimulationError as error:
                failure = failure or error
        if failure:
            self.close()
            raise failure

    def command(self, lines_by_corner, expect=()):
        """Figures of every corner; lines_by_corner maps a name to its lines, or is one list."""
        if isinstance(lines_by_corner, list):
            lines_by_corner = dict.fromkeys(self.names, lines_by_corner)
        futures = {name: self.pool.submit(self.sessions[name].command, lines, expect)
                   for name, lines in lines_by_corner.items()}
        results, failure = {}, None
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except SimulationError as error:
                failure = failure or error
        if failure:
            self.close()
            raise failure
        return results

    def close(self):
        for session in self.sessions.values():
            session.close()
        self.pool.shutdown(wait=True)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
