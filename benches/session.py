import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import read_table  # noqa: E402
from spicebench import BenchError, Runaway, failures  # noqa: E402

# A command that ngspice refuses prints one of these and changes nothing, so a reply fails on them too.
COMMAND_ERRORS = ("aborted", "Error", "error:")


class Session:
    """ngspice in pipe mode, paused at the times the bench asks for and read between them.

    columns maps each name of the table to the vector that ngspice saves for it.
    """

    def __init__(self, name, text, workdir, step_limit, stop, columns, start=0.0):
        self.name = name
        self.deck = workdir / f"{name}.cir"
        self.data = workdir / f"{name}.dat"
        self.log_path = workdir / f"{name}.log"
        self.deck.write_text(text)
        if self.data.exists():
            self.data.unlink()
        self.step_limit = step_limit
        self.stop = stop
        self.start = start
        self.columns = columns
        self.started = False
        self.count = 0
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=workdir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.send("set wr_singlescale", "set wr_vecnames")

    def send(self, *commands):
        self.count += 1
        tag = f"{self.name}_sync_{self.count}"
        try:
            self.process.stdin.write("\n".join(commands + (f"echo {tag}",)) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice ended early, see {self.log_path}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == tag:
                break
            lines.append(line)
        else:
            raise BenchError(f"ngspice ended before answering, see {self.log_path}")
        found = failures("".join(lines))
        if any(stopped for _, stopped in found):
            raise Runaway(f"{self.deck.name}: {', '.join(message for message, _ in found)}, see {self.log_path}")
        if found:
            raise BenchError(f"{self.deck.name}: {', '.join(message for message, _ in found)}, see {self.log_path}")
        for line in lines:
            if any(error in line for error in COMMAND_ERRORS):
                raise BenchError(f"{self.deck.name}: {line.strip()}, see {self.log_path}")
        return lines

    def run_until(self, condition, names=None):
        """Simulate on until condition, an ngspice stop-when expression, holds, and return the table so far.

        names picks the columns to read, all of them by default.
        """
        if self.started:
            command = "resume"
        else:
            command = f"tran 1p {self.stop:.9g} {self.start:.9g} {self.step_limit:.6g} uic"
        self.send("delete all", f"stop when {condition}", command)
        self.started = True
        return self.table(names)

    def run_to(self, time, names=None):
        """Simulate on to time, or to the end of the transient."""
        table = self.run_until(f"time > {time:.9g}", names)
        end = table["time"][-1]
        if end < min(time, self.stop) * (1 - 1e-9):
            raise Runaway(f"{self.deck.name} stopped at {end * 1e9:.3f} ns of {min(time, self.stop) * 1e9:.3f} ns, "
                          f"see {self.log_path}")
        return table

    def table(self, names=None):
        columns = {name: self.columns[name] for name in (names or self.columns)}
        self.send(f"wrdata {self.data} {' '.join(columns.values())}")
        table = read_table(self.data, ["time", *columns.values()])
        return {"time": table["time"]} | {name: table[vector] for name, vector in columns.items()}

    def alter(self, source, points):
        values = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
        self.send(f"alter @{source}[pwl] = [ {values} ]")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.log.write(self.process.stdout.read())
        self.process.wait()
        self.log.close()
