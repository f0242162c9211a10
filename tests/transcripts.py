"""Recorded ngspice transcripts in place of a running process"""

import io
from pathlib import Path

from spicebench import Ngspice


class Transcript:
    """A process whose output is a recorded ngspice transcript"""

    def __init__(self, text):
        self.stdin = io.StringIO()
        self.stdout = io.StringIO(text)


# Pipe that reads its answers from a transcript file
def replay(path, log):
    spice = Ngspice.__new__(Ngspice)
    spice.process = Transcript(Path(path).read_text())
    spice.log = open(log, "w")
    spice.marker = 0
    return spice
