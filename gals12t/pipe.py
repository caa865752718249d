# ============================================================================
# pipe.py: ngspice in pipe mode, one deck and many runs
# ============================================================================

import os
import subprocess
from pathlib import Path


class Pipe:
    """One ngspice process in pipe mode: the deck and its models are read
    once, and each exchange sends control lines and reads ngspice's output
    up to a marker echoed after them."""

    def __init__(self, folder, deck, log, marker, error, environment=None):
        self.folder, self.marker, self.error = Path(folder), marker, error
        self.where = self.folder / log
        self.log = open(self.where, "w")
        settings = dict(os.environ, OMP_NUM_THREADS="1", **(environment or {}))
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=self.folder, env=settings,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            self.log.close()
            raise error("ngspice is not on PATH") from None
        self.number = 0

    def exchange(self, lines, what):
        """Send lines and read up to the marker that follows them."""
        marker = f"{self.marker} {self.number}"
        self.number += 1
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        received = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return received
            received.append(line)
        self.log.flush()
        tail = " | ".join(line.strip() for line in received[-3:])
        raise self.error(f"{self.where}: ngspice ended during {what}: {tail}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.process.stdout:
                self.log.write(line)
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.process.poll() is None and exception[0] is not None:
            self.process.kill()
            self.process.wait()
        self.close()
