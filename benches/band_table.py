import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring as ring_bench  # noqa: E402
import session as ngspice_session  # noqa: E402
import spicebench  # noqa: E402
from spicebench import BenchError, pwl  # noqa: E402
from measure import band_table as band_measure  # noqa: E402
from measure import blocks  # noqa: E402
from measure import ring as ring_measure  # noqa: E402

POINT_NAMES = ("low", "mid", "high")
SHOWN_CODES = (0, 8, 16, 24, 31)

# SUPPLY RUN
SUPPLY_SHARE = 0.01
# Each supply is read over this window after SETTLE, about four periods of the slowest band
# at tt on each of the eight rails.
SUPPLY_WINDOW = 3e-9


# BAND TABLE

def point_sweep(env, workdir, vdd, vctrl, name):
    """Every band's frequency at one VCTRL, from one ring session, and the time it held them."""
    run = ring_bench.BandRun(env, workdir, vdd, vctrl, name, ring_bench.CODES[0])
    try:
        frequencies, _, stop = ring_bench.held_bands(run, vdd / 2, ring_bench.CODES)
    finally:
        run.close()
    return frequencies, stop


def band_table(env, workdir, vdd, points, workers=3):
    """band_hz[code][k], the ring's frequency (Hz) in each band at VCTRL points[k]."""
    if len(points) != len(POINT_NAMES):
        raise BenchError(f"the band table takes {len(POINT_NAMES)} VCTRL points, not {len(points)}")

    # The sessions share nothing, so they run side by side.
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(point_sweep, env, workdir, vdd, vctrl, f"band_table_{name}")
                for name, vctrl in zip(POINT_NAMES, points)]
        sweeps = [job.result() for job in jobs]

    table = band_measure.band_rows([frequencies for frequencies, _ in sweeps], list(points))
    for name, vctrl, (_, stop) in zip(POINT_NAMES, points, sweeps):
        print(f"note: band table: ring session band_table_{name} held the {len(ring_bench.CODES)} bands at "
              f"VCTRL {vctrl:.4f} V in {stop * 1e9:.2f} ns, {ring_bench.SWEEP_STEP_LIMIT * 1e12:.0f} ps step limit")
    volts = ", ".join(f"{vctrl:.4f}" for vctrl in points)
    for code in SHOWN_CODES:
        print(f"note: band table: band {code} runs at " + ", ".join(f"{value / 1e9:.4f}" for value in table[code])
              + f" GHz at VCTRL {volts} V")
    return table


# SUPPLY

def supply_per_volt(env, workdir, vdd, band, vctrl):
    """Fractional change of the ring's frequency per volt of supply at band and VCTRL.

    One ring session holds the band at the nominal supply, then 1% below and 1% above it. The
    band bits step with the supply, as the logic that drives them shares it.
    """
    if band not in ring_bench.CODES:
        raise BenchError(f"band {band!r} is not one of the ring's codes")
    supplies = [("nominal", vdd), ("low", vdd * (1 - SUPPLY_SHARE)), ("high", vdd * (1 + SUPPLY_SHARE))]
    settle, edge, step = ring_bench.SETTLE, ring_bench.EDGE, ring_bench.STEP_LIMIT

    # Each pause overshoots its time by up to one step.
    stop = ring_bench.FIRST_BAND + len(supplies) * (settle + SUPPLY_WINDOW + step)
    text = ring_bench.deck(f"ring at band {band} and vctrl {vctrl:.4f}, supply stepped", env,
                           pwl([(0.0, vctrl)]), [band], [0.0], stop, None)
    columns = {column: column for column in ring_bench.COLUMNS}
    session = ngspice_session.Session("supply_per_volt", text, workdir, step, stop, columns)
    high_bits = [bit for bit in range(5) if (band >> bit) & 1]
    supply = [(0.0, 0.0), (ring_bench.RAMP, vdd)]
    bits = [(0.0, vdd)]

    readings, currents = {}, {}
    now = ring_bench.FIRST_BAND
    try:
        for index, (name, level) in enumerate(supplies):
            # Step at the last point simulated, where the paused run holds the old level.
            if index:
                old = supply[-1][1]
                supply += [(now, old), (now + edge, level)]
                bits += [(now, old), (now + edge, level)]
                session.alter("vdd", supply)
                for bit in high_bits:
                    session.alter(f"vb{bit}", bits)

            start = now + settle
            table = session.run_to(start + SUPPLY_WINDOW)
            time = table["time"]
            now = float(time[-1])
            rails = [table[f"v(xr.{probe})"] for probe in ring_bench.PROBES]
            readings[name] = float(ring_measure.frequency(time, rails, level / 2, start, now))
            currents[name] = ring_measure.mean_over(time, -table["i(vdd)"], start, now)
    finally:
        session.close()

    value = blocks.per_volt(readings["nominal"], readings["low"], readings["high"], vdd, SUPPLY_SHARE)
    print(f"note: supply: ring session supply_per_volt at band {band}, VCTRL {vctrl:.4f} V, "
          f"{step * 1e12:.0f} ps step limit, each supply read over {SUPPLY_WINDOW * 1e9:.1f} ns: " +
          ", ".join(f"{level:.4f} V {readings[name] / 1e9:.5f} GHz ({currents[name] * 1e6:.1f} uA)"
                    for name, level in supplies))
    print(f"note: supply: frequency moves {value:+.4f} of itself per volt of supply")
    return value


# ACQUISITION PUMP

def pump_deck(env, vctrl, vdd):
    """The charge pump and the bias in acquisition, with VCTRL and C1 held at vctrl, and UP then DN asserted alone."""
    lines = []
    for name, (up, down) in {"idle": (0, 0), "up": (1, 0), "down": (0, 1)}.items():
        lines += [f"alter vup dc={up * vdd:.6g}", f"alter vupb dc={(1 - up) * vdd:.6g}",
                  f"alter vdn dc={down * vdd:.6g}", f"alter vdnb dc={(1 - down) * vdd:.6g}",
                  "op", f"echo CASE {name}", "print i(vvctrl)", "print v(ibn) v(xcp.vbn)"]
    cases = "\n".join(lines)
    return f"""charge pump in acquisition at its operating point
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

{spicebench.pump_fixture(vctrl, tracking=False)}

.options abstol=1e-10
.control
{cases}
quit
.endc
.end
"""


def acquire_currents(env, workdir, vdd, vctrl):
    """UP's and DN's acquisition currents (A) at VCTRL, each positive the way it moves VCTRL."""
    deck = Path(workdir) / "pump_acquire.cir"
    deck.write_text(pump_deck(env, vctrl, vdd))
    text, found = spicebench.run_batch(deck, workdir)
    if found:
        raise BenchError(f"ngspice failed on {deck.name} ({', '.join(message for message, _ in found)}), "
                         f"see {deck.with_suffix('.log')}")
    readings = band_measure.acquisition_readings(text)
    up, down = band_measure.acquisition_currents(readings["idle"], readings["up"], readings["down"])
    print(f"note: pump: operating points of the charge pump and bias in acquisition ({deck.name}) at VCTRL "
          f"{vctrl:.4f} V: UP alone {up * 1e6:.3f} uA into VCTRL, DN alone {down * 1e6:.3f} uA out of it, "
          f"{readings['idle'] * 1e9:+.3f} nA into it with neither")
    return up, down
