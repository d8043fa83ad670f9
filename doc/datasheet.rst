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
and draws 11.0 uA at 3.3 V and 27 C, the four outputs included. A static pin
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

Two parts keep supply ripple out of the outputs. The peak drains reach the
PMOS diode's node GATE through the NMOS cascode XMCAS, whose gate CASB is a
level referred to VSS. ISUM therefore sits 0.40 to 1.05 V above VSS over the
corners and supplies instead of riding on VDD, and the capacitance of the
peak drains no longer carries supply ripple into the mirror. The bottom
units of the output stacks take their gates from IREFF, a low-pass of IREF
through 292 kohm of rhigh (at typical) into a 4.7 pF MIM capacitor. The
filter resistor carries no DC current. The output cascodes and the
reference stack stay on IREF, the net of the n-well rings and nBuLay of the
cascodes' isolated p-wells, so that each well's junction spans its own
cascode's gate and source.

The block diagram shows the signal path from the ladder through the
peak-drain cascode and the two mirrors to the outputs. The PMOS mirror,
XMCAS and the bias of CASB form the block nenlad_mirror.

::

    VDD ──┬──────────────────────┬────────────────────────────┐
          │                      │                            │
       [MPD] PDG           PMOS mirror ──► IREF           next stage
          │                      │ GATE      │                │
         Rin             CASB ──[XMCAS]      ▼                │
          │                      │      nenlad_sinks ──► IOUT1..IOUT4
    TOP ──┤ gate M1              │ ISUM  (IREF ─ RC ─► IREFF)
         R1                      │
    T1  ──┼── M2 ────────────────┤
         R2                      │
    T2  ──┼── M3 ────────────────┤   nenlad_ladder
         R3                      │
    T3  ──┼── M4 ────────────────┤
         R4                      │
    FOOT ─┴── M5 ────────────────┘
      drain M1, source VSS

    PD ──► nenlad_pd ──► PDG (MPD, XMPS), PDB (mirror pull-up), PDN (pull-downs)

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
       power-down. It also holds the peak-drain cascode XMCAS (sg13_hv
       NMOS, 4/2 um) and its bias, a diode XMCB of 1/40 um fed from VDD
       through nine rhigh segments of 50 um (1.46 Mohm) and the PMOS switch
       XMPS. PDG turns the switch off in power-down together with the input
       branch.
     - drawn
   * - nenlad_sinks
     - Sooch-stacked reference and four sinks. Each stack has two bottom
       units of 7/28 um and two cascode units of 10/5 um, which sit in an
       isolated p-well with their bodies on their sources. The bottom units
       of the output stacks take their gates from IREFF, the node behind two
       rhigh segments of 45 um and a 56 by 56 um cap_cmim over the array, and
       every cascode takes its gate from IREF. One gate pull-down on IREF and
       one on IREFF serve power-down.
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
3.6 V at -40 and 125 C). While PD passes between the rails the supply
current rises above its enabled value, by up to 1.8 uA at typical
(section 4.3).

Over the supply and temperature range, M1 to M5, the peak-drain cascode,
the PMOS output cascode and the sink cascodes keep at least 0.075 V of Vds
above Vdsat, against the 0.05 V required (M1, ff MOS with rhigh wcs, 3.6 V,
125 C, run C on the schematic). The peak-drain cascode keeps at least
0.43 V (ss MOS with rhigh bcs, 2.0 V, 125 C).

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
listed below. Runs A to D were started on 2026-12-26 and the others on
2026-12-25. In the extracted core the four blocks are simulated from their
extracted layouts (Magic, capacitance only), with estimated wire loads
between the blocks. Run D adds the kit's junction diodes of the sinks'
isolated p-wells at their drawn sizes, which Magic does not extract and
every other run leaves out (README, section 3).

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
       ``signoff/nenlad_mirror.toml``, ``signoff/nenlad_sinks.toml`` and
       ``signoff/nenlad_pd.toml``
     - one extracted block, alone on its block testbench
   * - C
     - ``make test``, configuration ``signoff/nenlad_schematic.toml``
     - schematic
   * - D
     - ``make test``, configuration ``signoff/nenlad_wells.toml``
     - extracted core with the sinks' isolated p-well junctions
   * - E
     - ``make mismatch``, 200 samples at typical, seeds 1 to 200
     - extracted core, earlier design
   * - G
     - ``make crossings``, five crossings of MOS, passives, supply and
       temperature
     - schematic, earlier design
   * - H
     - ``make model-plots`` and ``make model-process``, the model bench of
       run A at each corner with its block runs
     - model and extracted core, earlier design
   * - I
     - ``make model-mismatch``, 1000 model samples (seed 20261225) and the
       matching bench at 40 samples, seeds 1 to 40
     - model and extracted core, earlier design
   * - J
     - ``make model-temperature``, the model bench at seven temperatures,
       typical process
     - model and extracted core, earlier design
   * - K
     - ``make noise-record``, the block ``.noise`` runs and the macro's
       ``.noise`` at each corner
     - model and extracted core, earlier design
   * - L
     - ``signoff sim signoff/nenlad.toml supply_rejection``
     - extracted core, earlier design

Runs A to D were made on the present design. Runs E and G to L were made
on the earlier design of commit abf279d, before the peak-drain cascode and
the gate-line filter were added, and were not repeated. In their extracted
core the mirror was simulated from its schematic, because it was not yet
drawn. Every section that quotes them says so.

A limit set by the specification is marked "spec". The sign-off limits file
adds the output at every corner ("sign-off"), and the design review adds the
rows marked "project". A stretch limit gates nothing.

4.1 Nominal output
------------------

The table gives the output current after power-up and a power-down cycle,
and the systematic error of the mirror and of the sinks on their block
testbenches. All four outputs read the same to the digits shown.

==========================================  =====  =====  ========  =======  =====  =====  ====
Parameter                                   Min    Max    Set by    Typical  Slow   Fast   Run
==========================================  =====  =====  ========  =======  =====  =====  ====
Output at 3.3 V and 27 C, untrimmed (uA)    0.95   1.05   spec      0.970                  A
Output at the corner (uA)                   0.2    5.0    sign-off  0.970    0.503  2.562  A
Mirror copy against input, worst (%)        -2     2      project   0.16     0.04   0.31   B
Sink against IREF, worst output (%)                2      project   0.23     0.03   0.25   B
==========================================  =====  =====  ========  =======  =====  =====  ====

The mirror row compares the copy with the input current at 0.5, 1 and
3 uA. At typical the three currents give 0.165, 0.149 and 0.118 %, at slow
0.043, 0.030 and 0.002 % and at fast 0.308, 0.238 and 0.167 %.

4.2 Line regulation
-------------------

The table gives the change of each output as VDD moves from 2.0 to 3.6 V at
the corner's process and temperature, with the two budget rows behind it.

==========================================  =====  =====  ========  =======  =====  =====  ====
Parameter                                   Min    Max    Set by    Typical  Slow   Fast   Run
==========================================  =====  =====  ========  =======  =====  =====  ====
Output, peak to peak (%)                           10     spec      3.95     3.57   2.27   A
Peak sum of the ladder, peak to peak (%)           8      project   4.18     3.30   2.43   B
Peak sum, ISUM node from 0.3 to 1.2 V (%)          1      project   0.60     0.73   0.48   A
==========================================  =====  =====  ========  =======  =====  =====  ====

The last row sweeps the peak drains over their travel. As VDD moves from
2.0 to 3.6 V the ISUM node moves from 0.40 to 0.66 V at slow, from 0.47 to
0.80 V at typical and from 0.58 to 1.05 V at fast (run A). At the five
crossings of run G, on the earlier design, the worst line regulation was
4.31 % (ff MOS with wcs passives, -40 C). The curves below show the first
output over the supply at each corner.

.. figure:: output_vs_supply.png

   IOUT1 against VDD at the three corners, schematic netlist
   (``make plots``, 2026-12-26).

4.3 Supply current
------------------

The table gives the supply current with the four outputs loaded and their
currents included.

==========================================  =====  =====  ========  =======  =====  =====  ====
Parameter                                   Min    Max    Set by    Typical  Slow   Fast   Run
==========================================  =====  =====  ========  =======  =====  =====  ====
Supply current at the corner (uA)                  20     spec      10.97    4.61   24.79  A
Supply current at 3.3 V and 27 C (uA)                               10.97    8.57   15.02  A
Supply current with PD high (nA)                   100    project   4.61     0.18   26.7   A
Largest supply current, PD ramped (uA)             30     project   12.78    4.74   25.67  A
==========================================  =====  =====  ========  =======  =====  =====  ====

In the last row PD ramps from 0 to VDD and back in 1 ms each way. The
largest current lies 1.81, 0.13 and 0.88 uA above the enabled current at
typical, slow and fast. At typical it is reached on the rising ramp, at a PD
of about 1.2 V.

The specification sets the 20 uA limit at the typical corner only. At the
fast corner, 3.6 V and 125 C, the macro draws 24.8 uA, of which the four
outputs take 10.2 uA and the PD buffer's clamp about 1 uA, which returns
through the PD pin. The bias of the peak-drain cascode draws about 1.3 uA at
typical and 0.4 to 2.6 uA over the corners. With PD high the PD buffer's
bias stack takes most of the current at the fast corner, because the switch
XMPS cuts the cascode bias.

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
slow, 2.0 V      125 C        0.157       1           spec      A
slow, 3.6 V      -40 C        0.656       1           project   A
slow, 3.6 V      125 C        0.359       1           project   A
typical, 3.3 V   -40 C        0.532       1           project   A
typical, 3.3 V   125 C        0.287       1           project   A
fast, 3.6 V      -40 C        0.601       1           project   A
fast, 3.6 V      125 C        0.344       1           project   A
===============  ===========  ==========  ==========  ========  ====

On their block testbench (run B) the sinks alone shift at most 0.275 % to
2.0 V and 0.592 % to 3.6 V, both at fast and -40 C, over every process
corner at -40 and 125 C. A replica of each output's two cascode units,
biased as the output at 3.6 V, carries 28.6 to 82.7 nA of impact-ionisation
body current at the slow and fast corners (run A). With the bodies on VSS
that current would add to the output, as it did before the wells (4.2 % at
slow, 3.6 V).

4.5 Matching
------------

The output-to-output error is the difference of two outputs over the mean
of all four. The table gives its spread at the typical corner.

==========================================  =====  =====  ========  ==============  ====
Parameter                                   Min    Max    Set by    Typical         Run
==========================================  =====  =====  ========  ==============  ====
Sigma, IOUT1 to IOUT4, 40 samples (%)              1.5    spec      0.28            A
Sigma, IOUT2 to IOUT3, 40 samples (%)              1.5    project   0.42            A
==========================================  =====  =====  ========  ==============  ====

On the earlier design, with bottom units of 7/14 um, the same 40 samples
gave 0.61 and 0.65 %. The 200 samples of run E were drawn on that design
and not repeated. Their figures are given below.

==========================================  ==============  ====
Earlier design, 200 samples                 Typical         Run
==========================================  ==============  ====
Sigma, IOUT1 to IOUT4 (%)                   0.64            E
Sigma, IOUT2 to IOUT3 (%)                   0.68            E
Range, IOUT1 to IOUT4 (%)                   -1.56 to 1.75   E
Range, IOUT2 to IOUT3 (%)                   -1.53 to 2.08   E
IOUT1 mean (uA)                             0.908           E
IOUT1 sigma (nA)                            27.1            E
==========================================  ==============  ====

Under mismatch the four outputs move together, and their mean lies below
the output read without mismatch. On the earlier design it was 0.908 uA
over 200 samples against 0.978 uA. The kit's mismatch library draws every
rhigh segment with a mean of one sigma, not zero (6.2 % for a 0.5 by
1.39 um segment), so every segment of a mismatch run reads high, and the
output, which falls as R rises, falls with it. The model shows the size of
that offset. With the kit's draw its 1000 samples have a mean IOUT1 of
0.899 uA, and with the same draw centred on zero 0.980 uA, the model's own
output without mismatch (run I, earlier design). The offset of about 8 % is
the kit's and not a property of the circuit, and the nominal corners do not
carry it (doc/failures.rst, entry 18). The output-to-output errors do not
change with it.

4.6 Start-up
------------

The supply ramps from 0 V to the corner's VDD in 10 us through 10 ohm. The
table gives the settling of the outputs and the wake-up of the PD buffer,
whose figure comes from block_pd on its extracted layout.

==========================================  =====  =====  ========  =======  =======  =======  ====
Parameter                                   Min    Max    Set by    Typical  Slow     Fast     Run
==========================================  =====  =====  ========  =======  =======  =======  ====
Output error, 50 us after the ramp (%)             2      spec      3.1e-3   1.04     8.7e-5   A
The same, with the well junctions (%)              2      spec      4.4e-3   1.54     7.9e-5   D
Final value drift, 250 to 300 us (%)               0.2    project   0        1.2e-4   0        A
PD buffer wake-up (us)                             5      project   0.422    3.29     0.263    A
==========================================  =====  =====  ========  =======  =======  =======  ====

The output error is the largest distance of any output from its final value
between 50 us after the ramp and the end of the run at 300 us. The final value
is the mean of 250 to 300 us. The wake-up runs from the fall of PD until the
slowest PD buffer output is 90 % of the way to its enabled level.

The slow figure is the tail of the gate-line filter. At slow, where rhigh
reads 44 % above typical, the mirror's 0.5 uA charges the gates of the
reference and output stacks, the MIM and the well junctions, and IREFF then
settles through the filter resistor. The same pole sets the rejection of the
ladder's ripple (section 4.10), so the 4.7 pF MIM is sized between the two
rows at slow (doc/failures.rst, entries 37 and 42). Each well's junction
spans its cascode's gate and source on IREF, and the junctions add
0.50 % at slow. The testbench limits its step to 0.25 us, because
coarser steps read the tail low (doc/failures.rst, entry 40). A planted copy
with 50 pF more on IREF reads 100 % at slow and fails the start-up row
(run A).

4.7 Output noise
----------------

The table gives the output current noise from 1 Hz to 100 kHz, the larger
of IOUT1 and IOUT4. It is an estimate from ``.noise`` about the operating
point, because ngspice devices are silent in a transient. The operating
point is checked against a transient settled from zero.

==========================================  =====  =====  ========  =======  =======  =======  ====
Parameter                                   Min    Max    Set by    Typical  Slow     Fast     Run
==========================================  =====  =====  ========  =======  =======  =======  ====
Output noise, 1 Hz to 100 kHz (nA rms)             1      stretch   0.26     0.18     0.49     A
Operating point against transient (%)              1      project   4.1e-4   6.9e-3   8.6e-6   A
==========================================  =====  =====  ========  =======  =======  =======  ====

4.8 Temperature drift
---------------------

The table gives the output change from -40 to 125 C over its value at 25 C,
with VDD at 3.3 V and the corner's MOS and passives. The row is reported and
not bound.

==========================================  =====  =====  ========  =======  =======  =======  ====
Parameter                                   Min    Max    Set by    Typical  Slow     Fast     Run
==========================================  =====  =====  ========  =======  =======  =======  ====
Output change, -40 to 125 C (%)                           stretch   +118.9   +118.5   +120.4   A
==========================================  =====  =====  ========  =======  =======  =======  ====

4.9 Process spread
------------------

The table gives the output at 3.3 V and 27 C at each corner's MOS and
passives.

==========================================  =====  =====  ========  =======  =======  =======  ====
Parameter                                   Min    Max    Set by    Typical  Slow     Fast     Run
==========================================  =====  =====  ========  =======  =======  =======  ====
Output at 3.3 V and 27 C (uA)               0.65   1.40   stretch   0.970    0.742    1.375    A
==========================================  =====  =====  ========  =======  =======  =======  ====

With the passives crossed against the MOS (run G, schematic, earlier
design) the output at 3.3 V and 27 C spanned 0.715 uA (ff MOS with wcs
passives) to 1.459 uA (ss MOS with bcs passives). The second lies above the
stretch window. The crossings were not repeated on the present design.

4.10 Supply rejection
---------------------

The supply rejection is the output current ripple per volt of supply
ripple, in % of the output's DC value, into the next-stage load. The
testbench drives a 1 V AC source on the supply through 10 ohm with PD low,
settles the macro with a transient from zero and then runs an AC analysis
from 10 Hz to 10 MHz about the operating point. The row takes the largest
ripple of any output from 10 Hz to 1 MHz. The table gives it at each corner,
with the check of the operating point against the settled transient.

==========================================  =====  =====  ========  =======  =======  =======  ====
Parameter                                   Min    Max    Set by    Typical  Slow     Fast     Run
==========================================  =====  =====  ========  =======  =======  =======  ====
Largest ripple, 10 Hz to 1 MHz (%/V)               20     project   10.97    18.09    9.35     A
The same, with the well junctions (%/V)            20     project   10.76    17.40    9.20     D
Operating point against transient (%)              1      project   4.1e-4   6.9e-3   8.6e-6   A
The same, with the well junctions (%)              1      project   3.9e-4   7.0e-3   1.2e-4   D
==========================================  =====  =====  ========  =======  =======  =======  ====

The next table gives the ripple of IOUT1 in %/V at single frequencies. The
last line is the slow corner with the well junctions. The 10 MHz column
lies outside the row and is given for information.

=========  =======  =======  =======  =======  =======  =======  =======  =======  ====
Corner     10 Hz    1 kHz    10 kHz   32 kHz   100 kHz  316 kHz  1 MHz    10 MHz   Run
=========  =======  =======  =======  =======  =======  =======  =======  =======  ====
typical    1.96     1.98     3.38     7.18     10.42    7.60     8.41     61.8     A
slow       7.75     7.78     9.81     14.99    17.65    3.43     18.02    113.4    A
fast       1.32     1.33     2.07     4.74     8.60     8.06     2.41     26.0     A
slow       7.75     7.78     9.81     14.91    17.39    2.96     16.38    104.8    D
=========  =======  =======  =======  =======  =======  =======  =======  =======  ====

Up to 1 kHz the ripple is the slope of the output over the supply. From
10 kHz to about 100 kHz it rises with the ladder's own response, in which
the tap currents stop cancelling once the gate of FOOT lags, and the
gate-line filter rolls it off above its pole. Towards 1 MHz the ripple is
mostly the current of the output cascodes' gate-drain capacitance, as each
output rides on VDD through its load. The cascodes' gates sit on IREF and
not on the filtered line, so at slow the 1 MHz point is the largest of the
band, and the well junctions, which add capacitance on IREF, lower it.

Before the peak-drain cascode and the gate-line filter were added, the
output moved 49.6 %/V at 100 kHz and 90.3 %/V at its peak at typical, and
108.6 %/V at 100 kHz and 132 %/V at its peak at slow (run L). The PMOS
diode's node then rode on VDD and carried the drains of M2 to M5, so their
capacitive current was copied to IREF (doc/failures.rst, entries 32 to 37).
The figure compares the two designs on the schematic netlists, where the
present design peaks at 9.6, 18.9 and 8.3 %/V at typical, slow and fast.

.. figure:: supply_rejection.png

   IOUT1 ripple per volt of supply at the three corners, schematic
   netlists, present design solid and the design of commit abf279d dashed
   (``make plots``, 2026-12-26).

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
which are the gate levels of the supply switches MPD and XMPS and of the
three pull-downs.

The table gives the largest gate voltage at VDD = 3.6 V. The stress row
counts gate-source voltage always and gate-drain voltage while the device
conducts, and judges both PD states at their DC operating points with no
device excluded. The edge row counts both pairs of every device of the PD
buffer and its loads during PD edges of 1 us and 1 ms and the 100 us after
each.

==========================================  =====  =====  ========  =======  =======  =======  ====
Parameter                                   Min    Max    Set by    Typical  Slow     Fast     Run
==========================================  =====  =====  ========  =======  =======  =======  ====
Every device, both PD states, -40 C (V)            3.3    project   2.92     2.89     2.95     A
Every device, both PD states, 125 C (V)            3.3    project   3.09     3.06     3.12     A
PD buffer through PD edges, -40 C (V)              3.3    project   2.92     2.90     2.95     A
PD buffer through PD edges, 125 C (V)              3.3    project   3.09     3.06     3.12     A
==========================================  =====  =====  ========  =======  =======  =======  ====

The worst device is the cascode XMNC of the PDB stage in power-down, its
gate on BIAS_HIGH. Counted over every pair of every device, the PD buffer
alone stays within 3.12 V in both states at the three corners, -40, 27 and
125 C (operating points of the block at 2.0 and 3.6 V). On the earlier
design the same count over the whole macro read 3.60 V in power-down, on
the gate-drain pairs of devices that are off. The ladder's peak devices held
their gates at VSS while the mirror's pull-up took their drains to VDD. That
count was not repeated on the present design. There the peak drains sit
behind XMCAS, whose gate CASB falls towards VSS once XMPS is off while the
pull-up takes its drain GATE to VDD, so the netlist puts the same pair on
XMCAS. That case lies outside the rows and stays open (section 8).

6 Area
======

Every block is drawn. Each passes the kit's DRC with no error and matches
its schematic in LVS, and its area is the figure ``CELL.area_um2`` that
signoff reports in run B. The device area of a netlist is the sum over all
MOS of W times L plus its source and drain areas (``as`` and ``ad``), with
rhigh segments counted at W times L. The MIM capacitor of the sinks lies
over the array and is not counted.

The table gives the area of each block and the total.

===============  =================  =============  ================
Block            Device area (um2)  Area (um2)     Source
===============  =================  =============  ================
nenlad_ladder    12,776             25,192         drawn, run B
nenlad_mirror    967                3,280          drawn, run B
nenlad_sinks     2,626              7,947          drawn, run B
nenlad_pd        555                7,457          drawn, run B
Total                               43,876         0.044 mm2
===============  =================  =============  ================

The PD buffer takes 13 times its device area. Its rows are as long as the
150 um segments of the pull-up line and the 50 to 100 um bias devices, and
the switching devices fill only their east ends. The total leaves out the
top-level wiring between the blocks.

The drawn blocks also meet the project's own layout rules. The table gives
the largest distance from N+ active outside an n-well to a substrate tie
(LU.b), the smallest margin to the wide-metal spacing rules of Metal1 to
Metal5 and TopMetal2, and the extracted wiring capacitance (run B).

===============  ===========  ===========  ===========  ====
Block            LU.b (um)    Wide-metal   Wiring (fF)  Run
                              margin (um)
===============  ===========  ===========  ===========  ====
Limit            at most 20   at least 0
nenlad_ladder    16.7         1.06         2,339        B
nenlad_mirror    5.63         2.0          189.5        B
nenlad_sinks     15.8         1.27         448.1        B
nenlad_pd        8.23         2.0          250.5        B
===============  ===========  ===========  ===========  ====

The mirror places its PMOS stacks in two common-centroid rows (ABBA in the
bottom row, ABBAABBA in the cascode row) with a dummy at each end, inside an
n-well with an hv n-tap ring. The NMOS devices and the bias resistor sit in
a substrate-tie ring below it. The sinks carry the filter's cap_cmim over
their array. In the redrawn sinks LVS still finds the planted fault
``reference_diode_open``, in which the diode strap of the reference
cascodes is left out. The drawn blocks are shown below.

.. figure:: nenlad_ladder.png

   nenlad_ladder as drawn (``make layout-plots``, 2026-12-25).

.. figure:: nenlad_mirror.png

   nenlad_mirror as drawn (``make layout-plots``, 2026-12-25).

.. figure:: nenlad_sinks.png

   nenlad_sinks as drawn (``make layout-plots``, 2026-12-26).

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
                     four Nagata curves against Iin. Vt from     0.8 V, PDG at 0.9 V and at 0 V. DC
                     V(TOP). Rin, tap resistance, MPD's          sweep of the peak drains at 2.8 V
                     triode conductance, drain modulation
nenlad_mirror        Ratio and output conductance as a surface   DC sweep of input current and
                     over current and output voltage, drop to    output voltage. DC sweep of VDD at
                     GATE, level of ISUM against current and     1 uA
                     supply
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
table gives the figure at each corner, with the range of Iin that the
ladder's block run covers.

==========================================  =====  =====  ========  =======  =======  =======  ====
Parameter                                   Min    Max    Set by    Typical  Slow     Fast     Run
==========================================  =====  =====  ========  =======  =======  =======  ====
Model against extracted core (%)                   3      spec      0.45     0.52     0.30     A
Supply of the worst point (V)                                       2.08     2.10     3.60     A
Iin over 2.0 to 3.6 V (uA)                                          1.84 to  1.21 to  3.21 to  A
                                                                    3.92     2.67     6.58
==========================================  =====  =====  ========  =======  =======  =======  ====

The planted fault ``peak1_on_iref`` wires the first peak drain to IREF in
place of ISUM at the top level. Every block is unchanged, so the model keeps
the intended curve, and the macro then differs from it by 121 to 775 %, so
the row fails (run A).

.. figure:: model_vs_supply.png

   Outputs against supply at the three corners, extracted core and model,
   with the model error below (run H, earlier design).

.. figure:: model_peaks.png

   The four peak currents and their sum against Iin from the model, peak
   drains at 1.6 V, with the span of Iin over 2.0 to 3.6 V shaded (run H,
   earlier design).
   Outside the shaded spans the curves extend the fit beyond the currents
   of its block run.

7.2 Mismatch, 1000 model samples
--------------------------------

Each model sample draws every transistor unit and rhigh segment from the
kit's Pelgrom coefficients, read from its mismatch libraries, and the drawn
unit areas. A Sooch stack shares each threshold shift between its bottom
and cascode parts by their L/W (0.89 and 0.11). The kit draws rhigh about a
mean of one sigma, and the model does the same. The table compares 1000
model samples with the extracted core at typical and 3.3 V, both on the
earlier design. Runs I and E were not repeated.

===========================================  ===============  ===============  ===============  ====
Figure                                       Model, 1000      Extracted, 40    Extracted, 200   Run
===========================================  ===============  ===============  ===============  ====
Sigma, IOUT1 to IOUT4 (%)                    0.655            0.611            0.644            I, E
Sigma, IOUT2 to IOUT3 (%)                    0.668            0.652            0.676            I, E
IOUT1 mean (uA)                              0.899            0.911            0.908            I, E
IOUT1 sigma (%)                              2.93             3.40             2.99             I, E
===========================================  ===============  ===============  ===============  ====

The model reads the output-to-output sigma from 1 % below to 7 % above the
extracted samples. Without mismatch it gives 0.980 uA. With the rhigh draw
centred on zero, the same 1000 samples give a mean IOUT1 of 0.980 uA and a
sigma of 3.06 %, and the output-to-output sigmas are unchanged.

.. figure:: mismatch_histogram.png

   IOUT1 against IOUT4 in % of the mean of four, 1000 model samples and the
   40 samples of the extracted core (run I, earlier design).

7.3 Outputs against temperature
-------------------------------

The table gives the mean of the four outputs at the typical process from the
model, with the extracted core in parentheses, at three supplies, on the
earlier design (run J, not repeated). Each temperature has its own block
runs.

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
   model and extracted core (run J, earlier design).

7.4 Process spread through the model
------------------------------------

The table gives the output at 3.3 V and 27 C at each process corner, the
condition of the process spread row, on the earlier design (run H, not
repeated). On the present design the function bench reads 0.970, 0.742 and
1.375 uA (section 4.9).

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
own ``.noise``, both on the earlier design (run K, not repeated).

=========  ==========  ==========  ==========
Corner     Model (nA)  Macro (nA)  Difference
=========  ==========  ==========  ==========
typical    0.336       0.333       +0.7 %
slow       0.257       0.254       +1.3 %
fast       0.560       0.557       +0.6 %
=========  ==========  ==========  ==========

On the present design the macro's ``.noise`` gives 0.26, 0.18 and 0.49 nA
at typical, slow and fast (run A, section 4.7).

.. figure:: noise_spectrum.png

   IOUT1 current noise density, macro ``.noise`` and model cascade, with
   each block's share (run K, earlier design).

8 Open items
============

The items below are not built, not run or not explained.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Isolated p-well junctions
     - The sinks' schematic leaves them out, because signoff's LVS takes no
       isolbox in a schematic (signoff/pending, row isolbox_lvs), and Magic
       does not extract them. Run D carries them, as the kit's dpwdnw and
       ddnwpsub at the drawn sizes, for start-up, supply rejection and the
       output at each corner. Runs A to C and E to L leave them out. Their
       nBuLay leaks about 2 nA from IREF at 125 C in the kit's model, and
       the output at fast reads 2.560 uA with them against 2.562 uA without
       (runs D and A).
   * - Top cell
     - Not drawn. The wire loads between the blocks are estimates, and the
       macro is not checked by DRC or LVS as one cell. The saturation
       margins are judged on the schematic (run C).
   * - Records of the earlier design
     - The crossings (run G, ``make crossings``, doc/crossings.rst), the
       model records (runs H to K, ``make model-plots``,
       ``make model-process``, ``make model-mismatch``,
       ``make model-temperature`` and ``make noise-record``) and the
       200-sample mismatch run (run E, ``make mismatch``) were not
       repeated after the peak-drain cascode and the gate-line filter were
       added. Their figures describe the design of commit abf279d.
   * - Process corners sf and fs
     - Not run. Only tt, ss and ff and the crossings of run G were
       simulated.
   * - Model of mismatch and noise
     - The share of a threshold shift within a Sooch stack follows L/W,
       a strong-inversion rule (section 7.2). The noise cascade leaves out
       the PD buffer.
   * - Gate-drain voltage of off devices
     - Up to 3.60 V in power-down at 3.6 V on the earlier design, on the
       ladder's peak devices (gate at VSS, drain pulled to VDD by the
       mirror's pull-up). On the present design the netlist puts the same
       pair on XMCAS, which was not simulated. The stress row counts
       gate-drain voltage only while a device conducts (section 5).
   * - Node shunt and operating points
     - The configuration of run A places a 1e16 ohm shunt on every node
       (``rshunt``, 0.36 fA at 3.6 V). Without it the operating points at
       slow and -40 C failed or fell back to transient for 30 minutes, and
       a shunt of 1e15 ohm or less moved the PD buffer's femtoamp levels.
       The noise and supply-rejection benches allow 1000 Newton iterations
       for their operating points, and every run through the PD buffer
       uses a truncation-error tolerance of 1 (doc/failures.rst, entries
       28, 30 and 38). Even so, in run A the stress bench's power-down
       operating points at -40 C, at all three corners, and the compliance
       bench's operating point at fast and -40 C converged only through
       ngspice's transient fallback, after gmin and source stepping
       failed, so a node on femtoamps may not be fully settled there. The
       block_sinks bench of run B, which carries no shunt, did the same at
       -40 C and at slow. Run D also sets a charge tolerance of 1e-16 C,
       without which its transients at slow stopped on "timestep too
       small" (doc/failures.rst, entry 41).
   * - Supply current at the fast corner
     - 24.8 uA at 3.6 V and 125 C (run A). The specification sets its
       20 uA limit at typical only.
   * - Output mean under mismatch
     - IOUT1 averaged 0.908 uA over 200 samples against 0.978 uA without
       mismatch on the earlier design (run E), from the kit's rhigh
       mismatch draw, whose mean is one sigma high. No design change
       addresses it, because the offset is the kit's.
   * - Wire resistance and layout checks
     - Extraction holds capacitance only. Antenna rules are not run, and
       density rules are not run on these cells.
