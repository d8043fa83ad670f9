# NENLAD

NENLAD is an untrimmed bias-current macro for industrial sensor-interface chips on IHP SG13G2. It sinks four currents of 1 uA from an unregulated 2.0 to 3.6 V rail over -40 to 125 C, and draws 9.4 uA at 3.3 V with its four outputs included. A static pin powers it down.

The reference is a four-peak Nagata current mirror. One input branch, an rhigh resistor Rin from VDD into the sg13_hv NMOS M1, carries Iin through a series rhigh ladder. Four sg13_hv NMOS (M2 to M5) take their gates from the cumulative taps of the ladder, so each gives a Nagata curve that peaks at its own input current. The peaks sit in steps of 2.62 to 3.00 with unequal heights, and their sum ISUM stays flat while supply, process and temperature move Iin against them. A cascoded PMOS mirror copies ISUM to IREF, and four cascoded NMOS sinks copy IREF to the outputs. The output follows 1/(R^2 K) like a constant-gm bias, so it is not held over temperature or process.

The circuit has no amplifier and no loop, so there is no stability row and no start-up circuit. Rin pulls TOP up as VDD rises.

## 1 Block diagram

The signal path runs from the ladder through the two mirrors to the outputs.

```
 VDD ──┬─────────────────┬───────────────────────────┐
       │                 │                           │
    [MPD] PDG      nenlad_mirror                next stage
       │           ISUM ──► IREF                     │
      Rin            ▲        │                      │
       │             │        ▼                      │
 TOP ──┤ gate M1     │     nenlad_sinks ──► IOUT1..IOUT4
      R1             │
 T1  ──┼── M2 ───────┤
      R2             │
 T2  ──┼── M3 ───────┤   nenlad_ladder
      R3             │
 T3  ──┼── M4 ───────┤
      R4             │
 FOOT ─┴── M5 ───────┘
   drain M1, source VSS

 PD ──► nenlad_pd ──► PDG (MPD), PDB (mirror pull-up), PDN (pull-downs)
```

The blocks are listed below, one SPICE subcircuit each in `circuit/`.

| Block | Contents |
|---|---|
| nenlad_ladder | MPD, Rin (739 kohm), M1 (90/30 um), R1 to R4 (R'4 = 85.8 kohm), M2 to M5 (L = 30 um), TOP pull-down |
| nenlad_mirror | Sooch-stacked sg13_hv PMOS mirror, 1:1, gate pull-up |
| nenlad_sinks | Sooch-stacked reference and four sinks, bottom devices 14/14 um, gate pull-down |
| nenlad_pd | static CMOS buffer whose outputs swing from one rail to a diode-limited level |
| nenlad | top level, wire loads between blocks |

Both mirrors use a Sooch stack: the cascode and the bottom device share the gate, so the cascode drop tracks Vdsat at every corner with no bias branch and no I*R drop. The PD buffer keeps every switch within the kit's 3.3 V gate-source maximum at 3.6 V. Only its input stage, whose gates sit on the PD pin, sees the full pin swing, and the pin's own stress is stated here for that reason.

## 2 Pins

The macro has seven pins.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 2.0 to 3.6 V, unregulated |
| VSS | supply | ground and substrate |
| PD | input | power down, active high, CMOS levels of VDD, static; its input stage sees the full pin voltage |
| IOUT1 to IOUT4 | output | 1 uA sinks, compliant from 0.6 V to VDD |

## 3 Results

Every figure below was made by `make test` (`signoff run signoff/nenlad.toml`) on 2026-12-25, on the schematic netlists with junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout and the model row has no figure. The corners are typical (tt, 3.3 V, 27 C), slow (ss with rhigh and cap wcs, 2.0 V, -40 C) and fast (ff with bcs, 3.6 V, 125 C).

The table gives the rows of the specification.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| line_regulation | at most 10 % p-p | 2.50 | 1.91 | 1.05 | met, schematic |
| nominal_output | 0.95 to 1.05 uA | 1.001 | | | met, schematic |
| supply_current | at most 20 uA | 9.42 | | | met, schematic |
| compliance, 2.0 V | at most 1 % | | 0.65 (-40 C), 0.39 (125 C) | | met, schematic |
| matching, 40 samples | sigma at most 1.5 % | 0.48 | | | met, schematic |
| startup | at most 2 % | 5e-5 | 1.4e-3 | 1e-6 | met, schematic |
| function_corners | 0.2 to 5.0 uA | 1.001 | 0.499 | 2.70 | met, schematic |
| model_agreement | at most 3 % | | | | open, model not built |
| process_spread (stretch), 27 C, 3.3 V | 0.65 to 1.40 uA | 1.001 | 0.752 | 1.455 | missed at fast |
| output_noise (stretch), estimate from .noise | at most 1 nA rms | 0.34 | 0.25 | 0.56 | met, schematic |
| temperature_drift (stretch), 3.3 V | reported | +117 % | +118 % | +117 % | reported |

The project's own rows follow the design review and are listed below.

| Row | Limit | Worst | Where |
|---|---|---|---|
| power_down, supply current with PD high | at most 100 nA | 5.3 nA | fast |
| matching_inner, IOUT2 against IOUT3 | sigma at most 1.5 % | 0.49 % | typical, 40 samples |
| stress, both PD states at 3.6 V | at most 3.3 V | 3.04 V | fast process, -40 C |
| saturation_margin, Vds less Vdsat | at least 0.05 V | 0.080 V (M1) | fast, 3.6 V, 125 C |
| drain_modulation, ISUM node 0.8 to 2.4 V | at most 1 % | 0.79 % | slow |
| startup_final, drift from 250 to 300 us | at most 0.2 % | 8e-5 % | slow |
| noise_operating_point, stress_operating_point | at most 1 % | 4e-3 % | slow |

The compliance row is set at 2.0 V only. At 3.3 V (typical) and 3.6 V (fast), where the sweep runs to the higher supply, the outputs moved 2.6 % and 4.0 % at -40 C in `signoff sim signoff/nenlad.toml compliance --corner NAME` on the same day. These figures are not bound by any row.

The curves below were made by `make plots` (`tools/plots.py`) on the same netlists.

![Output against supply](doc/output_vs_supply.png)

![Peak currents](doc/peak_currents.png)

In the second plot the ladder is driven by an ideal current into TOP. Above about 8 uA M1 leaves saturation, so ISUM turns up. Over the corners the input stays between 1.2 and 6.5 uA.

## 4 Use

The two commands below set up and run the main job, the function bench at the typical corner, and then pass the tests.

```
python3 -m pip install -r requirements.txt && make function
make test
```

`make test` runs pytest, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending`. `.ci/run` installs the Debian and Python packages that these use and calls `make test`.

The project needs these tools, all present on this machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off tool, see below |
| ngspice 45 | every bench, the ladder refinement and the plots |
| IHP SG13G2 kit under `$PDK_ROOT` | device models (sg13_hv, rhigh, cparasitic) |
| Python 3.11 with numpy, scipy, matplotlib, pytest | sizing, measurement, refinement, plots, tests |

`signoff` is the sign-off. Its last line decides, and only SIGNOFF PASS is signed off. The present verdict is SIGNOFF OPEN, because every item that fails is on the pending list.

## 5 Design steps

These targets run outside CI.

| Target | Step |
|---|---|
| `make sizing` | square-law first cut of Rin, the ladder and the peak devices (`nenlad/sizing.py`) |
| `make refine` | ngspice fit of the ladder and the peak widths over eight corners and crossings, with the step held between 2.6 and 3.0 (`tools/refine_ladder.py`, about 10 minutes) |
| `make plots` | the two curves above |
| `make decks` | types out `bench/headroom.spice`, whose device probes are a regular list |
| `make function CORNER=slow` | the main job at another corner |

The peak widths in `circuit/nenlad_ladder.spice` are those of `make refine` raised 1.3 %, because the fit holds the peak drains 1 V below VDD rather than at the real mirror input.

## 6 Open items

`signoff/pending` lists every row not met and every part of the specification not built yet. It holds the model row and these parts: the drawn ladder and sinks, the own rule script for LU.b and wide-metal spacing, the Python model, the model-caught circuit fault and the layout fault, the crossing runs of each block's shortest bench, and the datasheet. The stretch row process_spread is missed at fast and is printed there as a comment, because signoff refuses a pending row for a stretch row.

The planted faults in place are two circuit slips, each a patch in `tests/cases/faults/`. One feeds the pull-downs from the raw PD pin (caught by the stress row), and one puts 50 pF on the sink gate line (caught by the startup row).

## 7 Files

The files are laid out as follows.

| Path | Contents |
|---|---|
| `circuit/` | the five subcircuits |
| `bench/` | one ngspice deck per row, and `load.spice`, the next-stage load of each output |
| `nenlad/` | sizing script, stress measurement, device-line helpers |
| `tools/` | ladder refinement and plots |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | pytest cases, inputs in `tests/cases/` |
| `doc/` | design review table, design failures, plots |

The reference for the technique is *Design Guidelines for an Improved Nagata Current Mirror Circuit* (conference slides, Gunma University, Kobayashi Laboratory, in Japanese), sections on the proposed circuit and the design guideline.
