.. ----------------------------------------------------------------------------
.. failures.rst  Design failures met while building NENLAD
.. ----------------------------------------------------------------------------

======================
NENLAD design failures
======================

Each entry gives the failing case, its cause and the fix. Figures come from
the runs named in each entry.

1 Input device near weak inversion
==================================

The first cut of the sizing script (``python3 -m nenlad.sizing`` with M1 at
W/L of 10) put M1 at an inversion coefficient of about 2, where VGS1 is only
0.63 V at 4 uA (tapped-ladder sweep in ngspice, typical). With a 39 kohm
ladder FOOT fell below 0.25 V for Iin above about 8 uA, so M1 left saturation
inside the input span. M1 was reduced to W/L of 2 (IC near 8), which held
FOOT at 0.29 V or more over every case of the ladder refinement. Entry 7 set
the final W/L of 3.

2 Square-law span and peak spacing
==================================

The square-law first cut places four peaks for a 16-times span. In ngspice the
resistor corner cancels between Rin and the ladder once the devices are in
moderate inversion, so the input moves only about 4.6 times against the peaks
over the three corners. The 16-times span also reaches Iin values at which M1
leaves saturation (about 8 times the lowest peak). A fit on the ngspice
supply sweeps alone then spaced the peaks 3.3, 5.1 and 1.9 apart, against the
step of 2.6 to 3.0. The refinement (``tools/refine_ladder.py``) now fits the
heights and the ladder on the supply sweeps of eight corners and crossings
with the step held between 2.6 and 3.0. The final fit of entry 7 gives steps
of 3.00, 2.62 and 2.68 at a worst fitted ripple of 2.61%.

3 Drain modulation of the peak devices
======================================

With L of 10 um the peak sum moved 2.1% at the slow corner as the ISUM node
swept from 0.8 to 2.4 V (ladder_drain bench), against a budget of 1%. DIBL
and channel-length modulation together exceed the DIBL-only estimate at the
gm/I of about 25 /V that the peak devices have at -40 C. M1 to M5 were
lengthened to 30 um at the same W/L, which gives 0.75% at slow.

4 Noise bench operating point
=============================

The first noise deck ramped its supply with a PWL source, whose DC value is
its value at t = 0, so the operating point for .noise had VDD at 0 V. ngspice
also refused the analysis because the input source had no AC value. The deck
now holds VDD as a DC source with AC 1, settles the circuit in a transient
from zero (uic), and prints op_error_pct, the operating point against the
settled output, under the noise_operating_point row.

5 Two-diode level limits in the PD buffer
=========================================

The first PD buffer limited each level with two diode-connected devices in
series. At ss, 2.0 V and -40 C the pair needs about two thresholds to carry
any edge current, so ENN reached only 0.45 V and PDG stayed at VDD after
wake-up, which held MPD off. Wider diodes cured that but gave MPD 3.40 V of
gate-source voltage at ff and 125 C. Each limited level now comes from one
diode-connected device of the opposite type with its body on the far rail,
whose body effect makes the drop largest at 3.6 V (PD buffer block bench at
eight corners).

6 Stress sampled in a transient
===============================

The first stress bench sampled both PD states 190 us into a transient. At
-40 C the diode-limited levels are still creeping then (ENN 2.92 V at 200 us
against 3.04 V at DC, ff, 3.6 V), so the figure read low. Both states are
static for years, so the bench now judges each at its DC operating point and
holds the enabled one against a transient settled from zero
(stress_operating_point row).

7 M1 at the edge of saturation at 3.6 V and 125 C
=================================================

The first refinement bounded FOOT at 0.25 V as a stand-in for M1's
saturation. The headroom bench then read Vds less Vdsat of M1 as 10 mV at
fast, 3.6 V and 125 C, and 39 mV at typical, 3.6 V and 125 C, against the
50 mV of the stack budget, because Vdsat of M1 reaches about 0.3 V at 7.5 uA
and 125 C. The refinement now holds M1's own margin (PSP vdss) at 80 mV or
more over every case of its supply sweeps. With the step rule this left the
highest peak above the whole operating span, and the fit dropped M2 to zero
width, so every peak is now also held to at least 15% of the typical sum.

8 Sweep starting in the off state
=================================

One run of the compliance bench, a DC sweep over four copies of the macro,
read 101% at slow and -40 C. Its first point converged after gmin stepping to
a solution with every output off, and the sweep recovered only at the next
point. The diode-limited nodes of the PD buffer carry only leakage, which
leaves the DC solution poorly conditioned. linereg, compliance, ladder_drain
and tempco now power up in a transient and then ramp slowly (tempco runs one
transient per temperature), so no figure rests on a first DC point.

9 Long input devices of the PD buffer
=====================================

With PD held between the rails the first input stage drew up to 465 uA at
fast (pd_sweep bench), nearly all of it crowbar current. The first fix made
only the PDB pull-down (0.3/60 um) and the ENN pull-up (0.3/20 um) long. The
peak fell to 23.8 uA at fast, but the PDB stage then switched near
one PMOS threshold below VDD and the ENN stage near Vtn. Between those
points both sides of the output stage were off and PDG and PDN floated on
leakage. A copy of the pd_sweep bench that also saved the buffer nodes
showed the supply current at fast already down from 22.7 to 20.6 uA with PD
at 0.2 VDD, so a valid low level no longer held the macro fully on.

The second version made all four input devices long, ratioed for switch
points near 0.57 and 0.46 VDD. The diodes then carried far less leakage, so
at fast, 3.6 V and 125 C ENN rose from 2.99 to 3.19 V and PDB fell from 0.91
to 0.83 V (stress bench), and the stress figure there rose from 2.99 to
3.19 V. An always-off short device on PDB and on ENN brought every level and
stress figure back. The switch points were then moved apart to 0.6 and
0.45 VDD, which took the peak at fast from 26.1 to 24.1 uA.

That version failed noise_operating_point at slow in ``signoff run`` (100.3%
against 1%). Plain Newton, gmin stepping and source stepping all failed, and
ngspice's pseudo-transient stopped with the outputs off. PDB_FOOT and
ENN_HEAD were left with only the leakage of the long devices, and whether the
operating point converged flipped with a change of about 10% in one device
length. Each of the four long devices now has a short always-off twin, so
every node of the input stage leaks as it did with short devices. The
operating point converges by dynamic gmin stepping as before, at every length
tried.

10 Ladder refit to whole units
==============================

The continuous refinement (``tools/refine_ladder.py``, M1 at W/L of 3 with
the ff MOS, rhigh wcs and 125 C case added) gave R'1 to R'4 in the ratios
1.85, 1.85 and 1.92 at a worst fitted ripple of 4.56%. No small set of
whole rhigh segments holds those ratios. The closest set of 15 segments
(2, 2, 4 and 7 of 1.39 um) gives 2.0, 2.0 and 1.88, so the peak steps came
out at 3.08, 2.91 and 2.45 against the planned 2.6 to 3.0. The worst ripple
is what the line regulation needs, so the refit holds that instead, with
the unit counts of M1 to M5 searched about the continuous widths.

A first search that allowed an odd count to M2 alone, so that only M2 would
sit at the array centre, settled at 7.24% (M1 8 units, M2 to M5 1, 2, 2 and
16). The best counts of any parity were M1 7 and M2 to M5 1, 2, 2 and 14 at
4.53%, and splitting every unit in two keeps those widths with every count
even. The final ladder has 14, 2, 4, 4 and 28 units of 7.912 um at a worst
fitted ripple of 4.73% (ff MOS, rhigh wcs, 125 C) and an M1 margin of at
least 75 mV over the refinement cases.

11 Rule script refused as a command bench
=========================================

The first command bench of ``nenlad.rules`` read only the GDS, and
``signoff run signoff/nenlad_sinks.toml`` gave no figure, because the
command never read ``$SIGNOFF_NETLIST``. A figure of a layout that was not
the one extracted would indeed be worthless, so the script now takes the
extracted netlist with ``--netlist`` and fails unless the netlist holds the
cell and one MOS for every gate of the layout.

12 Stress read on an extracted netlist
======================================

With the sinks drawn, the stress bench read 3.56 V at fast and 125 C in
power-down against 2.99 V on the schematic. Magic names drain and source
by geometry, so in the units turned half a circle the named source was the
output at about 3.5 V while the gate line sat at VSS, and ``nenlad.stress``
counted that as gate-source voltage. The measure now takes the source of an
NMOS as its lower channel terminal and that of a PMOS as its higher one
(``tests/test_stress.py``, case with drain and source named swapped).

13 One bench run twice at once
==============================

Three ``signoff sim`` runs of the linereg bench at three corners, started
together, printed figures for only one corner. Runs of one bench share
signoff's run folder, which each run empties first. ``tools/crossings.py``
therefore runs the corners of one bench in sequence and only different
benches at once.

14 Sink array drawing
=====================

The first drawings of the sink array met these faults in Magic and
KLayout's DRC.

.. list-table::
   :header-rows: 1

   * - Fault
     - Cause
     - Fix
   * - Old geometry painted over on a rerun
     - ``load`` read a .mag left by an earlier ``writeall force``
     - The script writes the GDS only
   * - TGO.f at the ring's top and bottom
     - The hv ring's 0.30 um hvpsd gives 0.84 um of thick oxide there
     - hvpsd of 0.34 um painted over all four ring sides
   * - M1.a at the cascode to bottom link
     - A 0.15 um jog beside the end of a gate strip
     - The link runs inside the gate strip, with the jog at the cascode end
   * - M2.b between via pads
     - Pads of 0.36 um by 0.44 um on a 0.6 um track pitch
     - Square pads of 0.38 um, which also meet M2.d

15 Ladder drawing
=================

The ladder array met these faults, in addition to those of entry 14.

.. list-table::
   :header-rows: 1

   * - Fault
     - Cause
     - Fix
   * - 169 errors of EXTB.b
     - nSD and EXTBlock added to each rhigh segment leave gaps of 0.14 um
       at the 1.0 um segment pitch
     - ``layout/rhigh_layers.py`` fills EXTBlock gaps under 0.31 um in the
       top cell
   * - Row refused with no figure
     - signoff refuses a row whose deck never uses ``{vdd}``, and the
       block_ladder bench ramps its own supply
     - The ladder_ripple row states that reason
   * - Via pad too close to MPD's tie ring
     - A 0.36 um pad on the gate strip of the guarded PMOS sat 0.11 um from
       the ntap ring's Metal1
     - The generator's own gate via (``viagate 1``)
   * - M2.d at the generator's gate vias
     - Their Metal2 pads are 0.2 um by 0.29 um
     - The PDG wire extends the lower pad, and the upper gets a 0.38 um pad

16 Compliance bench on the extracted core
=========================================

The compliance bench first held four copies of the macro, one for each swept
output. With the ladder drawn, each copy carries 222 extracted devices and
their wiring, and one run at slow had not finished after 17 minutes of CPU,
against 21 s for the same bench on the schematic. The sink gates draw no DC
current, so the outputs do not load one another, and the bench now sweeps
all four outputs of one copy together. On the schematic at slow the two
forms read 0.636 and 0.640 % at -40 C and 0.384 and 0.386 % at 125 C, the
single copy a little higher. On the extracted core the run takes 54 s.

17 Unit device fitted alone
===========================

The first fit of the error model took the EKV unit (Ispec, n, Vt and a
mobility term) from the peak devices' own current against gate voltage, and
set M1 apart by one threshold offset. The fit held each device within 0.9 %,
but the offset of M1 then varied by 2.2 mV over the supply sweep, and the
peak sum from the model missed the block run by up to 1.7 % at typical
(ladder block run of ``nenlad.model_bench``, 2026-12-25). The sum amplifies
any error in V(TOP) less the tap drop by the peaks' gm, about 15 /V. The fit
now targets the four Nagata curves against Iin, in which the unit threshold
cancels, with Ispec, n and M1's offset free and no mobility term. The sum
then misses the block run by at most 0.63 % at the three corners, and the
threshold follows from V(TOP) afterwards.

18 Mean output under mismatch
=============================

The 200-sample mismatch run read a mean IOUT1 of 0.913 uA against 0.982 uA
with no mismatch. A Monte Carlo run of one rhigh segment (0.5 by 1.39 um,
300 samples with the kit's mismatch library at typical) read a mean of
5099 ohm against 4823 ohm without it, and a 2 by 5.56 um segment 1.5 % high.
In both cases the shift is one sigma of the segment's mismatch. The kit draws
the sheet-resistance count of rhigh as gauss(1, 1), so the draw has a mean
of one standard deviation rather than zero. Every segment of a mismatch run
reads about 6.2 % high, and the output, which follows 1/R^2, falls by about
8 %. The error model reads that mean from the kit's library and gives a mean
output of 0.901 uA at typical over 300 samples. The design is unchanged. The
shift belongs to the kit's mismatch library, and the nominal corners do not
carry it.

19 Impact ionisation in the sink cascodes
=========================================

At 3.3 and 3.6 V the outputs moved 2.5 to 4.2 % as their node swept from
0.6 V to VDD (compliance bench on the extracted core, typical, fast and slow
at 3.6 V, 2026-12-25). The hv models carry impact ionisation. With the
cascode bodies on VSS the holes left through the substrate and the drain
kept the electrons, 26 to 56 nA an output at 3.6 V. Each stack's cascodes
now sit in an isolated p-well with their bodies on their own source (NB),
so that the holes return through the bottom units and the output is the
bottom units' current. The worst shift is 0.69 % (slow, 3.6 V, -40 C).

20 Bottom units out of saturation with the bodies on NB
=======================================================

With the bodies on NB and the first cascode units of 14 by 7 um (four times
the bottom W/L), the sinks still moved 1.28 % at fast, 3.6 V and -40 C
(block bench). Without body effect the cascodes' threshold fell, NB fell
with it, and the bottom units sat at about 0.10 V of Vds, at the edge of
saturation, so NB followed the drain. Cascode units of 20 by 5 um (eight
times the bottom W/L, about the same gate area) hold the bottom units at
0.12 V or more, and the worst block shift is 0.65 %. The bottom units remain
closer to their saturation edge than before, so a cascode's threshold
offset now reaches the output through the bottom units' output conductance.
The 40-sample matching sigma rose from 0.48 to 0.60 % (IOUT1 against IOUT4)
and from 0.49 to 0.71 % (IOUT2 against IOUT3) at typical, still under the
1.5 % of the specification.

21 Isolated wells tied to VDD
=============================

The plan tied the n-well rings and nBuLay of the isolated wells to VDD. The
kit's dpwdnw diode gives the p-well to nBuLay junction about 0.97 fF/um2,
about 0.6 pF for each well, which on VDD would couple the supply ripple into
NB and from there to the output. A schematic AC trial with the kit's well
diodes at the drawn areas read 117 %/V of output ripple at 1 MHz at typical
with the wells on VDD, against 15.8 %/V with them on IREF and 20.8 %/V with
the old bodies on VSS. On IREF the junction lies between each cascode's
gate and source, which move together, and it is reverse biased by the
cascode's VGS. The wells are tied to IREF. In that trial ngspice settled on
false operating points (IREF at 8.5 V) until nodesets on IREF and NB were
given.

Magic extracts only about 30 fF of each well junction, and signoff takes no
kit isolbox device in a schematic, so no run of the project carries the full
junction capacitance or the nBuLay leakage (about 0.9 nA a well at 125 C in
the kit's model, taken from IREF).

22 PD input stage on diode-limited rails
========================================

The input inverter and the level shifters ran between two rails, VH one long
PMOS diode below VDD and VL one long NMOS diode above VSS, each held open by
a four-diode bleeder of a few nanoamps. Operating-point trials of the block
at the three corners, -40, 27 and 125 C and 3.6 V gave 3.18 V at most on any
gate, 14 nA of supply and the right levels in both PD states. At 2.0 V the
rails stay about one threshold from the supply, about half of it at the slow
corner, and creep at femtoamps after that, so the function bench at slow
(2.0 V, -40 C, `signoff sim`) read 1.4 pA from each output. The design was
dropped.

23 PD input stage on clamped rails with cross-coupled feeds
===========================================================

VH was clamped by three NMOS diodes and fed by a PMOS whose gate sat on VL,
and VL the same way mirrored, so that each rail follows its supply at 2.0 V
and clamps near three thresholds at 3.6 V. The levels were right at every
corner, but the feeds take the rail's full overdrive, and the block drew 0.1
to 2 uA at 3.6 V with 40 um feeds and 110 to 170 nA with four 100 um feeds in
series, against the 100 nA of power_down. The loop also has a state with no
current, which needed start-up diodes, and at -40 C the operating point
settled there. The design was dropped.

24 PD input stage with the VH feed switched by PDG
==================================================

The enabled state can afford microamps, so the VH feed was gated by PDG and
strong only when enabled, while a nanoamp bleeder held VL in power-down. The
loop from PDG through VH back to PDG has a second stable state with PD low,
VH near VSS and PDG at VDD, and the block's operating points landed in it at
several corners. The design was dropped.

The three trials share one cause. At slow, 2.0 V and -40 C a thick-oxide
threshold with body effect is 0.9 to 1.1 V, about half the supply, while at
fast and 125 C it is about 0.45 V. A level limited by a diode drop or passed
through a pass device loses half of its drive at 2.0 V. The buffer that
followed keeps a full swing at 2.0 V by feeding its pull-ups from the pin
through a resistor, which a clamp holds near VDD only at the higher supplies.

25 Pull-up line of short rhigh segments
=======================================

The resistor from PD to PULLUP was first 25 rhigh segments of 30 um. ngspice
stopped on "timestep too small" in the block bench at the PD edges, while an
ideal resistor of the same value ran. Five segments of 150 um (about 2 Mohm)
run at every corner.

26 Clamp with a floating middle node
====================================

The clamp was first two PMOS diodes in series of its own. Its middle node
carries only the clamp current, which is zero with PD high, and ngspice found
no DC solution for the block at -40 C. The upper diode is now the bias
stack's XMBH, so the node is BIAS_HIGH and always carries the stack current.

27 PD_LOW creeping up in power-down
===================================

With PD high the pass XMNP charges PD_LOW until it turns off, and at -40 C its
subthreshold current kept PD_LOW rising towards PD for milliseconds, which
would put 3.6 V on the gates of XMNB and XMNE. The off device XMNL, a hundred
times longer than the pass, leaks PD_LOW down and holds it below BIAS_HIGH.

28 Femtoamp levels in the bias stack
====================================

XMNL first had its gate on BIAS_LOW, one diode of the four-diode bias stack
above VSS. At slow, 2.0 V and -40 C the stack runs at femtoamps, ngspice's
gmin and source stepping both failed on the macro, and its transient
fallback settled the core in a false state: the noise bench at slow read
4.4 nA from IOUT1 at the operating point against 506 nA after the transient
(noise_operating_point 99 %). With XMNL's gate on VSS the operating point
converged on the schematic buffer, but after the changes of entry 29 the
extracted buffer needed 600 to 1000 Newton iterations and the row failed
again in CI (99.5 %). The noise bench now allows 1000 iterations
(``.option itl1=1000``), and its operating point agrees with the transient
to 0.008 %.

A three-diode stack, with XMB3 on VSS and BIAS_LOW removed, was also tried.
The noise bench's operating point then converged by ngspice's gmin stepping
with the default limit, but the stress bench's power-down operating point at
fast and -40 C failed every method up to ngspice's transient fallback, which
had not finished after 26 minutes. The four-diode stack was kept.

29 Crowbar current of the ratioed first stage
=============================================

PULLUP stays at the clamp until PD rises past it, so each first-stage pull-up
is on while the pull-downs on PD_LOW turn on, and the stage is ratioed over
most of the PD range. With 1u/0.5u pull-ups, 0.3u/2u pull-downs and 4 um
output devices, pd_sweep at fast read 87 uA against 30 uA: about 33 uA of
crowbar at PD near 2.2 V and a spike when the output stage slewed MPD's gate.
A pair of long feedback devices had been added to the same stage to stop PDG
and PDN toggling every microsecond during a 1 ms PD ramp near 2.3 V.

The pull-ups were made long (1u/10u on PDB, 0.5u/20u on ENN) so that the
crowbar stays near 2 uA, ENN was given the stronger pull-down so that it
switches below PDB on either edge and the output stage turns one half off
before the other on, and the output devices were made 1u/2u. The feedback
pair then held ENN low after a wake-up at fast and -40 C and was removed.
With both changes the buffer alone switched cleanly through 1 ms ramps at
five corner and temperature pairs with at most 3.6 uA, and pd_sweep at fast
read 23.9 uA, the macro's enabled current.

30 Time step collapse through the PD buffer
===========================================

With ngspice's default truncation-error tolerance (trtol 7), one or two of
the nine block_pd runs at 3.6 V stopped on "timestep too small, trouble with
node vdd" during a PD edge, and sample 27 of the matching bench stopped the
same way at 3.4 us of its supply ramp. The waveforms were smooth up to the
stop, and which run failed moved with any small change of the netlist, on
the schematic and on the extracted buffer alike. On block_pd, tighter
abstol or vntol, trap integration, a looser reltol, gmin, itl4 and a shunt
resistance were tried and none settled it. Every configuration that runs the PD buffer now uses trtol 1,
under which all runs pass. It cost about 16 % more time on a matching
sample.

31 Wiring capacitance on BIAS_HIGH
==================================

The first floor plan of nenlad_pd put about 62 fF of wiring on BIAS_HIGH,
much of it to switching nets. At slow the extracted buffer then held PDB at
1.59 V in power-down instead of 0.82 V, because each PD edge coupled
BIAS_HIGH away from its level and the femtoamp stack could not restore it.
The tracks were redrawn to put 17 fF on BIAS_HIGH, mostly to VDD and VSS and
under 1 fF to any switching net, and PDB then reached 0.82 V with all wiring
capacitance taken four times.

32 Supply ripple copied from the ISUM node
==========================================

With a 1 V AC source on the supply, the output moved 49 %/V at 100 kHz and
90 %/V at its peak at typical, and 132 %/V at slow (``signoff sim
signoff/nenlad.toml supply_rejection``, extracted ladder, sinks and PD
buffer). The PMOS diode's node rode on VDD and carried the drains of M2 to
M5, so their capacitive current was copied to IREF. With IREF held by an
ideal 1 uF to VSS the output still moved 20 %/V at 1 MHz at slow, the
current of the sink cascodes' gate-drain capacitance alone (schematic). The
repair is a peak-drain cascode in the mirror block, a low-pass between IREF
and every gate of the output stacks, and narrower sink cascodes (entries 33
to 36).

33 Peak-drain cascode alone
===========================

An NMOS cascode on the peak drains, biased from an ideal 1.2 V, cut the
copied current but left the ladder's own response. At slow the peak sum
moved 8 %/V at DC, 16 %/V at 32 kHz, 43 %/V at 100 kHz and 62 %/V at
316 kHz (schematic, the sum read through the cascode). The tap currents no
longer cancel once the large gate capacitance of FOOT lags, and no element
of the mirror or sinks reaches that. The cascode therefore comes with the
gate-line filter of entry 34.

34 Gate-line filter on the bottom devices alone
===============================================

Filtering only the output stacks' bottom gates, with the cascode gates left
on IREF, gave 51 %/V at 1 MHz at slow (ideal 1 Mohm and 2 pF, schematic).
IREF lost the sink gate capacitance and rippled 0.12 V/V at 1 MHz, the
cascodes passed it to NB, and the bottom units, 0.12 V into saturation at
-40 C, turned it into current through their output conductance. Every gate
of the output stacks is now on the filtered line IREFF. A resistor with no
capacitor flattened at 20 to 34 %/V, because the outputs couple onto IREFF
through the cascodes' gate-drain capacitance, so IREFF carries a 5 pF MIM
to VSS.

35 Short sink cascodes
======================

Halving the sink cascodes to 10u/2.5u at the same W/L halved their
gate-drain capacitance but moved the outputs 1.59 % from 0.6 V to 3.3 V at
typical -40 C and 1.81 % to 3.6 V at slow (compliance bench, schematic),
against 0.56 and 0.69 % with 20u/5u. The shorter cascodes lost output
resistance. Three units of 10u/5u per stack still gave 1.08 % at fast. The
cascodes are now two 10u/5u units and the bottom units 7u/28u, which keeps
the 8:1 Sooch ratio at L of 5 um. Compliance returned to 0.55 % at typical
-40 C, and the bottom units' doubled area also helps matching.

36 MOS capacitor on the filtered line
=====================================

Four sg13_hv_pmos of 16u/16u with source, drain and n-well on VSS, meant as
an accumulation capacitor of about 4.7 pF, gave the filter much less: the
supply rejection at slow was 23.7 %/V against 16.0 %/V with an ideal 5 pF.
IREFF sits at 0.70 to 0.75 V, below the flat-band voltage of the p+ gate,
so the device stays in depletion. An NMOS on VSS would sit near threshold.
The filter capacitor is a cap_cmim of 58u by 58u over the sink array.

37 Filter against start-up at slow
==================================

The filter pole is bound by start-up at slow, where rhigh is 44 % above
typical (wcs and -40 C) and IREF itself settles some 25 us after the
supply ramp. Four rhigh segments of 50 um (650 kohm at typical) with the
5 pF MIM gave 16.0 %/V but 5.5 % at 50 us after the ramp, against the
row's 2 %. Three segments of 45 um gave 1.65 %, and with the larger bottom
gates of entry 35 three segments gave 5.4 %. Two segments of 45 um (292
kohm at typical) give 16.4 %/V and 1.1 % at slow (schematic). A 20 pF
capacitor at the middle of Rin, which filters the ladder's input current,
brought the rejection at slow to 13.6 %/V but start-up to 4.1 %, and would
have cost some 4,300 um2 of gate. It was not adopted.

38 Operating point of the rejection bench at slow
=================================================

With the 7u/28u bottom units the operating point of the supply-rejection
bench at slow failed outright ("Transient op failed") with 1000 Newton
iterations, and with 3000 it failed the same way. A 1e14 ohm shunt on every
node (``rshunt``, 10 fA per volt) settled it, and was later replaced by the
weaker shunt of entry 39 in the whole configuration. The bench's figures are compared with the settled transient
by supply_rejection_operating_point.

39 Operating points at -40 C
============================

With the cascode and the filter in place, the first ``make test`` on the
extracted macro ran 35 minutes and failed. The power-down operating point
of the stress bench at slow and at fast, both at -40 C, fell back to
ngspice's transient operating point and had not finished after 30 minutes,
and the noise bench at slow settled in a false state (100 % off the settled
transient). On the schematic the same happened with either new block alone,
while the design before the change converged in 7 s, so which operating
point fails moves with any change of the netlist, as in entry 30. The PD
buffer's femtoamp levels at -40 C are the likely cause. A 1e14 ohm shunt on
every node made every run converge but moved those levels, and the stress
row read 3.51 V on a PD buffer device at slow -40 C. A 1e15 ohm shunt
converged to a false state. A 1e16 ohm shunt (0.36 fA at 3.6 V) converges
in seconds, with the stress figure at slow -40 C (2.89 V) where the
design before read it (2.90 V), and every operating-point row holds within 0.007 %. It is set for
every run of ``signoff/nenlad.toml``.

40 Start-up read with coarse steps
==================================

The start-up bench let ngspice take steps of up to 1 us. The figure at slow
is the tail of the gate-line filter, and it depended on the step. With the
sinks' well junctions the design of entry 42 reads 1.31 % with steps of up
to 1 us, 1.48 % with 0.5 us and 1.54 % with 0.25 us and with 0.1 us
(``signoff/nenlad_wells.toml``). The design of commit 5c8bb35 read 1.70 %
with 1 us and 1.73 % with 0.25 us without the junctions, and with them
2.09 % with 1 us and 2.37 % with 0.25 us and the charge tolerance of entry
41. The bench now limits the step to 0.25 us, and its run at slow takes
about twice as long.

41 Junction diodes in every run
===============================

With the kit's dpwdnw and ddnwpsub added to the sinks for every run of
``signoff/nenlad.toml``, four runs failed. The function and start-up
transients at slow stopped on "timestep too small" at 7.4 us, as PDN falls,
and the PD sweep at slow at 2.02 ms in a dpwdnw diode. At typical and
-40 C the stress bench's enabled operating point failed Newton, gmin and
source stepping and fell back to ngspice's transient operating point, which
was not settled (100 % off the settled transient), and its power-down
operating point failed outright. With linear capacitors of the junctions'
size in place of the diodes the start-up transient at slow ran through. A
charge tolerance of 1e-16 C (``chgtol``, against 1e-14 C) mended the three
transients. The operating point still failed with 1000 Newton iterations,
with gmin at 1e-11 and at 1e-13, with KLU, with a pivot ratio of 1e-2 and
with 100 gmin and source steps. A 300 us transient fallback settled the
enabled operating point, and the power-down one then stopped on "timestep
too small". Without the charge tolerance it converged once any one of the
dpwdnw model's reverse, breakdown or series-resistance terms was removed.
The junctions are therefore simulated in ``signoff/nenlad_wells.toml``,
with the charge tolerance, for start-up, supply rejection and the output
at each corner, and the other runs leave them out.

42 Start-up with the well junctions
===================================

With the sinks' isolated p-well junctions in the netlist, start-up at slow
read 2.37 % against the 2 % of the specification, where the same bench read
1.73 % without them (entry 40). At power-up each p-well rises with the gate
line while the bottom units are still off, and falls to about 0.13 V once
they conduct. Its junction of about 0.28 pF to IREF then takes its charge
from the mirror's 0.5 uA, which at slow also charges the whole gate line.
With the output cascodes' gates on IREFF, an output's p-well follows IREFF
while its junction hangs on IREF, so the junction loads IREF throughout.
The attempts below were made at slow with the junctions, on the extracted
sinks with the change written into the netlist.

- n-well rings and nBuLay on IREFF in place of IREF: 3.87 % with the 58 um
  MIM, and 1.22 % at 19.2 %/V of supply rejection with a 48 um MIM (steps
  of up to 1 us).
- The MIM alone made smaller: 1.14 % with a 52 um plate (0.25 us steps),
  where the supply rejection without the junctions rose to 19.4 %/V. With
  the junctions the rejection bench's operating point at slow had not
  converged after 10 minutes.
- The output cascodes' gates moved to IREF, so that each junction spans
  its own cascode's gate and source: 1.72 % and 17.2 %/V with the 58 um
  MIM (steps of up to 1 us).

The output cascodes' gates are now on IREF and the MIM is 56 um (4.7 pF).
Start-up at slow reads 1.54 % with the junctions and 1.04 % without them,
and supply rejection at slow 17.4 and 18.1 %/V. The cascodes' gate-drain
capacitance now feeds IREF rather than the filtered line, so at slow the
ripple at 1 MHz rose from 6.5 to 18.0 %/V without the junctions, and the
row's peak now lies there.
