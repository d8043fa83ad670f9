#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# headroom_deck.py  Types out bench/headroom.spice
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

DECK = Path(__file__).resolve().parents[1] / "bench" / "headroom.spice"

# Devices that must stay saturated, (label, model, path below xdut)
# Sooch bottom devices run in triode by design and are left out.
# Every unit of a device shares its operating point, so the first is read.
SATURATED = [("M1", "nmos", "xladder.xm1_1")]
SATURATED += [(f"M{k}", "nmos", f"xladder.xm{k}_1") for k in range(2, 6)]
SATURATED += [("MCAS", "nmos", "xmirror.xmcas"), ("MPC1", "pmos", "xmirror.xmpc1")]
SATURATED += [(f"MNC{k}", "nmos", f"xsinks.xmnc{k}a") for k in range(1, 5)]

# Sink bottom devices whose gm/ID is printed
GM_ID = [1, 4]

HEAD = """\
* NENLAD headroom bench
* ----------------------------------------------------------------------------
* headroom.spice  Saturation margins and sink gm/ID
* ----------------------------------------------------------------------------
* Typed out by tools/headroom_deck.py; edit that script, not this deck.

.include circuit/nenlad.spice
.include bench/load.spice

* Supply and PD
VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VDD 10
RPD PD 0 10k

* Macro and loads
XDUT VDD 0 PD IOUT1 IOUT2 IOUT3 IOUT4 nenlad
XL1 VDD 0 IOUT1 nenlad_load
XL2 VDD 0 IOUT2 nenlad_load
XL3 VDD 0 IOUT3 nenlad_load
XL4 VDD 0 IOUT4 nenlad_load

* Device probes
* Operating parameters are read by instance name, so this bench runs in
* signoff/nenlad_schematic.toml, on the schematic netlists."""


def device(model, path):
    return f"@n.xdut.{path}.nsg13_hv_{model}"


def deck():
    probes = []
    for _, model, path in SATURATED:
        probes.append(f"{device(model, path)}[vds] {device(model, path)}[vdss]")
    for k in GM_ID:
        sink = device("nmos", f"xsinks.xmnb{k}a")
        probes.append(f"{sink}[gm] {sink}[ids]")
    lines = [HEAD, ".save " + probes[0]] + ["+ " + probe for probe in probes[1:]]
    lines += [".tran 1u 150u", "", ".control", "run", "",
              "* Vds less Vdsat at the end of the run",
              "* Sooch bottom devices run in triode by design and are not listed."]
    for label, model, path in SATURATED:
        tag = label.lower()
        lines.append(f"let {tag}_margin = abs({device(model, path)}[vds]) - abs({device(model, path)}[vdss])")
        lines.append(f"meas tran {tag}_end find {tag}_margin at=150u")
    for label, _, _ in SATURATED:
        lines += [f"echo {label}", f"let margin_v = {label.lower()}_end", "print margin_v"]
    lines += ["", "* Sink gm/ID, bottom devices of IOUT1 and IOUT4"]
    for k in GM_ID:
        sink = device("nmos", f"xsinks.xmnb{k}a")
        lines.append(f"meas tran gm{k}_end find {sink}[gm] at=150u")
        lines.append(f"meas tran ids{k}_end find {sink}[ids] at=150u")
    for k in GM_ID:
        lines += [f"let sink_gm_id = gm{k}_end/ids{k}_end", "print sink_gm_id"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    DECK.write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
