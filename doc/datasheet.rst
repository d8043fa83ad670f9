.. ----------------------------------------------------------------------------
.. datasheet.rst  NENLAD bias-current macro datasheet
.. ----------------------------------------------------------------------------

================
NENLAD datasheet
================

1 Description
=============

NENLAD is an untrimmed bias-current macro on IHP SG13G2. It sinks four
currents of 1 uA from an unregulated rail of 2.0 to 3.6 V over -40 to 125 C
and draws 9.9 uA at 3.3 V and 27 C, the four outputs included. A static pin
powers it down.

The reference is a four-peak Nagata current mirror. The input branch is an
rhigh resistor Rin from VDD into the sg13_hv NMOS M1, and its current Iin
flows through a series rhigh ladder R1 to R4 between the gate of M1 (TOP) and
its drain (FOOT). The peak devices M2 to M5 take their gates from the
cumulative taps of the ladder. Each gives a Nagata curve that peaks at a
different input current, and the four peaks are placed in steps of 2.45 to
3.08 with unequal heights. Their sum ISUM stays flat while supply, process and
temperature move Iin against the peaks. The technique follows *Design
Guidelines for an Improved Nagata Current Mirror Circuit* (conference slides,
Gunma University, Kobayashi Laboratory, in Japanese), sections on the
proposed circuit and the design guideline.

A cascoded PMOS mirror copies ISUM to IREF, and four cascoded NMOS sinks
copy IREF to the outputs. Both mirrors are Sooch stacks, in which cascode and
bottom device share the gate, so the cascode drop tracks Vdsat at each
corner with no bias branch. The output follows 1/(R^2 K) like a constant-gm
bias and is not held over temperature or process. There is no amplifier and
no loop, so the macro needs neither a stability margin nor a start-up
circuit. Rin pulls TOP up as VDD rises.

The block diagram shows the signal path from the ladder through the two
mirrors to the outputs.

::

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

The macro is built from the blocks below, each one SPICE subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 16 64 20

   * - Block
     - Contents
     - Layout
   * - nenlad_ladder
     - Supply switch MPD, Rin of 153 rhigh segments (738 kohm), M1 of 14
       units, R1 to R4 of 2, 2, 4 and 7 segments, M2 to M5 of 2, 4, 4 and 28
       units, and the TOP pull-down. A transistor unit is 7.912 um by 30 um
       and a segment 0.5 um by 1.39 um.
     - drawn
   * - nenlad_mirror
     - Sooch-stacked sg13_hv PMOS mirror, 1:1, with a gate pull-up for
       power-down
     - schematic only
   * - nenlad_sinks
     - Sooch-stacked reference and four sinks. Each stack has two bottom
       units of 7/14 um and two cascode units of 20/5 um, which sit in an
       isolated p-well with their bodies on their sources. A gate pull-down
       serves power-down.
     - drawn
   * - nenlad_pd
     - Level-limited buffer. PD reaches its pull-ups through a clamped
       rhigh line and its pull-downs through an NMOS pass, and its outputs
       swing from one rail to a diode-limited level (section 5).
     - drawn
   * - nenlad
     - Top level with the wire loads between blocks
     - not drawn

The peak currents of the typical ladder are plotted below against Iin. For
this plot alone the ladder is driven by an ideal current into TOP. Above
about 8 uA M1 leaves saturation and ISUM turns up. Over the corners and the
crossings Iin stays between 1.2 and 6.6 uA (ladder sweeps of
``tools/refine_ladder.py`` on the unit design, schematic, 2026-12-25).

.. figure:: peak_currents.png

   Peak currents and their sum at the typical corner, schematic netlist
   (``make plots``, 2026-12-25).

2 Pins
======

The macro has seven pins.

===============  =========  ====================================================
Pin              Direction  Description
===============  =========  ====================================================
VDD              supply     2.0 to 3.6 V, unregulated
VSS              supply     ground and substrate
PD               input      power-down, active high, static, sources up to 1 uA when low
IOUT1 to IOUT4   output     1 uA sinks, compliant from 0.6 V to VDD
===============  =========  ====================================================

While PD is low, the PD buffer's clamp returns its current out of the PD
pin: 0.48 uA at 3.3 V and 27 C and up to 0.99 uA at 3.6 V, fast and 125 C
(operating points of nenlad_pd alone). The driver must sink it and hold PD
below 0.5 V, so PD tied low must go to VSS through at most 300 kohm. With PD
high the pin carries leakage only.

3 Operating conditions
======================

The characteristics of section 4 were simulated under the conditions below.
The testbenches drive VDD through 10 ohm and PD through 10 kohm.

=================  ======================  ==================================
Parameter          Range                   Note
=================  ======================  ==================================
Supply VDD         2.0 to 3.6 V            unregulated
Temperature        -40 to 125 C
Output voltage     0.6 V to VDD            compliance range of each output
PD, enabled        VSS                     static
PD, powered down   VDD                     static, edges of 100 ns simulated
Load per output    PMOS diode from VDD     sg13_hv, 4 um / 2 um, 100 fF wire
=================  ======================  ==================================

The load stands for the input of a typical next-stage bias mirror. PD must
sit near a rail. On a slow ramp the PD buffer powers the macro down at a PD
of 0.85 to 1.23 V and wakes it at 0.63 to 0.78 V, so PD below 0.5 V enables
the macro and PD above 1.4 V powers it down (nenlad_pd alone with its loads,
1 ms ramps at typical 3.3 V 27 C, slow 2.0 V at -40 and 125 C and fast
3.6 V at -40 and 125 C). Between the rails the macro draws no more than
while enabled (section 4.3).

Over the supply and temperature range, M1 to M5, the PMOS output cascode and
the sink cascodes keep at least 0.075 V of Vds above Vdsat, against the
0.05 V required (M1, ff MOS with rhigh wcs, 3.6 V, 125 C, run C on the
schematic).

4 Electrical characteristics
============================

The three corners of the sign-off are defined below. Passives are rhigh and
the capacitors.

=========  =======  ========  ======  ===========
Corner     MOS      Passives  VDD     Temperature
=========  =======  ========  ======  ===========
typical    tt       typical   3.3 V   27 C
slow       ss       wcs       2.0 V   -40 C
fast       ff       bcs       3.6 V   125 C
=========  =======  ========  ======  ===========

Every figure names its run in the last column of its table. The runs are
listed below, all of 2026-12-25. In the extracted core the ladder, the
sinks and the PD buffer are simulated from their extracted layouts (Magic,
capacitance only) and the mirror from its schematic, with estimated wire
loads between the blocks. signoff prints such a run as "on the schematic"
because one block stays schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 60 34

   * - Run
     - Command
     - Netlist
   * - A
     - ``make test``, configuration ``signoff/nenlad.toml``
     - extracted core
   * - B
     - ``make test``, configurations ``signoff/nenlad_ladder.toml``,
       ``signoff/nenlad_sinks.toml`` and ``signoff/nenlad_pd.toml``
     - extracted ladder, sinks or PD buffer, alone on its block testbench
   * - C
     - ``make test``, configuration ``signoff/nenlad_schematic.toml``
     - schematic
   * - E
     - ``make mismatch``, 200 samples at typical, seeds 1 to 200
     - extracted core
   * - F
     - ``signoff sim signoff/nenlad.toml function --corner slow`` and
       ``--corner fast``
     - extracted core
   * - G
     - ``make crossings``, five crossings of MOS, passives, supply and
       temperature
     - schematic
   * - H
     - ``make model-plots`` and ``make model-process``, the model bench of
       run A at each corner with its block runs
     - model and extracted core
   * - I
     - ``make model-mismatch``, 1000 model samples (seed 20261225) and the
       matching bench at 40 samples, seeds 1 to 40
     - model and extracted core
   * - J
     - ``make model-temperature``, the model bench at seven temperatures,
       typical process
     - model and extracted core
   * - K
     - ``make noise-record``, the block ``.noise`` runs and the macro's
       ``.noise`` at each corner
     - model and extracted core

A limit set by the specification is marked "spec". The sign-off limits file
adds the output at every corner ("sign-off"), and the design review adds the
rows marked "project". A stretch limit gates nothing.

4.1 Nominal output
------------------

The table gives the output current after power-up and a power-down cycle,
and the systematic error of the sinks against IREF. All four outputs read
the same to the digits shown.

==========================================  =====  =====  ========  =======  =====  =====  ====
Parameter                                   Min    Max    Set by    Typical  Slow   Fast   Run
==========================================  =====  =====  ========  =======  =====  =====  ====
Output at 3.3 V and 27 C, untrimmed (uA)    0.95   1.05   spec      0.978                  A
Output at the corner (uA)                   0.2    5.0    sign-off  0.978    0.506  2.586  A
Sink against IREF, worst output (%)                2      project   0.25     0.06   0.27   B
==========================================  =====  =====  ========  =======  =====  =====  ====

4.2 Line regulation
-------------------

The table gives the change of each output as VDD moves from 2.0 to 3.6 V at
the corner's process and temperature, with the two budget rows behind it.

==========================================  =====  =====  ========  =======  =====  =====  ====
Parameter                                   Min    Max    Set by    Typical  Slow   Fast   Run
==========================================  =====  =====  ========  =======  =====  =====  ====
Output, peak to peak (%)                           10     spec      3.76     4.20   1.67   A
Peak sum of the ladder, peak to peak (%)           8      project   3.98     3.92   1.84   B
Peak sum, ISUM node from 0.8 to 2.4 V (%)          1      project   0.65     0.84   0.47   A
==========================================  =====  =====  ========  =======  =====  =====  ====

At the five crossings of run G the worst line regulation is 4.31 % (ff MOS
with wcs passives, -40 C). The curves below show the first output over the
supply at each corner.

.. figure:: output_vs_supply.png

   IOUT1 against VDD at the three corners, schematic netlist
   (``make plots``, 2026-12-25).

4.3 Supply current
------------------

The table gives the supply current with the four outputs loaded and their
currents included. The typical figures come from run A and the slow and
fast supply currents from run F.

==========================================  =====  =====  ========  =======  =====  =====  ====
Parameter                                   Min    Max    Set by    Typical  Slow   Fast   Run
==========================================  =====  =====  ========  =======  =====  =====  ====
Supply current at the corner (uA)                  20     spec      9.86     4.27   23.07  A, F
Supply current at 3.3 V and 27 C (uA)                               9.86     7.67   13.60  A, F
Supply current with PD high (nA)                   100    project   4.67     0.176  28.2   A
Largest supply current, PD ramped (uA)             30     project   11.7     4.52   24.0   A
==========================================  =====  =====  ========  =======  =====  =====  ====

In the last row PD ramps from 0 to VDD and back in 1 ms each way, and the
largest current is the enabled one. The specification sets the 20 uA limit
at the typical corner only. At the fast corner, 3.6 V and 125 C, the macro
draws 23.1 uA, of which the four outputs take 10.3 uA and the PD buffer's
clamp about 1 uA, which returns through the PD pin. With PD high the PD
buffer's bias stack takes most of the current at the fast corner.

4.4 Compliance and output resistance
------------------------------------

Each output cascode sits in an isolated p-well with its body on its own
source, so the holes of impact ionisation return through the bottom device
and the output stays the bottom device's current up to 3.6 V. The table
gives the shift of each output as its node is swept from 0.6 V to the
corner's supply, and at the slow corner also to 3.6 V. The specification
binds the slow corner at 2.0 V, and the project row compliance_all_supplies
binds every line of the table at 1 %.

===============  ===========  ==========  ==========  ========  ====
Corner, VDD      Temperature  Shift (%)   Max (%)     Set by    Run
===============  ===========  ==========  ==========  ========  ====
slow, 2.0 V      -40 C        0.291       1           spec      A
slow, 2.0 V      125 C        0.151       1           spec      A
slow, 3.6 V      -40 C        0.694       1           project   A
slow, 3.6 V      125 C        0.382       1           project   A
typical, 3.3 V   -40 C        0.564       1           project   A
typical, 3.3 V   125 C        0.300       1           project   A
fast, 3.6 V      -40 C        0.653       1           project   A
fast, 3.6 V      125 C        0.364       1           project   A
===============  ===========  ==========  ==========  ========  ====

A replica of each output's two cascode units, biased as the output at
3.6 V, carries 15 to 51 nA of impact-ionisation body current at the slow
and fast corners (run A). With the bodies on VSS that current would add to
the output, as it did before the wells (4.2 % at slow, 3.6 V).

4.5 Matching
------------

The output-to-output error is the difference of two outputs over the mean
of all four. The table gives its spread and that of the first output at the
typical corner.

==========================================  =====  =====  ========  ==============  ====
Parameter                                   Min    Max    Set by    Typical         Run
==========================================  =====  =====  ========  ==============  ====
Sigma, IOUT1 to IOUT4, 40 samples (%)              1.5    spec      0.61            A
Sigma, IOUT2 to IOUT3, 40 samples (%)              1.5    project   0.65            A
Sigma, IOUT1 to IOUT4, 200 samples (%)                              0.64            E
Sigma, IOUT2 to IOUT3, 200 samples (%)                              0.68            E
Range, IOUT1 to IOUT4, 200 samples (%)                              -1.56 to 1.75   E
Range, IOUT2 to IOUT3, 200 samples (%)                              -1.53 to 2.08   E
IOUT1 mean, 200 samples (uA)                                        0.908           E
IOUT1 sigma, 200 samples (nA)                                       27.1            E
==========================================  =====  =====  ========  ==============  ====

Under mismatch the four outputs move together, and their mean lies below
the output read without mismatch: 0.908 uA over 200 samples against
0.978 uA. The kit's mismatch library draws every rhigh segment with a
mean of one sigma, not zero (6.2 % for a 0.5 by 1.39 um segment), so every
segment of a mismatch run reads high, and the output, which falls as R
rises, falls with it. The model shows the size of that offset. With the
kit's draw its 1000 samples have a mean IOUT1 of 0.899 uA, and with the same
draw centred on zero 0.980 uA, the model's own output without mismatch
(run I). The offset of about 8 % is the kit's and not a property of the
circuit, and the nominal corners do not carry it (doc/failures.rst, entry
18). The output-to-output errors do not change with it.

4.6 Start-up
------------

The supply ramps from 0 V to the corner's VDD in 10 us through 10 ohm. The
table gives the settling of the outputs and the wake-up of the PD buffer,
whose figure comes from block_pd on its extracted layout.

==========================================  =====  =====  ========  =======  =======  =======  ====
Parameter                                   Min    Max    Set by    Typical  Slow     Fast     Run
==========================================  =====  =====  ========  =======  =======  =======  ====
Output error, 50 us after the ramp (%)             2      spec      8.0e-5   2.5e-3   7.6e-5   A
Final value drift, 250 to 300 us (%)               0.2    project   1.0e-5   1.4e-4   0        A
PD buffer wake-up (us)                             5      project   0.422    3.29     0.263    A
==========================================  =====  =====  ========  =======  =======  =======  ====

The output error is the largest distance of any output from its final value
between 50 us after the ramp and the end of the run at 300 us. The final value
is the mean of 250 to 300 us. The wake-up runs from the fall of PD until the
slowest PD buffer output is 90 % of the way to its enabled level. A planted
copy with 50 pF on the sink gate line reads 100 % at slow and fails the
start-up row (run A).

4.7 Output noise
----------------

The table gives the output current noise from 1 Hz to 100 kHz, the larger
of IOUT1 and IOUT4. It is an estimate from ``.noise`` about the operating
point, because ngspice devices are silent in a transient. The operating
point is checked against a transient settled from zero.

==========================================  =====  =====  ========  =======  =======  =======  ====
Parameter                                   Min    Max    Set by    Typical  Slow     Fast     Run
==========================================  =====  =====  ========  =======  =======  =======  ====
Output noise, 1 Hz to 100 kHz (nA rms)             1      stretch   0.33     0.25     0.56     A
Operating point against transient (%)              1      project   2.9e-4   7.8e-3   2.1e-4   A
==========================================  =====  =====  ========  =======  =======  =======  ====

4.8 Temperature drift
---------------------

The table gives the output change from -40 to 125 C over its value at 25 C,
with VDD at 3.3 V and the corner's MOS and passives. The row is reported and
not bound.

==========================================  =====  =====  ========  =======  =======  =======  ====
Parameter                                   Min    Max    Set by    Typical  Slow     Fast     Run
==========================================  =====  =====  ========  =======  =======  =======  ====
Output change, -40 to 125 C (%)                           stretch   +118.4   +118.0   +119.9   A
==========================================  =====  =====  ========  =======  =======  =======  ====

4.9 Process spread
------------------

The table gives the output at 3.3 V and 27 C at each corner's MOS and
passives.

==========================================  =====  =====  ========  =======  =======  =======  ====
Parameter                                   Min    Max    Set by    Typical  Slow     Fast     Run
==========================================  =====  =====  ========  =======  =======  =======  ====
Output at 3.3 V and 27 C (uA)               0.65   1.40   stretch   0.978    0.748    1.385    A
==========================================  =====  =====  ========  =======  =======  =======  ====

With the passives crossed against the MOS (run G, schematic) the output at
3.3 V and 27 C spans 0.715 uA (ff MOS with wcs passives) to 1.459 uA (ss MOS
with bcs passives). The second lies above the stretch window.

5 Gate stress
=============

The rating used is the one of the SG13G2 process specification (sections
2.4 and 2.5): at most 3.3 V from gate to source at 27 C for the thick-oxide
NMOS and PMOS of gate length 0.5 um and more. The kit's model cards carry a
lower 3.0 V (VGS_MAX and VDS_MAX) behind their SWSOA switch, which no run of
the project enables. Every device of the macro has a gate length of 0.5 um
or more.

Above 3.3 V of supply no gate may see the full rail, so the PD buffer has no
gate on the PD pin. The pin reaches the enabled-state pull-ups through a
2 Mohm rhigh line onto PULLUP, which a clamp of two PMOS diodes holds about
2 V below VDD while PD is low, and the power-down pull-downs through an NMOS
pass whose gate sits one PMOS diode below VDD. At 2.0 V the clamp is off and
PULLUP follows PD to VSS, so the slow corner keeps its full drive. Each
output swings from one rail to a level that a diode or a cascode limits:
PDG from VDD down to about 1 V and PDN from VSS up to about 2.9 V at 3.6 V,
which are the gate levels of the ladder's supply switch MPD and of the two
pull-downs.

The table gives the largest gate voltage at VDD = 3.6 V. The stress row
counts gate-source voltage always and gate-drain voltage while the device
conducts, and judges both PD states at their DC operating points with no
device excluded. The edge row counts both pairs of every device of the PD
buffer and its loads during PD edges of 1 us and 1 ms and the 100 us after
each.

==========================================  =====  =====  ========  =======  =======  =======  ====
Parameter                                   Min    Max    Set by    Typical  Slow     Fast     Run
==========================================  =====  =====  ========  =======  =======  =======  ====
Every device, both PD states, -40 C (V)            3.3    project   2.92     2.89     2.96     A
Every device, both PD states, 125 C (V)            3.3    project   3.09     3.06     3.12     A
PD buffer through PD edges, -40 C (V)              3.3    project   2.92     2.90     2.95     A
PD buffer through PD edges, 125 C (V)              3.3    project   3.09     3.06     3.12     A
==========================================  =====  =====  ========  =======  =======  =======  ====

The worst device is the cascode XMNC of the PDB stage in power-down, its
gate on BIAS_HIGH. Counted over every pair of every device, the PD buffer
alone stays within 3.12 V in both states at the three corners, -40, 27 and
125 C (operating points of the block at 2.0 and 3.6 V). The same count over
the whole macro reads 3.60 V in power-down, on the gate-drain pairs of
devices that are off: the ladder's peak devices hold their gates at VSS
while the mirror's pull-up takes their drains to VDD. That case lies outside
the rows and stays open (section 8).

6 Area
======

The ladder, the sinks and the PD buffer are drawn. Each passes the kit's DRC
with no error and matches its schematic in LVS, and its area is the figure
``CELL.area_um2`` that signoff reports in run B. The mirror is not drawn, so
its area is estimated. The device area of a netlist is the sum over all MOS
of W times L plus its source and drain areas (``as`` and ``ad``), with rhigh
segments counted at W times L. The estimate is the device area times a
spacing factor of 2.3, the ratio of drawn to device area of the sinks as
first drawn, before their isolated wells (4,810 over 2,106 um2). The ladder
gives 1.97 by the same rule and the sinks with their wells 3.38.

The table gives the area of each block and the total.

===============  =================  ==============  =============  ================
Block            Device area (um2)  Spacing factor  Area (um2)     Source
===============  =================  ==============  =============  ================
nenlad_ladder    12,776                             25,192         drawn, run B
nenlad_sinks     2,166                              7,329          drawn, run B
nenlad_pd        555                                7,457          drawn, run B
nenlad_mirror    689                2.3             1,585          estimate
Total                                               41,563         0.042 mm2
===============  =================  ==============  =============  ================

The PD buffer takes 13 times its device area. Its rows are as long as the
150 um segments of the pull-up line and the 50 to 100 um bias devices, and
the switching devices fill only their east ends. The total leaves out the
top-level wiring between the blocks. The drawn blocks are shown below.

.. figure:: nenlad_ladder.png

   nenlad_ladder as drawn (``make layout-plots``, 2026-12-25).

.. figure:: nenlad_sinks.png

   nenlad_sinks as drawn (``make layout-plots``, 2026-12-25).

.. figure:: nenlad_pd.png

   nenlad_pd as drawn (``make layout-plots``, 2026-12-25).

7 Error and noise model
=======================

The model (``nenlad/model.py``) predicts each output from block runs alone.
Its unit transistor is an EKV curve,

.. math::

   I_D = I_{spec} \ln^2\left(1 + e^{(V_{GS} - V_T)/(2 n U_T)}\right),

and each peak current is that of its unit count at the gate voltage
V(TOP) - Iin R_k, where R_k is the tap resistance and V(TOP) follows from
Iin through M1. With square-law devices this is the Nagata curve
K2 (sqrt(Iin/K1) - Iin R)^2. The table lists where each parameter comes
from. Every block bench runs at the corner inside the command bench
``model`` (``nenlad/model_bench.py``), and none of its parameters is taken
from the macro.

===================  ==========================================  ====================================
Block                Parameters                                  Block run
===================  ==========================================  ====================================
nenlad_ladder        Ispec, n and M1's offset, fitted to the     DC sweep of VDD, peak drains held at
                     four Nagata curves against Iin. Vt from     1.6 V, PDG at 0.9 V and at 0 V. DC
                     V(TOP). Rin, tap resistance, MPD's          sweep of the peak drains at 2.8 V
                     triode conductance, drain modulation
nenlad_mirror        Ratio and output conductance as a surface   DC sweep of input current and
                     over current and output voltage, input      output voltage
                     drop
nenlad_sinks         The same for each output, and the           DC sweep of reference current and
                     reference drop                              output voltage
nenlad_pd            PDG level against VDD                       Supply ramp of the macro run
next-stage load      Output voltage against current              DC sweep of current
===================  ==========================================  ====================================

7.1 Agreement with the extracted core
-------------------------------------

The macro is ramped on the extracted core from 2.0 to 3.6 V in the same run
as the block benches, and agree_pct is the largest difference of the model
from it along the four output curves, in % of the transistor value. The
table gives the figure at each corner.

==========================================  =====  =====  ========  =======  =======  =======  ====
Parameter                                   Min    Max    Set by    Typical  Slow     Fast     Run
==========================================  =====  =====  ========  =======  =======  =======  ====
Model against extracted core (%)                   3      spec      0.46     0.59     0.32     A, H
Supply of the worst point (V)                                       2.08     2.34     3.60     A, H
Iin over 2.0 to 3.6 V (uA)                                          1.84 to  1.21 to  3.21 to  H
                                                                    3.92     2.67     6.58
==========================================  =====  =====  ========  =======  =======  =======  ====

The planted fault ``peak1_on_iref`` wires the first peak drain to IREF in
place of ISUM at the top level. Every block is unchanged, so the model keeps
the intended curve, and the macro then differs from it by 119 to 740 %, so
the row fails (run A).

.. figure:: model_vs_supply.png

   Outputs against supply at the three corners, extracted core and model,
   with the model error below (run H).

.. figure:: model_peaks.png

   The four peak currents and their sum against Iin from the model, peak
   drains at 1.6 V, with the span of Iin over 2.0 to 3.6 V shaded (run H).
   Outside the shaded spans the curves extend the fit beyond the currents
   of its block run.

7.2 Mismatch, 1000 model samples
--------------------------------

Each model sample draws every transistor unit and rhigh segment from the
kit's Pelgrom coefficients, read from its mismatch libraries, and the drawn
unit areas. A Sooch stack shares each threshold shift between its bottom
and cascode parts by their L/W (0.89 and 0.11). The kit draws rhigh about a
mean of one sigma, and the model does the same. The table compares 1000
model samples with the extracted core at typical and 3.3 V.

===========================================  ===============  ===============  ===============  ====
Figure                                       Model, 1000      Extracted, 40    Extracted, 200   Run
===========================================  ===============  ===============  ===============  ====
Sigma, IOUT1 to IOUT4 (%)                    0.655            0.611            0.644            I, E
Sigma, IOUT2 to IOUT3 (%)                    0.668            0.652            0.676            I, E
IOUT1 mean (uA)                              0.899            0.911            0.908            I, E
IOUT1 sigma (%)                              2.93             3.40             2.99             I, E
===========================================  ===============  ===============  ===============  ====

The model reads the output-to-output sigma 2 to 7 % above the extracted
samples, which is on the safe side for the matching row. Without
mismatch it gives 0.980 uA. With the rhigh draw centred on zero, the same
1000 samples give a mean IOUT1 of 0.980 uA and a sigma of 3.06 %, and the
output-to-output sigmas are unchanged.

.. figure:: mismatch_histogram.png

   IOUT1 against IOUT4 in % of the mean of four, 1000 model samples and the
   40 samples of the extracted core (run I).

7.3 Outputs against temperature
-------------------------------

The table gives the mean of the four outputs at the typical process from the
model, with the extracted core in parentheses, at three supplies. Each
temperature has its own block runs.

===========  ==================  ==================  ==================
Temperature  2.0 V (uA)          3.3 V (uA)          3.6 V (uA)
===========  ==================  ==================  ==================
-40 C        0.657 (0.660)       0.671 (0.670)       0.685 (0.682)
-15 C        0.771 (0.773)       0.768 (0.768)       0.784 (0.780)
10 C         0.904 (0.907)       0.886 (0.886)       0.901 (0.898)
27 C         1.008 (1.010)       0.980 (0.979)       0.993 (0.991)
60 C         1.241 (1.244)       1.198 (1.198)       1.208 (1.205)
90 C         1.494 (1.496)       1.448 (1.447)       1.454 (1.450)
125 C        1.844 (1.846)       1.816 (1.815)       1.815 (1.812)
===========  ==================  ==================  ==================

The agreement figure lies between 0.24 and 0.68 % at every temperature
(run J). The output rises 2.7 times from -40 to 125 C, as a constant-gm
bias with rhigh's negative temperature coefficient does.

.. figure:: output_vs_temperature.png

   Mean output against temperature at 2.0, 3.3 and 3.6 V, typical process,
   model and extracted core (run J).

7.4 Process spread through the model
------------------------------------

The table gives the output at 3.3 V and 27 C at each process corner, the
condition of the process spread row.

=========  ==========  ==============  ==============  ==================  ====
Corner     Model (uA)  Macro ramp      Function bench  Model against the   Run
                       (uA)            (uA)            function bench
=========  ==========  ==============  ==============  ==================  ====
typical    0.980       0.979           0.978           +0.17 %             H
slow       0.748       0.749           0.748           +0.03 %             H
fast       1.391       1.387           1.385           +0.37 %             H
=========  ==========  ==============  ==============  ==================  ====

7.5 Output noise spectrum
-------------------------

The model's noise is the cascade of the blocks' ``.noise`` runs at its own
operating point, S_out = G_s^2 (G_m^2 S_ladder + S_mirror) + S_sinks, with
G_m and G_s the current gains of the mirror and of one sink. Like every
noise figure here it is an estimate from ``.noise``, because ngspice devices
are silent in a transient. The PD buffer's noise on PDG is left out. The
table compares the rms noise of IOUT1 from 1 Hz to 100 kHz with the macro's
own ``.noise``.

=========  ==========  ==========  ==========
Corner     Model (nA)  Macro (nA)  Difference
=========  ==========  ==========  ==========
typical    0.336       0.333       +0.7 %
slow       0.257       0.254       +1.3 %
fast       0.560       0.557       +0.6 %
=========  ==========  ==========  ==========

.. figure:: noise_spectrum.png

   IOUT1 current noise density, macro ``.noise`` and model cascade, with
   each block's share (run K).

8 Open items
============

The items below are not built, not run or not explained.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Mirror layout and top cell
     - Not drawn. The mirror's wire loads and area and the top-level wire
       loads are estimates, and the mirror's saturation margins are judged
       on the schematic.
   * - Process corners sf and fs
     - Not run. Only tt, ss and ff and the crossings of run G were
       simulated.
   * - Model of mismatch and noise
     - The share of a threshold shift within a Sooch stack follows L/W,
       a strong-inversion rule, and the output-to-output sigma reads 5 to
       20 % above the extracted runs. The noise cascade leaves out the PD
       buffer.
   * - Gate-drain voltage of off devices
     - Up to 3.60 V in power-down at 3.6 V, on the ladder's peak devices
       (gate at VSS, drain pulled to VDD by the mirror's pull-up). The
       stress row counts gate-drain voltage only while a device conducts
       (section 5).
   * - Supply rejection
     - The output moves 49 %/V of supply ripple at 100 kHz at typical. No
       row binds it yet.
   * - Operating points through the transient fallback
     - In run A the stress bench's power-down operating point at fast and
       -40 C, and some operating points of the compliance and block_sinks
       benches, converged only through ngspice's transient fallback, after
       gmin and source stepping failed, so a node on femtoamps may not be
       fully settled there. The noise bench allows 1000 Newton iterations
       for its operating point at slow, and every run through the PD buffer
       uses a truncation-error tolerance of 1 (doc/failures.rst, entries 28
       and 30).
   * - Supply current at the fast corner
     - 23.1 uA at 3.6 V and 125 C. The specification sets its 20 uA limit
       at typical only.
   * - Output mean under mismatch
     - 0.913 uA over 200 samples against 0.982 uA without mismatch, from
       the kit's rhigh mismatch draw, whose mean is one sigma high. The
       design is unchanged.
   * - Wire resistance and layout checks
     - Extraction holds capacitance only. Antenna rules are not run, and
       density rules are not run on these cells.
