# ----------------------------------------------------------------------------
# pd_edges.py  Levels, load stress and edge delays of nenlad_pd
# ----------------------------------------------------------------------------

import argparse
import bisect
import sys

from nenlad.stress import StressError, read_raw, sample

# Reading times and thresholds
LEAD = 1e-6
SHARE = 0.9
MIN_SWING = 0.25

# Output, its direction on entering power-down, and its load: a PMOS with its
# source on VDD or an NMOS with its source on VSS
OUTPUTS = (
    ("pdb", -1, "p", "mirror pull-up"),
    ("pdg", +1, "p", "MPD"),
    ("pdn", +1, "n", "pull-downs"),
)


class EdgeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def vector(vectors, name):
    trace = vectors.get(f"v({name})", vectors.get(name))
    if trace is None:
        raise EdgeError(f"node {name} is missing from the raw file")
    return trace


def pd_edges(time, pd, vdd):
    """Times at which PD crosses half of VDD, as (time, +1 rising or -1 falling).
    A sample exactly at the threshold keeps the side it came from."""
    edges = []
    side, last = 0, 0
    for index in range(len(time)):
        offset = pd[index] - vdd[index] / 2
        if offset == 0:
            continue
        now = 1 if offset > 0 else -1
        if side and now != side:
            before = pd[last] - vdd[last] / 2
            share = before / (before - offset)
            edges.append((time[last] + share * (time[index] - time[last]), now))
        side, last = now, index
    return edges


def first_reach(time, trace, start, level, direction):
    """First time after start at which the trace reaches level going in direction."""
    previous_time = start
    previous = sample(time, trace, start) - level
    if direction * previous >= 0:
        return start
    for index in range(len(time)):
        if time[index] <= start:
            continue
        offset = trace[index] - level
        if direction * offset >= 0:
            share = previous / (previous - offset)
            return previous_time + share * (time[index] - previous_time)
        previous_time, previous = time[index], offset
    return None


# ----------------------------------------------------------------------------
# Measure
# ----------------------------------------------------------------------------

def measure(time, vectors):
    if time is None:
        raise EdgeError("an operating point has no edges, a transient is needed")
    vdd = vector(vectors, "vdd")
    edges = pd_edges(time, vector(vectors, "pd"), vdd)
    if [direction for _, direction in edges] != [+1, -1]:
        raise EdgeError(f"PD must rise through VDD/2 once and then fall once, the run has {len(edges)} crossings")
    (sleep_at, _), (wake_at, _) = edges
    on_at, off_at = sleep_at - LEAD, wake_at - LEAD
    if on_at < time[0]:
        raise EdgeError("PD rises before the enabled levels can be read")

    figures, worst = {}, {}
    for name, direction, kind, load in OUTPUTS:
        trace = vector(vectors, name)
        on = sample(time, trace, on_at)
        off = sample(time, trace, off_at)
        swing = direction * (off - on)
        if swing < MIN_SWING * sample(time, vdd, off_at):
            raise EdgeError(f"{name} does not switch: {on:.3f} V enabled, {off:.3f} V in power-down")
        figures[f"{name}_on_v"] = on
        figures[f"{name}_off_v"] = off

        for state, level_at, level in (("enabled", on_at, on), ("power-down", off_at, off)):
            supply = sample(time, vdd, level_at)
            stress = level if kind == "n" else supply - level
            if "load" not in worst or stress > worst["load"][0]:
                worst["load"] = (stress, f"{name} on the {load}, {state}")

        for edge, start, begin, end in (("sleep", sleep_at, on, off), ("wake", wake_at, off, on)):
            target = begin + SHARE * (end - begin)
            reached = first_reach(time, trace, start - LEAD, target, 1 if end > begin else -1)
            if reached is None:
                raise EdgeError(f"{name} does not reach {target:.3f} V after the PD {edge} edge")
            delay = 1e6 * (reached - start)
            figures[f"{name}_{edge}_us"] = delay
            if edge not in worst or delay > worst[edge][0]:
                worst[edge] = (delay, name)

    figures["load_gate_v"] = worst["load"][0]
    figures["pd_sleep_us"] = worst["sleep"][0]
    figures["pd_wake_us"] = worst["wake"][0]
    notes = [f"worst load: {worst['load'][1]}",
             f"slowest sleep: {worst['sleep'][1]}",
             f"slowest wake: {worst['wake'][1]}"]
    return figures, notes


def first_part(time, vectors, until):
    """The samples up to until, so that later PD cycles of the run are left out."""
    if time is None or until is None:
        return time, vectors
    if until <= time[0]:
        raise EdgeError(f"--until {until:g} s ends before the run starts")
    count = bisect.bisect_right(time, until)
    return time[:count], {name: trace[:count] for name, trace in vectors.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nenlad.pd_edges",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Print the levels of PDB, PDG and PDN enabled and in power-down, the largest\n"
                    "gate-source voltage that they put on their loads (load_gate_v), and the delay of\n"
                    "each output on both PD edges, with the slowest as pd_sleep_us and pd_wake_us.",
        epilog="The raw file is one ASCII transient holding v(vdd), v(pd), v(pdb), v(pdg) and\n"
               "v(pdn), in which PD rises once through VDD/2 and later falls once. Levels are read\n"
               "1 us before each PD crossing. A delay runs from the PD crossing to the output\n"
               "having gone 90% of the way from its old level to its new one. An output that\n"
               "moves less than a quarter of VDD, or the wrong way, does not switch. Exit status 1\n"
               "on any missing file or node, any other number of PD crossings, an output that does\n"
               "not switch or one that never reaches its level. With --until, only the samples up\n"
               "to that time are read, so a run may go on with more PD cycles after the first.",
    )
    parser.add_argument("--raw", required=True, help="ASCII raw file of the block transient")
    parser.add_argument("--until", type=float, metavar="SECONDS",
                        help="read the run only up to this time")
    args = parser.parse_args(argv)

    try:
        time, vectors = read_raw(args.raw)
        time, vectors = first_part(time, vectors, args.until)
        figures, notes = measure(time, vectors)
    except (EdgeError, StressError) as error:
        print(f"pd_edges: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
