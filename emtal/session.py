# ==============================================================================
# session.py : one interactive ngspice process driven through a pipe
# ==============================================================================

import os
import re
import shutil
import subprocess
import time
from pathlib import Path


class SessionError(RuntimeError):
    pass


# A value line of print or meas: name, then '=', then a number
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")

# Lines that void a session: ngspice's own errors and its numparam question,
# which would otherwise wait for an answer on the pipe
FATAL = re.compile(r"\berror\b|\bfatal\b|run spice anyway", re.I)


class Session:
    """ngspice in pipe mode. Every command block ends with an echo of a
    marker, and its output is read up to that marker, so the circuit and its
    models stay loaded from one block to the next."""

    def __init__(self, folder, log_name="ngspice.log", program="ngspice"):
        if shutil.which(program) is None:
            raise SessionError(f"{program} is not on PATH")
        self.folder = Path(folder)
        self.log = open(self.folder / log_name, "w")
        self.blocks = 0
        self.seconds = {}
        # TERM=dumb keeps ngspice's line editor from writing cursor codes
        environment = {**os.environ, "TERM": "dumb"}
        self.process = subprocess.Popen([program, "-p"], cwd=self.folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)

    def run(self, commands, kind="other"):
        """Sends commands and returns the lines printed before the marker.
        An error line voids the session."""
        for command in commands:
            if "\n" in command:
                raise SessionError(f"command with a line break: {command!r}")
        self.blocks += 1
        marker = f"EMTAL_BLOCK_{self.blocks}"
        started = time.monotonic()
        try:
            for command in commands:
                self.process.stdin.write(command + "\n")
            self.process.stdin.write(f"echo {marker} done\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SessionError(f"ngspice has ended; see {self.log.name}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.writelines(lines)
                self.log.flush()
                raise SessionError(f"ngspice ended during a command block (exit {self.process.poll()}); "
                                   f"see {self.log.name}")
            # after an error ngspice prints the echo behind its prompt, on one line
            if line.rstrip().endswith(f"{marker} done") and "echo" not in line:
                break
            lines.append(line)
        self.log.writelines(lines)
        self.seconds[kind] = self.seconds.get(kind, 0.0) + time.monotonic() - started
        for line in lines:
            if FATAL.search(line):
                self.log.flush()
                raise SessionError(f"ngspice reported '{line.strip()}'; see {self.log.name}")
        return lines

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                rest, _ = self.process.communicate()
                self.log.write(rest)
            except (BrokenPipeError, OSError):
                pass
            if self.process.poll() is None:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


def printed(lines):
    """Every 'name = number' that the lines print, names in lower case."""
    found = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
