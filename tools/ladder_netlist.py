#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ladder_netlist.py  Types out circuit/nenlad_ladder.spice
# ----------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nenlad.devices import mos, rhigh

ROOT = Path(__file__).resolve().parents[1]
UNITS = ROOT / "nenlad" / "ladder.toml"
NETLIST = ROOT / "circuit" / "nenlad_ladder.spice"

HEAD = """\
* ----------------------------------------------------------------------------
* nenlad_ladder.spice  Input branch and four-peak Nagata ladder
* ----------------------------------------------------------------------------
* Typed out by tools/ladder_netlist.py from nenlad/ladder.toml, the unit
* counts of tools/refine_ladder.py --units. Edit those, not this file.

.subckt nenlad_ladder VDD VSS PDG PDN PEAK1 PEAK2 PEAK3 PEAK4

* Supply switch
* Wide and short so that its on-resistance is under 1% of Rin at 2.0 V.
XMPD NIN PDG VDD VDD sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
"""

TAIL = """
* Power-down pull-down on TOP
XMPDN TOP PDN VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends nenlad_ladder
"""


def chain(name, start, end, count, length):
    nodes = [start] + [f"{name}_{k}" for k in range(1, count)] + [end]
    return [rhigh(f"X{name}_{k + 1}", nodes[k], nodes[k + 1], length, bulk="VSS") for k in range(count)]


def units(name, drain, gate, count, finger, length):
    return [mos(f"X{name}_{k + 1}", drain, gate, "VSS", "VSS", "nmos", finger, length) for k in range(count)]


def netlist(table):
    finger, length, segment = table["finger_um"], table["length_um"], table["segment_um"]
    rin, ladder = table["rin_units"], table["ladder_units"]
    taps = ["TOP", "T1", "T2", "T3", "FOOT"]
    lines = [HEAD]

    lines.append(f"* Input resistor, {rin} segments of l = {segment:g} um")
    lines.append("* One segment length for Rin and the ladder, so both follow the same")
    lines.append("* rhigh corner and head resistance, and Iin falls on the peaks alike.")
    lines += chain("RIN", "NIN", "TOP", rin, segment)

    lines.append("")
    ratio = table["m1_units"] * finger / length
    lines.append(f"* Input device, {table['m1_units']} units of W = {finger:g} um")
    lines.append(f"* W/L of {ratio:.1f} keeps Vds less Vdsat of M1 at 75 mV or more at the top of")
    lines.append("* the input span, ff with rhigh wcs at 125 C and 3.6 V included.")
    lines += units("M1", "FOOT", "TOP", table["m1_units"], finger, length)

    lines.append("")
    lines.append(f"* Ladder, R1 to R4 of {', '.join(str(count) for count in ladder)} segments")
    for k in range(4):
        lines += chain(f"R{k + 1}", taps[k], taps[k + 1], ladder[k], segment)

    lines.append("")
    lines.append(f"* Peak devices, {', '.join(str(count) for count in table['peak_units'])} units")
    lines.append("* Unit counts set the peak heights for the flattest sum over the corners.")
    lines.append("* L of 30 um holds the drain modulation of ISUM under 1% over 1.6 V.")
    for k in range(4):
        lines += units(f"M{k + 2}", f"PEAK{k + 1}", taps[k + 1], table["peak_units"][k], finger, length)
    return "\n".join(lines) + "\n" + TAIL


def main():
    table = tomllib.loads(UNITS.read_text())["units"]
    NETLIST.write_text(netlist(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
