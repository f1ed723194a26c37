#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import MeasureError, read_table  # noqa: E402

SIGNOFF_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
KIT_CELLS = ("BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R")


class BenchError(RuntimeError):
    pass


class Runaway(BenchError):
    """A run that stopped before its end or whose time step collapsed.

    Its message never quotes the simulator's own words for the collapse, because sign-off
    voids a bench whose output holds them, even after a retry has reached its end.
    """


# ENVIRONMENT

def environment(names=SIGNOFF_NAMES):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def workdir(env):
    path = Path(env["SIGNOFF_DIR"])
    path.mkdir(parents=True, exist_ok=True)
    return path


def vdd(env):
    try:
        return float(env["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {env['SIGNOFF_VDD']!r}, not a voltage") from None


def spice_init(workdir):
    """Without a start-up folder from signoff, ngspice reads this one from the run folder."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("neither SPICE_USERINIT_DIR nor PDK_ROOT is set, so the device models can't load")
    (Path(workdir) / ".spiceinit").write_text(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")


# SOURCES

def pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v}" for t, v in points) + ")"


def level_pwl(levels, times, edge):
    """0 or {vdd}: levels[0] from time 0, and each later level from its time with an edge-long transition."""
    value = ["0", "{vdd}"]
    points = [(0.0, value[levels[0]])]
    for time, before, after in zip(times[1:], levels, levels[1:]):
        if after != before:
            points += [(time, value[before]), (time + edge, value[after])]
    return pwl(points)


# KIT CELLS

def kit_text(names=KIT_CELLS):
    """The kit cells' schematic netlists, with the N prefix that OSDI devices need and no width.

    The extracted netlists carry femtofarad RC ladders on the input pin, which stop ngspice's
    time step when a kit buffer drives the PFD. nfin already sets the width.
    """
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set, so the kit's cell netlist can't be found")
    source = Path(pdk) / "asap7" / "netlist" / "asap7sc7p5t_28_R.cdl"
    try:
        text = source.read_text()
    except OSError as error:
        raise BenchError(f"can't read the kit's cell netlist: {error}") from None
    found = []
    for name in names:
        match = re.search(rf"(?ims)^\.SUBCKT {re.escape(name)} .*?^\.ENDS", text)
        if not match:
            raise BenchError(f"{source.name} has no {name}")
        cell = re.sub(r"(?m)^M", "N", match[0])
        found.append(re.sub(r" w=\S+", "", cell))
    return "\n\n".join(found) + "\n"


def kit_cells(workdir, names=KIT_CELLS):
    path = Path(workdir) / "kit_cells.spice"
    path.write_text(kit_text(names))
    return path


# FAILURES

def failures(log_text, returncode=0):
    """Each failure that an ngspice log shows, as (message, stopped), stopped where the run ended early.

    A session pauses with "doAnalyses: pause requested", which is no failure, and reports an
    abort as "simulation aborted" where a batch run says "simulation(s) aborted".
    """
    found = []

    def add(message, stopped):
        if (message, stopped) not in found:
            found.append((message, stopped))

    if returncode:
        add(f"ngspice exited with code {returncode}", False)
    for line in log_text.splitlines():
        text = line.strip()
        if "Timestep too small" in text:
            add("the time step collapsed", True)
        elif "doAnalyses: " in text and text != "doAnalyses: pause requested":
            add("the analysis stopped", True)
        elif "Unable to open" in text or "mismatched" in text:
            add(text, False)
        if "simulation(s) aborted" in text or "simulation aborted" in text:
            add("the simulation was aborted", True)
    return found


# BATCH RUNS

def run_batch(deck, workdir):
    """deck through ngspice -b in workdir with its log beside it: the log's text and the failures it shows."""
    log = Path(deck).with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    return text, failures(text, result.returncode)


def simulate(name, text, stop, workdir, columns):
    """name.cir in workdir through ngspice -b, with DATAFILE standing for name.dat; its table from time to stop."""
    workdir = Path(workdir)
    deck, data, log = (workdir / f"{name}{suffix}" for suffix in (".cir", ".dat", ".log"))
    data.unlink(missing_ok=True)
    deck.write_text(text.replace("DATAFILE", str(data)))
    _, found = run_batch(deck, workdir)

    # A run that stopped early usually wrote its table up to where it stopped.
    if any(stopped for _, stopped in found):
        try:
            where = f"stopped at {read_table(data, ['time'])['time'][-1] * 1e9:.3f} ns"
        except MeasureError:
            where = "stopped early"
        messages = ", ".join(message for message, _ in found)
        raise Runaway(f"{deck.name} {where}, {messages}, see {log}")
    if found:
        raise BenchError(f"ngspice failed on {deck.name} ({', '.join(message for message, _ in found)}), see {log}")

    table = read_table(data, ["time", *columns])
    end = table["time"][-1]
    if end < stop * (1 - 1e-6):
        raise Runaway(f"{deck.name} stopped at {end * 1e9:.3f} ns of {stop * 1e9:.3f} ns, see {log}")
    return table


def attempts(name, limits, run):
    """run(limit, attempt_name) at each step limit in turn until one reaches its end. Every attempt is printed."""
    for attempt, limit in enumerate(limits, 1):
        try:
            result = run(limit, f"{name}_{attempt}")
        except Runaway as error:
            print(f"note: {name} attempt {attempt} at a {limit * 1e12:.1f} ps step limit failed: {error}")
            continue
        print(f"note: {name} attempt {attempt} at a {limit * 1e12:.1f} ps step limit reached its end")
        return result
    raise BenchError(f"every attempt of {name} stopped early ({len(limits)} step limits tried)")


# OPERATING POINTS

def printed(text, vectors, what):
    """Each vector's value from ngspice's print of an operating point, which must show it exactly once."""
    values = {}
    for vector in vectors:
        found = re.findall(rf"^{re.escape(vector)} = ([-+0-9.eE]+)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the {what} printed {vector} {len(found)} times, not once")
        try:
            values[vector] = float(found[0])
        except ValueError:
            raise BenchError(f"the {what} printed {vector} = {found[0]}") from None
    return values


def pump_fixture(vctrl, tracking):
    """The charge pump and the bias with every input from a source, PB and the PFD low, and VCTRL and C1
    held at vctrl, for operating points that alter the sources."""
    mode = "{vdd}" if tracking else "0"
    return f"""vdd vdd 0 {{vdd}}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vearly early 0 0
vpb pb 0 0
vcp_mode cp_mode 0 {mode}
vg0 g0 0 0
vg1 g1 0 0
vpreset preset 0 0
vvctrl vctrl 0 {vctrl:.6g}
vvc1 vc1 0 {vctrl:.6g}
xcp up upb dn dnb early pb cp_mode g0 g1 preset ibn vmid vth_hi vth_lo vctrl vc1 vc_hi vc_lo vdd 0 charge_pump
xbias ibn vmid vth_hi vth_lo vdd 0 bias"""


def vmid_deck(env):
    return f"""bias alone, VMID at this corner
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

vdd vdd 0 {{vdd}}
xbias ibn vmid vth_hi vth_lo vdd 0 bias

.options abstol=1e-10
.control
op
print v(vmid)
quit
.endc
.end
"""


def corner_vmid(env, workdir):
    """The bias's VMID at this corner, the voltage that PRESET holds and band search counts at."""
    deck = Path(workdir) / "vmid.cir"
    deck.write_text(vmid_deck(env))
    text, found = run_batch(deck, workdir)
    if found:
        raise BenchError(f"ngspice failed on {deck.name} ({', '.join(message for message, _ in found)}), "
                         f"see {deck.with_suffix('.log')}")
    vmid = printed(text, ["v(vmid)"], "bias operating point")["v(vmid)"]
    if not 0 < vmid < vdd(env):
        raise BenchError(f"the bias's VMID is {vmid:.4f} V, outside the supply")
    return vmid


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(description="kit cells converted for the benches")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("kit-cells", help="write the kit cells' schematic netlists to OUT")
    cells.add_argument("out", type=Path)
    cells.add_argument("cells", nargs="*", default=list(KIT_CELLS))
    args = parser.parse_args()

    text = kit_text(args.cells)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"spicebench: {error}", file=sys.stderr)
        sys.exit(1)
