# ----------------------------------------------------------------------------
# stress.py  Largest MOS gate voltage over sampled states
# ----------------------------------------------------------------------------

import argparse
import array
import bisect
import fnmatch
import math
import os
import sys

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

MOS_MODELS = {
    "sg13_hv_nmos": "n",
    "sg13_hv_pmos": "p",
    "sg13_lv_nmos": "n",
    "sg13_lv_pmos": "p",
}

# Kit primitives with no gate, skipped when flattening
SKIPPED_MODELS = {
    "rhigh", "rppd", "rsil", "rparasitic", "ptap1", "ntap1",
    "cparasitic", "cap_cmim", "cap_rfcmim",
    "dantenna", "dpantenna", "isolbox", "dpwdnw", "ddnwpsub",
    "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t",
    "pnpmpa", "bondpad",
}

GROUND_NODES = {"0", "gnd"}
CONDUCT_V = 0.4


class StressError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def _strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    cut = line.find(";")
    if cut >= 0:
        line = line[:cut]
    return line.rstrip()


def _include_path(text, where):
    words = text.split(None, 1)
    if len(words) < 2:
        raise StressError(f"{where}: include line names no file")
    return words[1].strip().strip("'\"")


def _resolve(name, including_dir, deck_dir, where):
    if os.path.isabs(name):
        candidates = [name]
    else:
        candidates = [os.path.join(folder, name) for folder in (including_dir, deck_dir, os.getcwd())]
    for path in candidates:
        if os.path.isfile(path):
            return path
    raise StressError(f"{where}: included file {name} is missing")


def read_lines(path, deck_dir=None, stack=()):
    """Logical lines of a file and its includes, lower case, as (where, text)."""
    if not os.path.isfile(path):
        raise StressError(f"{path}: no such file")
    deck_dir = deck_dir if deck_dir is not None else os.path.dirname(os.path.abspath(path))
    if os.path.abspath(path) in stack:
        raise StressError(f"{path}: included from itself")
    with open(path, encoding="utf-8", errors="replace") as handle:
        physical = handle.read().splitlines()

    # The first line of the deck is its title
    first = 1 if not stack else 0
    joined = []
    for number, raw in enumerate(physical[first:], start=first + 1):
        text = _strip_comment(raw)
        if not text.strip():
            continue
        where = f"{path}:{number}"
        if text.lstrip().startswith("+"):
            if not joined:
                raise StressError(f"{where}: continuation line with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text.lstrip()[1:])
        else:
            joined.append((where, text.strip()))

    result = []
    in_control = False
    in_section = False
    for where, text in joined:
        lower = text.lower()
        keyword = lower.split()[0]
        if in_control:
            in_control = keyword != ".endc"
            continue
        if in_section:
            in_section = keyword != ".endl"
            continue
        if keyword == ".control":
            in_control = True
        elif keyword in (".include", ".inc"):
            name = _include_path(text, where)
            child = _resolve(name, os.path.dirname(os.path.abspath(path)), deck_dir, where)
            result.extend(read_lines(child, deck_dir, stack + (os.path.abspath(path),)))
        elif keyword == ".lib":
            # A model library is skipped whole; a section header inside one opens a block
            in_section = len(lower.split()) == 2
        elif keyword == ".end":
            break
        else:
            result.append((where, lower))
    if in_control:
        raise StressError(f"{path}: .control block without .endc")
    if in_section:
        raise StressError(f"{path}: .lib section without .endl")
    return result


def _tokens(text, where):
    """Words of a line, with braces and quotes kept whole and key = value joined."""
    words, word, depth, quote = [], "", 0, ""
    for char in text:
        if quote:
            word += char
            quote = "" if char == quote else quote
        elif char in "'\"":
            word += char
            quote = char
        elif char == "{":
            depth += 1
            word += char
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise StressError(f"{where}: unbalanced brace")
            word += char
        elif char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if depth or quote:
        raise StressError(f"{where}: unbalanced brace or quote")
    if word:
        words.append(word)
    merged = []
    for item in words:
        if merged and (item.startswith("=") or merged[-1].endswith("=")):
            merged[-1] += item
        else:
            merged.append(item)
    return merged


def parse_netlist(lines):
    """Top-level instance lines and subcircuit definitions {name: (ports, lines)}."""
    subckts, top, stack = {}, [], []
    for where, text in lines:
        words = _tokens(text, where)
        keyword = words[0]
        if keyword == ".subckt":
            if len(words) < 2:
                raise StressError(f"{where}: .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            stack.append((words[1], ports, []))
        elif keyword == ".ends":
            if not stack:
                raise StressError(f"{where}: .ends without .subckt")
            name, ports, body = stack.pop()
            if name in subckts:
                raise StressError(f"{where}: subcircuit {name} defined twice")
            subckts[name] = (ports, body)
        elif keyword.startswith("."):
            # Conditionals are kept so that a used subcircuit holding one fails
            if keyword in (".if", ".elseif", ".else", ".endif") and stack:
                stack[-1][2].append((where, words))
        elif not keyword[0].isalpha():
            raise StressError(f"{where}: cannot parse line {text!r}")
        elif stack:
            stack[-1][2].append((where, words))
        else:
            top.append((where, words))
    if stack:
        raise StressError(f"subcircuit {stack[-1][0]} has no .ends")
    return top, subckts


def _instance(where, words):
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2:
        raise StressError(f"{where}: cannot parse instance line")
    return nodes[:-1], nodes[-1]


def flatten(top, subckts):
    """MOS devices as dicts: path, kind, and flattened d g s b nets."""
    devices = []

    def net(name, prefix, ports):
        if name in GROUND_NODES:
            return "0"
        if name in ports:
            return ports[name]
        return prefix + name

    def walk(body, prefix, ports, depth):
        if depth > 50:
            raise StressError("subcircuits nest too deep (recursive definition?)")
        for where, words in body:
            if words[0] in (".if", ".elseif", ".else", ".endif"):
                raise StressError(f"{where}: conditional block in a used subcircuit is not supported")
            if not words[0].startswith("x"):
                continue
            nodes, model = _instance(where, words)
            path = prefix + words[0]
            nets = [net(node, prefix, ports) for node in nodes]
            if model in MOS_MODELS:
                if len(nets) != 4:
                    raise StressError(f"{where}: cannot parse MOS line, it needs d g s b")
                devices.append(dict(path=path, kind=MOS_MODELS[model],
                                    d=nets[0], g=nets[1], s=nets[2], b=nets[3], where=where))
            elif model in SKIPPED_MODELS:
                continue
            elif model in subckts:
                formal, inner = subckts[model]
                if len(formal) != len(nets):
                    raise StressError(f"{where}: {model} has {len(formal)} ports, the instance gives {len(nets)}")
                walk(inner, path + ".", dict(zip(formal, nets)), depth + 1)
            else:
                raise StressError(f"{where}: unknown subcircuit {model}")

    walk(top, "", {}, 0)
    return devices


# ----------------------------------------------------------------------------
# Raw file reading
# ----------------------------------------------------------------------------

def _number(text, where):
    """A finite float; where is a place name or a (path, line) pair."""
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None or not math.isfinite(value):
        place = "%s:%d" % where if isinstance(where, tuple) else where
        problem = "cannot parse number" if value is None else "is not a finite number:"
        raise StressError(f"{place}: {problem} {text!r}")
    return value


def read_raw(path):
    """Time vector (None for an operating point) and {name: values} of the one
    real plot of an ASCII raw file."""
    if not os.path.isfile(path):
        raise StressError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return _read_plot(path, enumerate(handle, start=1))


def _read_plot(path, lines):
    header = {}
    for number, line in lines:
        if line.startswith("Variables:"):
            break
        if line.startswith("Binary:"):
            raise StressError(f"{path}: binary raw file, write it after set filetype=ascii")
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise StressError(f"{path}: no Variables section")
    if "real" not in header.get("flags", "").lower():
        raise StressError(f"{path}: only real plots are read, not {header.get('flags')!r}")
    count = int(_number(header.get("no. variables", ""), f"{path}: No. Variables"))
    points = int(_number(header.get("no. points", ""), f"{path}: No. Points"))
    if count < 2 or points < 1:
        raise StressError(f"{path}: header gives no variables or no points")

    names = []
    for number, line in lines:
        fields = line.split()
        if len(fields) < 2:
            raise StressError(f"{path}:{number}: cannot parse variable line")
        names.append(fields[1].lower())
        if len(names) == count:
            break
    if len(names) < count:
        raise StressError(f"{path}: variable list is truncated")
    operating_point = header.get("plotname", "").lower() == "operating point"
    if operating_point and points != 1:
        raise StressError(f"{path}: an operating point with {points} points")
    if not operating_point and names[0] != "time":
        raise StressError(f"{path}: the first variable is {names[0]}, not time (a transient or an operating point is needed)")
    number, line = next(lines, (0, ""))
    if line.strip() != "Values:":
        raise StressError(f"{path}:{number}: expected Values:")

    table = [array.array("d") for _ in names]
    position = 0
    for number, line in lines:
        fields = line.split()
        if not fields:
            continue
        where = (path, number)
        if line[0] not in " \t":
            raise StressError("%s:%d: a second plot is not supported" % where)
        column = position % count
        if column == 0:
            if len(fields) != 2 or _number(fields[0], where) != position // count:
                raise StressError("%s:%d: point index missing or out of order" % where)
        elif len(fields) != 1:
            raise StressError("%s:%d: cannot parse value line" % where)
        table[column].append(_number(fields[-1], where))
        position += 1
    if position != count * points:
        raise StressError(f"{path}: truncated, {position} values for {points} points of {count} variables")
    if operating_point:
        return None, dict(zip(names, table))
    time = table[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise StressError(f"{path}: time does not increase")
    return time, dict(zip(names[1:], table[1:]))


def sample(time, trace, at):
    if not math.isfinite(at) or at < time[0] or at > time[-1]:
        raise StressError(f"time {at:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    right = bisect.bisect_left(time, at)
    if time[right] == at or right == 0:
        return trace[right]
    left = right - 1
    share = (at - time[left]) / (time[right] - time[left])
    return trace[left] + share * (trace[right] - trace[left])


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------

def states(raws, times, windows=()):
    """(label, vectors, time, span) for every --at time and --during window of
    each transient and for each operating point. span is None for an operating
    point, (at, at) for a time and (start, stop) for a window."""
    found = []
    for path, (time, vectors) in raws:
        name = os.path.basename(path)
        if time is None:
            found.append((f"the operating point of {name}", vectors, None, None))
            continue
        if not times and not windows:
            raise StressError(f"{path}: a transient needs at least one --at time or --during window")
        for at in times:
            found.append((f"{at:g} s of {name}", vectors, time, (at, at)))
        for start, stop in windows:
            found.append((f"{start:g} to {stop:g} s of {name}", vectors, time, (start, stop)))
    return found


def instants(time, span):
    """Sample times of a span: its ends and every point of the run between them."""
    start, stop = span
    if not (math.isfinite(start) and math.isfinite(stop)) or start < time[0] or stop > time[-1]:
        raise StressError(f"{start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    inner = time[bisect.bisect_right(time, start):bisect.bisect_left(time, stop)]
    return [start, *inner, stop] if stop > start else [start]


def device_stress(kind, gate, source_side, drain_side, all_pairs):
    """Candidates (|v|, pair, signed v) of one device at one instant."""
    ends = sorted((source_side, drain_side))
    if kind == "p":
        ends.reverse()
    vgs, vgd = gate - ends[0], gate - ends[1]
    if kind == "n":
        conducts = max(vgs, vgd) >= CONDUCT_V
    else:
        conducts = min(vgs, vgd) <= -CONDUCT_V
    candidates = [(abs(vgs), "gate-source", vgs)]
    if conducts or all_pairs:
        candidates.append((abs(vgd), "gate-drain", vgd))
    return candidates


def worst_stress(devices, raws, times, excludes, windows=(), all_pairs=False):
    """Worst (stress, device, pair, signed, label) of every state, in the order
    of states(), with the number of devices kept and excluded."""
    kept = [device for device in devices
            if not any(fnmatch.fnmatchcase(device["path"], pattern.lower()) for pattern in excludes)]
    if not kept:
        raise StressError("no MOS is left after exclusion")

    results = []
    for label, vectors, time, span in states(raws, times, windows):
        traces = {}

        def trace(node):
            if node not in traces:
                found = vectors.get(f"v({node})", vectors.get(node))
                if found is None:
                    raise StressError(f"node {node} is missing from the raw file ({label})")
                traces[node] = found
            return traces[node]

        def voltage(node, at):
            if node == "0":
                return 0.0
            if time is None:
                return trace(node)[0]
            return sample(time, trace(node), at)

        moments = [None] if time is None else instants(time, span)
        best = None
        for device in kept:
            for at in moments:
                # Source is the lower channel terminal of an NMOS and the higher
                # of a PMOS, because an extracted netlist names them by geometry.
                candidates = device_stress(device["kind"], voltage(device["g"], at),
                                           voltage(device["s"], at), voltage(device["d"], at), all_pairs)
                for stress, pair, signed in candidates:
                    if not math.isfinite(stress):
                        raise StressError(f"{device['path']}: {pair} voltage is not a finite number")
                    if best is None or stress > best[0]:
                        when = label if at is None or span[0] == span[1] else f"{at:g} s, within {label}"
                        best = (stress, device, pair, signed, when)
        results.append((label, span, best))
    return results, len(kept), len(devices) - len(kept)


def window(text):
    start, colon, stop = text.partition(":")
    try:
        span = (float(start), float(stop))
    except ValueError:
        span = None
    if not colon or span is None or not all(math.isfinite(value) for value in span) or span[1] <= span[0]:
        raise argparse.ArgumentTypeError(f"{text!r} is not START:STOP in seconds with START before STOP")
    return span


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nenlad.stress",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Print max_gate_v, the largest |Vgs| of any MOS in the deck, or |Vgd| while it\n"
                    "conducts (NMOS max(Vgs, Vgd) >= 0.4 V, PMOS min(Vgs, Vgd) <= -0.4 V, or always\n"
                    "with --all-pairs), over the sampled states: each --at time of a transient and each\n"
                    "operating point. Each --during window of a transient prints a figure of its own,\n"
                    "the worst over every point inside it. The worst device, terminal pair and state\n"
                    "follow on their own lines.",
        epilog="The deck writes each transient or operating point as an ASCII raw file in its\n"
               ".control block, after tran or op:\n"
               "\n"
               "    set filetype=ascii\n"
               "    write stress.raw\n"
               "\n"
               "A plain write holds the nodes inside subcircuits, as v(xdut.xpd.enn). A .save line\n"
               "narrows the file to what it names, so a deck with one must add .save all. Ground\n"
               "(0 or gnd) is not written and is taken as 0 V. MOS are X instances of sg13_hv_nmos,\n"
               "sg13_hv_pmos, sg13_lv_nmos and sg13_lv_pmos (d g s b); other kit primitives are\n"
               "skipped, and any other undefined subcircuit is an error. Exit status 1 on any\n"
               "missing file, unparsed line, missing node, time outside the run or value that is\n"
               "not finite.",
    )
    parser.add_argument("--deck", required=True,
                        help="the deck as run (run.sp); each .include/.inc file is looked for beside the file "
                             "that names it, beside the deck, then in the working directory; "
                             ".lib model libraries are skipped")
    parser.add_argument("--raw", action="append", required=True,
                        help="ASCII raw file of one transient or one operating point; repeatable")
    parser.add_argument("--at", type=float, action="append", default=[], metavar="SECONDS",
                        help="time to sample in each transient, linearly interpolated; repeat for each state")
    parser.add_argument("--exclude", action="append", default=[], metavar="GLOB",
                        help="leave out devices whose flattened lower-case path matches, "
                             "such as '*.xmin*'; repeatable")
    parser.add_argument("--during", type=window, action="append", default=[], metavar="START:STOP",
                        help="a window of each transient, judged at every point in it and at its ends; "
                             "each window prints its own figure; repeatable")
    parser.add_argument("--all-pairs", action="store_true",
                        help="count |Vgd| whether or not the device conducts")
    parser.add_argument("--figure", default="max_gate_v", metavar="NAME",
                        help="name of the printed figure (default max_gate_v)")
    args = parser.parse_args(argv)

    try:
        lines = read_lines(args.deck)
        top, subckts = parse_netlist(lines)
        devices = flatten(top, subckts)
        if not devices:
            raise StressError(f"{args.deck}: the deck holds no MOS")
        raws = [(path, read_raw(path)) for path in args.raw]
        results, kept, excluded = worst_stress(devices, raws, args.at, args.exclude,
                                               args.during, args.all_pairs)
    except StressError as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 1

    # Windows print one figure each; times and operating points share one
    windowed = [result for result in results if result[1] and result[1][0] != result[1][1]]
    sampled = [result for result in results if result not in windowed]
    groups = [[result] for result in windowed]
    if sampled:
        groups.insert(0, sampled)
    for group in groups:
        stress, device, pair, signed, label = max((result[2] for result in group), key=lambda best: best[0])
        if len(group) == 1 and group[0] in windowed:
            print(f"window: {group[0][0]}")
        print(f"{args.figure} = {stress:.4f}")
        print(f"worst: {device['path']} {pair} {signed:+.4f} V at {label}")
    print(f"checked {kept} MOS, excluded {excluded}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
