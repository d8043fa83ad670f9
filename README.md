# NENLAD

NENLAD is an untrimmed bias-current macro for industrial sensor-interface chips on IHP SG13G2. It sinks four currents of 1 uA from an unregulated 2.0 to 3.6 V rail over -40 to 125 C, and draws 11.0 uA at 3.3 V with its four outputs included. A static pin powers it down. The input branch and ladder, the mirror, the sinks and the PD buffer are drawn in Magic from the kit's generators and signed off on their extracted netlists.

The reference is a four-peak Nagata current mirror. One input branch, an rhigh resistor Rin from VDD into the sg13_hv NMOS M1, carries Iin through a series rhigh ladder. Four sg13_hv NMOS (M2 to M5) take their gates from the cumulative taps of the ladder, so each gives a Nagata curve that peaks at its own input current. The peaks sit in steps of 2.45 to 3.08 with unequal heights, and their sum ISUM stays flat while supply, process and temperature move Iin against them. A common-gate NMOS cascode holds the peak drains at a VSS-referenced level, a cascoded PMOS mirror copies ISUM to IREF, and four cascoded NMOS sinks copy IREF to the outputs through a low-pass in their gate line. The output follows 1/(R^2 K) like a constant-gm bias, so it is not held over temperature or process.

The circuit has no amplifier and no loop, so there is no stability row and no start-up circuit. Rin pulls TOP up as VDD rises.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). It gives the electrical characteristics at the three corners, the error and noise model against the extracted core, the long model records and the areas.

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
| nenlad_ladder | MPD, Rin (153 rhigh segments, 738 kohm), M1 (14 units), R1 to R4 (2, 2, 4 and 7 segments), M2 to M5 (2, 4, 4 and 28 units), TOP pull-down; drawn |
| nenlad_mirror | peak-drain NMOS cascode with its bias branch, Sooch-stacked sg13_hv PMOS mirror, 1:1, gate pull-up; drawn |
| nenlad_sinks | Sooch-stacked reference and four sinks, each stack two bottom units of 7/28 um and two cascode units of 10/5 um in an isolated p-well, gate-line filter for the output bottom units (292 kohm rhigh, 4.7 pF MIM), gate pull-downs; drawn |
| nenlad_pd | level-limited buffer: PD reaches the pull-ups through a clamped rhigh line and the pull-downs through an NMOS pass, and the outputs swing from one rail to a diode-limited level; drawn |
| nenlad | top level, wire loads between blocks |

Every transistor unit of the ladder is 7.912 um by 30 um and every rhigh segment 0.5 um by 1.39 um, each a separate instance in the schematic, so schematic and extracted runs differ by wiring alone and each unit has its own mismatch draw. The unit counts come from `tools/refine_ladder.py --units`, which writes `nenlad/ladder.toml`, and `tools/ladder_netlist.py` types out `circuit/nenlad_ladder.spice` from it.

The macro runs from an unregulated rail on which switching regulators put ripple of tens of kHz to MHz. The PMOS diode's node rides on VDD, so the drains of M2 to M5 used to copy their capacitive current into IREF, and the outputs moved 49 %/V at 100 kHz at typical and up to 132 %/V at slow. The peak drains now sit at the source of an sg13_hv NMOS cascode in the mirror block, whose gate CASB is a long diode fed from VDD through 1.46 Mohm of rhigh and switched off with the input branch. ISUM stays 0.40 to 1.05 V above VSS. The bottom units of the four output stacks hang on IREFF, a low-pass of IREF through 292 kohm of rhigh with a 4.7 pF MIM over the sink array. Their cascodes stay on IREF with the reference stack, because a cascode's gate only sets its p-well's level, and there the well junctions and the wells' swing at power-up draw on IREF and not through the filter. The sink cascodes are narrow (10/5 um) because their gate-drain capacitance carries the ripple of an output that rides on VDD through its load. One pole sets both the settling after power-up and the rejection of the ladder's ripple, so the MIM is sized between the start-up row and the supply-rejection row at slow. The design failures met on the way are in [doc/failures.rst](doc/failures.rst), entries 32 to 42.

Both mirrors use a Sooch stack: the cascode and the bottom device share the gate, so the cascode drop tracks Vdsat at every corner with no bias branch and no I*R drop. The sink cascodes of each stack sit in an isolated p-well with their bodies on their sources. The hv models carry impact ionisation, and with the bodies on VSS its hole current would leave through the substrate while the drain keeps the electrons, so that the outputs would rise by up to 4 % over their voltage range. The n-well rings and nBuLay of the wells are tied to IREF, so that the well junctions lie between the cascodes' gates and sources and do not couple the supply into the outputs. No gate of the PD buffer sits on the PD pin, so every gate of the macro stays within the 3.3 V gate-source maximum of the process specification at 3.6 V. The pin reaches the buffer's pull-ups through a 2 Mohm rhigh line, which two PMOS diodes clamp about 2 V below VDD while PD is low, and its pull-downs through an NMOS pass whose gate sits a diode below VDD. At 2.0 V the clamp is off, so the slow corner keeps its full drive. The clamp current, up to 1 uA at 3.6 V, flows out of the PD pin while PD is low. The first stage is ratioed while PD crosses between the rails, and its long pull-ups hold that current to a few microamps.

## 2 Pins

The macro has seven pins.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 2.0 to 3.6 V, unregulated |
| VSS | supply | ground and substrate |
| PD | input | power down, active high, static; below 0.5 V enables and above 1.4 V powers down; sources up to 1 uA while low, so a tie to VSS must be 300 kohm or less |
| IOUT1 to IOUT4 | output | 1 uA sinks, compliant from 0.6 V to VDD |

## 3 Results

Every figure below was made by `make test` on 2026-12-26 and reproduced to every printed digit by `.ci/run` on a clean clone on 2026-12-26, unless its row names another run. In `signoff/nenlad.toml` the ladder, the mirror, the sinks and the PD buffer are simulated from their extracted layouts (Magic, capacitance only), with estimated wire loads between the blocks, since the top cell is not drawn. signoff labels these figures "configured". Every run of that configuration puts a 1e16 ohm shunt on each node (ngspice's rshunt, 0.36 fA at 3.6 V), because without it the operating points at slow and -40 C failed or fell back to a transient that ran for 30 minutes (doc/failures.rst, entry 39). The corners are typical (tt, 3.3 V, 27 C), slow (ss with rhigh and cap wcs, 2.0 V, -40 C) and fast (ff with bcs, 3.6 V, 125 C).

Magic does not extract the junctions of the sinks' five isolated p-wells, and signoff's LVS takes no isolbox in a schematic (signoff/pending, row isolbox_lvs). `make netlists` therefore adds them after extraction: `signoff extract` writes the sinks' netlist, and `nenlad/wells.py` measures each p-well and the nBuLay in the GDS and adds the kit's dpwdnw from each p-well to IREF and one ddnwpsub from IREF to VSS at the drawn sizes. `signoff/nenlad_wells.toml` simulates that netlist, with the same shunt and a charge tolerance of 1e-16 C, for start-up, supply rejection and the output at each corner. Every other run leaves the junctions out, because with their diodes in every run some operating points and transients failed (doc/failures.rst, entry 41).

The table gives the rows of the specification.

| Row | Limit | Typical | Slow | Fast | Netlist | Status |
|---|---|---|---|---|---|---|
| line_regulation | at most 10 % p-p | 3.95 | 3.57 | 2.27 | extracted core | met |
| nominal_output | 0.95 to 1.05 uA | 0.970 | | | extracted core | met |
| supply_current | at most 20 uA | 10.97 | | | extracted core | met |
| compliance, 2.0 V | at most 1 % | | 0.29 (-40 C), 0.16 (125 C) | | extracted core | met |
| matching, 40 samples | sigma at most 1.5 % | 0.28 | | | extracted core | met |
| startup | at most 2 % | 3.1e-3 | 1.04 | 9e-5 | extracted core | met |
| startup, with the well junctions (`signoff/nenlad_wells.toml`) | at most 2 % | 4.4e-3 | 1.54 | 8e-5 | extracted core and well junctions | met |
| function_corners | 0.2 to 5.0 uA | 0.970 | 0.503 | 2.56 | extracted core | met |
| model_agreement | at most 3 % | 0.45 | 0.52 | 0.30 | model against extracted core | met |
| process_spread (stretch), 27 C, 3.3 V | 0.65 to 1.40 uA | 0.970 | 0.742 | 1.375 | extracted core | met |
| output_noise (stretch), estimate from .noise | at most 1 nA rms | 0.26 | 0.18 | 0.49 | extracted core | met |
| temperature_drift (stretch), 3.3 V | reported | +119 % | +119 % | +120 % | extracted core | reported |

Start-up at slow reads 1.54 % of the 2 % allowed with the well junctions and 1.04 % without them. The gate-line filter's MIM is sized between this row and supply rejection at slow.

The project's own rows follow the design review and are listed below.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| supply_rejection, output ripple per volt of supply, 10 Hz to 1 MHz | at most 20 %/V | 18.1 %/V (typical 11.0, fast 9.4) | slow | extracted core |
| supply_rejection_well_junctions, the same | at most 20 %/V | 17.4 %/V (typical 10.8, fast 9.2) | slow | extracted core and well junctions |
| supply_rejection_operating_point, noise_operating_point, stress_operating_point, supply_rejection_operating_point_well_junctions | at most 1 % | 0.0070 % | slow, with the well junctions | extracted core, with and without the well junctions |
| function_well_junctions, each output at the corner's supply | 0.2 to 5.0 uA | 0.503 to 2.560 uA | slow, fast | extracted core and well junctions |
| power_down, supply current with PD high | at most 100 nA | 26.7 nA | fast | extracted core |
| matching_inner, IOUT2 against IOUT3 | sigma at most 1.5 % | 0.42 % | typical, 40 samples | extracted core |
| stress, both PD states at 3.6 V, no device excluded | at most 3.3 V | 3.12 V | fast process, 125 C | extracted core |
| pd_edge_stress, PD edges of 1 us and 1 ms at 3.6 V | at most 3.3 V | 3.12 V | fast process, 125 C | extracted PD buffer and loads |
| compliance_all_supplies, 0.6 V to the corner's supply, -40 and 125 C | at most 1 % | 0.60 % | fast, -40 C | extracted core |
| compliance_all_supplies_slow_high, slow corner to 3.6 V | at most 1 % | 0.66 % | slow, 3.6 V, -40 C | extracted core |
| cascode_body_current (stretch), replica at 3.6 V | reported | 29 to 83 nA | slow and fast | extracted core |
| saturation_margin, Vds less Vdsat | at least 0.05 V | 0.075 V (M1) | ff MOS, rhigh wcs, 3.6 V, 125 C | schematic, `signoff/nenlad_schematic.toml` |
| drain_modulation, ISUM node 0.3 to 1.2 V | at most 1 % | 0.73 % | slow | extracted ladder |
| startup_final, drift from 250 to 300 us | at most 0.2 % | 1.2e-4 % | slow | extracted core |
| pd_sweep_current, PD ramped between the rails | at most 30 uA | 25.7 uA | fast | extracted core |
| pd_wake, PD fall to the slowest buffer output | at most 5 us | 3.29 us | slow | extracted PD buffer |
| ladder_ripple, peak sum over 2.0 to 3.6 V | at most 8 % | 4.18 % | typical | extracted ladder, `signoff/nenlad_ladder.toml` |
| mirror_ratio, copy against input at 0.5, 1 and 3 uA | within 2 % | 0.31 % | fast, 0.5 uA | extracted mirror, `signoff/nenlad_mirror.toml` |
| sinks_ratio, each output against IREF | at most 2 % | 0.25 % | fast | extracted sinks, `signoff/nenlad_sinks.toml` |
| sinks_compliance, 2.0 V, -40 and 125 C | at most 1 % | 0.28 % | fast process, -40 C | extracted sinks |
| sinks_compliance_high, 3.3 and 3.6 V, -40 and 125 C | at most 1 % | 0.60 % | fast process, 3.6 V, -40 C | extracted sinks |
| latchup_tie_distance (LU.b), own rule script | at most 20 um | 16.7 um, 5.6 um, 15.8 um, 8.2 um | ladder, mirror, sinks, PD buffer | drawn layout |
| wide_metal_space, own rule script | margin at least 0 um | 1.06 um, 2.0 um, 1.27 um, 2.0 um | ladder, mirror, sinks, PD buffer | drawn layout |

The supply rejection bench (`bench/supply_rejection.spice`) puts 1 V of AC on the supply through its 10 ohm, holds PD low, settles the operating point from a transient and runs the AC analysis from 10 Hz to 10 MHz, into the bench loads. The table gives the ripple of IOUT1 in % of its DC value per volt of supply, from the same run. The 10 MHz point is printed for information, and no row reads it.

| Corner | 10 Hz | 10 kHz | 32 kHz | 100 kHz | 316 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|---|---|---|
| typical | 1.96 | 3.38 | 7.18 | 10.4 | 7.60 | 8.41 | 61.8 |
| slow | 7.75 | 9.81 | 15.0 | 17.7 | 3.43 | 18.0 | 113 |
| fast | 1.32 | 2.07 | 4.74 | 8.60 | 8.06 | 2.41 | 26.0 |
| slow, with the well junctions | 7.75 | 9.81 | 14.9 | 17.4 | 2.96 | 16.4 | 105 |

Before the peak-drain cascode and the gate-line filter the same bench read 49.6 %/V at 100 kHz and 90.3 %/V at its peak at typical, and 108.6 and 132 %/V at slow. At slow the residue between 30 and 100 kHz is the ladder's own: the peak sum moves 8 %/V at DC and 16 %/V at 32 kHz, where the filter cannot act without failing start-up (doc/failures.rst, entries 33, 37 and 42). Towards 1 MHz the output cascodes' gate-drain capacitance, which carries the ripple of each output as it rides on VDD through its load, feeds IREF, where the cascodes' gates sit, so at slow the 1 MHz point is the largest of the band.

saturation_margin stays on the schematic because Vds less Vdsat is read from the devices' own operating parameters, which only schematic instance names reach. The schematics carry the same units as the drawn blocks, so their DC operating points differ by wiring alone. Its configuration adds the corners ff MOS with rhigh wcs (3.6 V, 125 C) and ss MOS with rhigh bcs (2.0 V, 125 C).

The four drawn blocks pass the kit's DRC with no error and match their schematics in LVS. Their areas come from signoff (CELL.area_um2).

| Block | Area | Layout |
|---|---|---|
| nenlad_ladder | 25,192 um2 | ![Ladder layout](doc/nenlad_ladder.png) |
| nenlad_mirror | 3,280 um2 | ![Mirror layout](doc/nenlad_mirror.png) |
| nenlad_sinks | 7,947 um2 | ![Sinks layout](doc/nenlad_sinks.png) |
| nenlad_pd | 7,457 um2 | ![PD buffer layout](doc/nenlad_pd.png) |

The compliance row of the macro is set at 2.0 V only. The table below gives the outputs' shift from 0.6 V to VDD at each corner's own supply, and at 3.6 V for the slow corner, at both temperature ends, from the rows compliance_all_supplies and compliance_all_supplies_slow_high of `make test`, on the extracted core. The sinks alone are held to 1 % at 3.3 and 3.6 V by sinks_compliance_high. The datasheet gives the output resistance.

| Corner, supply | -40 C | 125 C |
|---|---|---|
| slow, 2.0 V | 0.291 % | 0.157 % |
| slow, 3.6 V | 0.656 % | 0.359 % |
| typical, 3.3 V | 0.532 % | 0.287 % |
| fast, 3.6 V | 0.601 % | 0.344 % |

`make mismatch` (`signoff sim signoff/nenlad.toml matching --corner typical --samples 200`, seeds 1 to 200) ran on 2026-12-25 on the design before the peak-drain cascode and the gate-line filter, with 7/14 um bottom units in the sinks, and was not rerun. It ran on the extracted ladder, sinks and PD buffer in 4 minutes 21 seconds on 8 cores. The sigma of IOUT1 against IOUT4 is 0.64 % and that of IOUT2 against IOUT3 0.68 %, against 0.61 and 0.65 % from the 40 samples of that design's `make test`. The worst samples lie at -1.56 to +1.75 % and -1.53 to +2.08 %. The outputs themselves move together. IOUT1 has a mean of 0.908 uA and a sigma of 27.1 nA (3.0 %) over the 200 samples, read from each sample's log, against 0.978 uA with no mismatch. No row binds either figure. The lower mean comes from the kit's mismatch library, which draws every rhigh segment about one sigma (6.2 %) high on average. The model gives 0.899 uA with that draw and 0.980 uA with it centred on zero (`make model-mismatch`, datasheet section 4.5).

The block benches ran at five crossings of process, passives, supply and temperature with `make crossings` on 2026-12-25, on the schematic netlists of the design before the peak-drain cascode and the gate-line filter. They were not rerun on the present design. Every figure is in [doc/crossings.rst](doc/crossings.rst). No block stopped working there. The worst line regulation at a crossing is 4.31 % (ff MOS with rhigh wcs, -40 C), the worst saturation margin 75 mV, compliance at 3.6 V reads up to 0.77 %, and PD ramped between the rails draws up to 19.4 uA.

The curves below were made by `make plots` (`tools/plots.py`) on the schematic netlists on 2026-12-26. The second gives the ripple of IOUT1 per volt of supply over frequency at the three corners, with the design before the repair (the circuits of commit abf279d) dashed. On the schematic the present design peaks at 9.6, 18.9 and 8.3 %/V at typical, slow and fast.

![Output against supply](doc/output_vs_supply.png)

![Supply rejection](doc/supply_rejection.png)

![Peak currents](doc/peak_currents.png)

In the third plot the ladder is driven by an ideal current into TOP. Above about 8 uA M1 leaves saturation, so ISUM turns up. Over the corners and the refinement's crossings the input stays between 1.2 and 6.6 uA (ladder sweeps of `tools/refine_ladder.py` on the unit design, 2026-12-25).

## 4 Error and noise model

`nenlad/model.py` predicts each output over supply, temperature and a mismatch sample from block runs alone. Its unit transistor is an EKV curve (Ispec, n and Vt), fitted to the four Nagata curves of the extracted ladder against Iin, in which the unit's threshold cancels and M1's own offset does not. Rin, the on-resistance of MPD, the tap resistances and the drain modulation of the peak devices come from the same ladder runs. The mirror and each sink are a current ratio with an output-conductance surface, fitted to their DC sweeps over current and output voltage. The PD buffer gives the PDG level over the supply ramp, and the next-stage load gives each output's voltage.

The command bench `model` (`nenlad/model_bench.py`) runs the block benches of `bench/model/` at the corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, fits the model, and in the same run ramps the whole macro on the extracted core from 2.0 to 3.6 V. Its figure agree_pct, the largest difference along the four output curves in % of the transistor value, therefore always comes from a simulation made in that run. No parameter is taken from the macro run. The mirror block's run gives the PMOS diode's drop and the peak drains' level, which the cascode holds a Vgs below its bias, over the current and the supply.

Mismatch draws every unit from the kit's Pelgrom coefficients, read from its mismatch libraries, and the drawn unit areas. The kit draws rhigh about a mean of one sigma rather than zero, and the model follows it (doc/failures.rst, entry 18). Noise is the cascade of the blocks' `.noise` runs at the model's operating point (`nenlad/noise.py`), an estimate as every noise figure here is.

The planted fault `peak1_on_iref` wires the first peak drain to IREF instead of ISUM at the top level. Each block alone is unchanged, so the model keeps the intended curve while the macro loses most of its output at low supply, and model_agreement fails.

## 5 Use

The two commands below set up and run the main job, the function bench at the typical corner, and then pass the tests.

```
make setup function
make test
```

`make setup` makes a virtual environment in `build/venv` and installs `requirements.txt` into it, and every target of the Makefile runs with it first on its PATH. It needs Debian's python3-venv. `make test` runs pytest, draws the ladder, the mirror, the sinks and the PD buffer into `build/layout/` (`make layout`), adds the well junctions to the sinks' extraction (`make netlists`), runs `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending`. `.ci/run` installs the Debian packages that these use, runs `make setup` and calls `make test`. On 8 cores `.ci/run` took 14 minutes 44 seconds on a clean clone on 2026-12-26, most of it the extracted core in `signoff/nenlad.toml` (spec 459 s, faults 168 s) and `signoff/nenlad_wells.toml` (spec 144 s).

The configurations are listed below.

| Configuration | Kind | Judges |
|---|---|---|
| `signoff/nenlad.toml` | models | every row of the specification and the project's rows on the extracted ladder, mirror, sinks and PD buffer, the error model against the macro, and the circuit faults |
| `signoff/nenlad_ladder.toml` | analog | DRC, LVS and extraction of the drawn ladder, its block bench and the own rule script |
| `signoff/nenlad_mirror.toml` | analog | DRC, LVS and extraction of the drawn mirror, its block bench and the own rule script |
| `signoff/nenlad_sinks.toml` | analog | DRC, LVS and extraction of the drawn sinks, their block bench, the own rule script and the layout fault |
| `signoff/nenlad_pd.toml` | analog | DRC, LVS and extraction of the drawn PD buffer, its block bench with the PD edges, the own rule script and the layout fault |
| `signoff/nenlad_wells.toml` | models | start-up, supply rejection and the output at each corner with the sinks' isolated p-well junctions |
| `signoff/nenlad_schematic.toml` | models | saturation margins on the schematic, with two crossed corners |

The project needs these tools, all present on this machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off tool, see below |
| ngspice 45 | every bench, the ladder refinement and the plots |
| IHP SG13G2 kit under `$PDK_ROOT` | device models (sg13_hv, rhigh, cparasitic), Magic generators and rules |
| Magic 8.3 | drawing the ladder, the sinks and the PD buffer from the kit's generators |
| Python 3 with python3-venv; numpy, scipy, matplotlib, pytest and klayout from `requirements.txt` | sizing, measurement, refinement, plots, layout rules, tests |

`signoff` is the sign-off. Its last line decides, and only SIGNOFF PASS is signed off. All seven configurations read SIGNOFF PASS.

## 6 Design steps

These targets run outside CI.

| Target | Step |
|---|---|
| `make sizing` | square-law first cut of Rin, the ladder and the peak devices (`nenlad/sizing.py`) |
| `make refine` | ngspice fit of the ladder and the peak widths over nine corners and crossings, with the step held between 2.6 and 3.0 and M1's margin at 80 mV (`tools/refine_ladder.py`, about 10 minutes) |
| `make units` | refit of that result to whole rhigh segments and transistor units, written to `nenlad/ladder.toml` (`tools/refine_ladder.py --units`, about 5 minutes) |
| `make decks` | types out `circuit/nenlad_ladder.spice` from `nenlad/ladder.toml` and `bench/headroom.spice`, both regular lists |
| `make layout-plots` | the three layout pictures above |
| `make crossings` | every block bench and the function, linereg, compliance, pd_sweep and headroom benches at five crossings, into `doc/crossings.rst` (about 3 minutes) |
| `make mismatch` | 200 mismatch samples of the matching bench on the extracted core, seeds 1 to 200 (about 20 minutes) |
| `make plots` | the two curves above |
| `make noise-record` | the model's noise cascade against the macro's `.noise` at the three corners, into `doc/noise_spectrum.png` (`tools/noise_record.py`, about 3 minutes) |
| `make model-mismatch`, `model-temperature`, `model-process`, `model-plots` | the long model records and curves of the datasheet, section 7 (`tools/model_records.py`) |
| `make function CORNER=slow` | the main job at another corner |

The unit fit holds the typical peak sum at 1.013 uA with the peak drains 1 V below VDD, against 0.982 uA at the real mirror input in the function bench.

## 7 Open items

`signoff/pending` lists every row not met and every part of the specification not built yet. It holds one row, isolbox_lvs, which records that signoff's LVS takes no isolbox in a schematic, so the sinks' schematic leaves out the well junctions that `signoff/nenlad_wells.toml` simulates. Items that no row binds, and the checks that were not run, are listed in the datasheet, section 8.

The planted faults are patches in `tests/cases/faults/`, each applied by signoff to a copy of the project. One feeds the pull-downs from the raw PD pin (caught by the stress row), one puts 50 pF on IREF, the sink reference line (caught by the startup row), one wires the first peak drain to IREF at the top level (caught by the model_agreement row), one leaves out the diode strap of a reference cascode unit in the sink layout, and one lifts the Metal3 drop of PDB_FOOT off its lower track in the PD buffer's layout (both caught by LVS).

The top cell is not drawn. The wire loads between the blocks are estimates, and the saturation margins are judged on the schematic as stated above.

## 8 Files

The files are laid out as follows.

| Path | Contents |
|---|---|
| `circuit/` | the five subcircuits |
| `bench/` | one ngspice deck per row, a block bench per block (`block_*.spice`), `load.spice`, the next-stage load of each output, `block_pd.toml`, the PD buffer bench with its measures that three configurations include, and in `bench/model/` the block, macro and noise runs of the model |
| `layout/` | Magic Tcl scripts of the drawn blocks, the rhigh layer fix and the layout plots |
| `nenlad/` | error and noise model and its bench, sizing script, unit counts of the ladder, stress, PD edge and layout rule measures, the sinks' well junctions, device-line helpers |
| `tools/` | ladder refinement and netlist, crossings, plots, model records |
| `signoff/` | configurations, locked limits, pending list |
| `tests/` | pytest cases, inputs in `tests/cases/` |
| `doc/` | datasheet, design review table, design failures, crossings, plots and layout pictures |

The reference for the technique is *Design Guidelines for an Improved Nagata Current Mirror Circuit* (conference slides, Gunma University, Kobayashi Laboratory, in Japanese), sections on the proposed circuit and the design guideline.
