# ngspice process and figure parsing

import math
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
ERRORS = re.compile(
    r"(^|\s)(error|fatal|singular matrix|timestep too small|no such vector"
    r"|is not available|could not find|unknown (subckt|model|parameter))",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed something unusable."""


def parse_number(text):
    """Read one number as ngspice prints it; anything else is an error."""
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"not a finite number: {text!r}")
    return value


def parse_figures(text):
    """Collect every 'name = value' line of an ngspice log as floats."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = parse_number(match.group(2))
    return figures


class Ngspice:
    """One interactive ngspice process, kept open across reset and alterparam.

    Commands go in through a pipe, and each answer ends at an echoed marker,
    so one sample keeps its mismatch draw for every run of a trim search.
    """

    def __init__(self, deck, log=None):
        self.log = open(log, "w") if log else None
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)],
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.command("set num_threads=1")

    def command(self, text):
        """Send one or more control lines and return what ngspice printed."""
        self.count += 1
        marker = f"end_of_answer_{self.count}"
        self.process.stdin.write(text.rstrip("\n") + f"\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice stopped during: {text}")
            if line.strip() == marker:
                break
            lines.append(line)
        answer = "".join(lines)
        if self.log:
            self.log.write(answer)
            self.log.flush()
        bad = [line for line in lines if ERRORS.search(line)]
        if bad:
            raise SimulationError(f"ngspice error during {text!r}: {bad[0].strip()}")
        return answer

    def figures(self, text):
        """Run control lines and return their 'name = value' figures."""
        return parse_figures(self.command(text))

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        if self.log:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
