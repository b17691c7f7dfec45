NLC, nonlinear gate-current correction
======================================

Design
------

The NLC drives the pass gate VG once a load step overloads the loop, and is
idle while the loop is linear. Each of its two branches sums a level current
and a rate current against one threshold and multiplies the excess into VG.
The sink branch acts on a low or falling output, the source branch on a high
or rising one. Everything is in ``cells/nlc.spice``.

Level input
  A PMOS pair (80u/1u, bulk at the tail) compares VFB with VREF in weak
  inversion on a 7.72 uA tail, a copy of the 1 uA reference ``IB``; the
  servo's trim pair (below) adds 0.28 uA, so the loads carry 8 uA. Its
  loads ``a1`` and ``a2`` are NMOS diodes of four 2u/8u units, at about
  0.3 V of overdrive, and two 1:1 copies of ``a1`` feed the branches. The
  VFB-side current moves about 19 nA per mV of VOUT at typical (21 at slow,
  16 at fast, from a DC sweep of the pair and its loads alone, schematic), which is moderate inversion rather than the weak-inversion
  limit.

Rate input
  A 1 pF cmim ``Cs`` runs from VSNS to the source of a cascode that carries
  the level copy (``s1`` for the sink, ``r1`` for the source). The cascode
  holds that node within a few tens of millivolts, so Cs dV/dt passes on to
  the branch with a time constant of about 9 ns, estimated as (Cs + 0.1 pF)
  over the cascode's gm at 4 uA. A capacitor on the threshold node itself would see
  that node's own capacitance and move it instead.

Threshold
  The threshold is a PMOS copy of ``IB``: 4.17 units for the sink (it fires
  once the VFB-side current passes about 0.52 of the 8 units in the loads)
  and 3.89 units for the source. The tail and both thresholds come from the same 8u/2u units,
  so a change of ``IB`` moves neither edge. The excess lands on a class-AB
  node (``ws``, ``wr``): a diode takes the surplus and a follower takes the
  deficit, their gates tied by a two-diode replica stack at 0.2 uA (sink) or
  0.15 uA (source). The node therefore never collapses at rest, and moves
  only logarithmically as the input crosses the threshold.

Gain
  A x10 mirror (cascoded against channel-length modulation) copies the
  diode's current into ``zs`` or ``yr``, where a 4 uA bleed holds the output
  device's gate off until the threshold is crossed, and the output device
  (40u/0.5u) mirrors the node's diode x5. K is 50 from the threshold node to
  VG, so K Cs is 50 pF at light load, and the level gain past an edge is
  about 0.95 mS.

Gain that falls with load
  A second diode at ``zs`` (three times the first) and at ``yr`` (equal to
  the first) is let in by a switch that passes nine times the current of a
  1/300 replica of the pass device. By estimate it passes about 1.5 uA at light
  load, where K stays near 50, and about 30 uA by 1 mA of pass current, where
  K falls to a quarter (sink) or a half (source). Without it the rate path closed a
  25 MHz loop through the pass device at high load (``doc/failures.rst``).

Clamps and keeper
  A 1/300 replica of the pass device against 26 uA steals the sink's drive at
  ``zs`` above about 8 mA of pass current (about 5.6 mA at the slow corner,
  where ``IB`` is 15 percent low). A 1/30 replica against 0.6 uA pushes
  current into ``yr`` once the pass current falls below about 20 uA, and
  drives a keeper that holds the pass current near that floor against the
  amplifier's pull-up once armed.

Arm latch and start current
  Until the latch is set, ``zs`` is held at ground, and an 8 uA start current
  sinks from VG while the sink-side detector (half of the sink-side current
  against 2.6 units) shows VOUT more than about 60 mV below regulation. The
  source branch is live from enable, so its rate input brakes the start ramp
  near the top. The latch is cleared by ENB.

Arm detector
  The latch is set on the way up by a comparator of its own, which compares
  VFB with VREF on a 4 uA tail. Its VREF side is three times as wide as its
  VFB side, so it reads the output as near well short of regulation and can
  lead the start ramp, which reaches 4 V/us at the fast corner. A second
  latch (``seen``) records that this comparator and the sink-side detector
  have both read a low output since enable, and the arm latch is set when the
  comparator next reads the output as near. VFB that falls through the band
  from a partly charged output therefore sets nothing, because the output
  has not yet been seen low. An output that is never seen low is armed, as
  before, once the hold has run out and the sink-side detector reads idle.
  The hold is 2.19 us from enable at tt (``hold_us`` of ``nlc_block`` in
  ``signoff sim signoff/mbarel.toml nlc_block --corner tt --samples 0`` at
  66bae36, extracted). Once armed, the comparator's tail and the 0.5 uA
  pull-up of its output ``far`` are cut and ``far`` is held low, so the
  detector draws nothing in regulation and cannot pulse the set gate as it
  turns off.

  The comparator's output ``far`` rises slowly, on 0.5 uA. The ``seen``
  latch takes it through a late inverter with a weak NMOS, and the set gate
  through a wide NMOS, so the set gate reads ``far`` as high before ``seen``
  can set. Otherwise both latches could set together while VFB falls
  through the band. Keep the wiring of ``near`` and ``far`` short, since
  their capacitance delays the arming at the fast corner.

Disabled
  Every reference is pulled to its off rail, and every inner node of a stack
  (the tail, ``s1``, ``r1``, the cascode sources, the split-diode nodes, the
  keeper and start-current stacks, the arm detector and the logic stacks)
  has a small switch to its rail, so no simulator option is needed to find
  the first operating point.

Servo
-----

The pair's operating point moves with the amplifier's offset and the load
regulation, so a slow servo holds the pair's effective reference where the
regulator actually sits, and the edges are measured from there.

As built
  ``XMP2`` stays on VREF. A trim pair (``XMPT1`` on VREF into ``a1``,
  ``XMPT2`` on ``vsv`` into ``a2``, 6u/1u each) shares the loads on a tail of
  0.28 units (``XMTT``), taken from the pair's 8 (``XMT`` is 7.72 units), so
  raising ``vsv`` moves the reference up by at most 0.28 uA over the pair's
  differential transconductance. A sense pair (``XMSVA1/2``, nmos 40u/2u on
  ``a1`` and ``a2``, about 33 nA of tail from ``XMSVT``) drives ``vsv``
  through pmos mirrors and one nmos mirror (8u/8u each), so that ``a2``
  above ``a1`` raises ``vsv``; its drains stay near VIN and ``vsv`` (2 pF,
  ``XCSV``) may swing from VSS to near VIN. The correction saturates at the
  sense tail. While the arm latch is clear, ``XMSVR1/2`` tie ``vsv`` to VREF.
  Once armed, a timer (``XMFC``, 1/32 unit into 78 fF, ``XCF``, and a NOR
  with ``armb`` whose pmos is weak) holds ``fst`` high for about 2 us, and
  ``XMSVB`` adds 4.8 units to the sense tail for that time. The end of that
  boost lets the nmos mirror's gate fall about 0.2 V, and its charge would
  pull ``vsv`` down by 35 to 51 mV (1.4 to 2 mV of VFB); the gate of
  ``XMSVK`` on ``sp2`` returns an equal charge, and what is left is 1 to
  2.5 mV of ``vsv``. While disabled every new node is held at a rail and the
  block's disabled current is unchanged (``ioff_ua``).

Sizes
  The trim tail sets the range, which scales with absolute temperature: a
  DC sweep of the trim law (schematic) gave 6.95 mV of VFB of full steer at
  tt for 0.5 uA, so a 0.5 uA trim tail would have allowed 14 mV of VOUT at
  tt and 16 mV at 85 C. At 0.28 uA it is 8.3 mV at tt and 11.1 mV at fast.
  The time constant and one step's move are tied: their product is the
  sense pair's linear range referred to VFB, fixed by the pair and its
  loads, 43 to 75 us mV of VOUT here. With the step held below 2 mV of
  VOUT at the fast corner (1.77 mV) the slow time constant is 35 to 42 us,
  not the 20 us aimed at, and the sense tail is 33 nA rather than 17 nA,
  because the smaller trim tail lowers the trim gain. The thresholds were
  re-centred to 4.17 and 3.89 units.

Bench
  ``nlc_block`` arms, lets the servo settle and then measures from 9 us.
  Each edge is the 1 uA crossing on a ramp of VFB at 125 mV/us (25 mV in
  0.2 us), VSNS still. The level path lags VFB by about 80 ns, so that
  crossing lies about 20 mV of VOUT beyond the edge (``edge_lo_ramp_mv``,
  ``edge_hi_ramp_mv``); each edge is crossed again at 62.5 mV/us from the
  same history, and ``edge_lo_mv`` and ``edge_hi_mv`` are extrapolated to
  zero rate, 2 e(62.5) - e(125). With the servo held still this came within
  2 mV of a slow sweep at tt, slow and fast. The rest current is taken at
  the settled point and 10 mV of VFB to either side, in windows under 1 us.
  ``servo_fast_tau_us`` and the trim law's slope come from a run armed onto
  VFB 1 mV high; ``servo_tau_us`` from a 1 mV step of VFB, three samples
  5 us apart; ``servo_step_mv`` from 60 mV of VFB low for 1 us, through
  ``vsv`` and the slope; ``servo_range_mv`` from an edge crossed right after
  26 us of VFB 60 mV high or low. The transfer sweep records ``vsv``.

Figures, from ``signoff sim`` of ``nlc_block`` at one corner each with a
copy of ``signoff/mbarel.toml`` that simulates the NLC's schematic, on the
cells of commit 54ed619 (the rest current then with 5 mV of VFB to either
side). The extracted figures are under Figures below.

====================================  ==========  ==========  ==========
figure                                tt          slow        fast
====================================  ==========  ==========  ==========
band edge, sink (mV at VOUT)          -29.4       -29.3       -25.7
band edge, source (mV at VOUT)        +29.7       +27.3       +32.4
crossing at 125 mV/us, sink/source    -50.2/48.5  -49.9/45.9  -45.8/51.0
rest current into VG (nA)             0.023       0.020       2.30
slow time constant (us)               38.1        35.2        42.2
fast time constant (us)               0.61        0.45        0.58
fast window (us)                      1.87        2.12        1.92
one step's move (mV at VOUT)          1.44        1.23        1.77
range (mV at VOUT)                    8.3         7.3         11.1
trim slope (mV of VFB per V)          40.2        42.0        40.0
rate that fires sink/source (V/us)    0.86/0.86   0.89/0.82   0.70/0.86
time to 100 uA, sink/source (ns)      27.2/26.8   26.4/25.5   27.0/28.8
time to 10 uA on a 40 mV step (ns)    63.3/56.4   60.4/51.4   61.9/66.5
====================================  ==========  ==========  ==========

With 4 mismatch samples at tt the sink edge lay from -34.5 to -28.1 mV and
the source edge from 23.6 to 33.4 mV, and the rest current stayed at or
below 0.026 nA. In one of them the sense pair's offset was 5.2 mV at the
loads (1.8 mV of VFB) and the NLC's own offsets used about 7 mV of the
8.3 mV range, so its servo figures, read near the end of the trim law, are
not meaningful. On the whole regulator at tt, with the NLC's schematic and
the amplifier's extracted layout, ``load_step`` gave 100.7 mV of undershoot
and 91.4 mV of overshoot (103.4 and 92.5 mV with the same configuration
before the servo), ``iq`` 48.2 uA (47.7) and ``loop_ac`` 67.8 to 80.5
degrees; ``settle_after_fall`` went from 0.38 to 0.65 us because the dip
after the overshoot reaches 13.0 mV against the 12 mV band.

Not met, or open
  The slow time constant is about 38 us on the schematic rather than 20 us
  (see Sizes), and 44.6 to 59.8 us extracted, over the 50 us budget at tt
  and fast (Figures below). A sustained overload winds ``vsv`` to a rail:
  after 100 us of VFB 100 mV low at tt (schematic) the reference sat at its
  limit, about 8 mV of VOUT low, and ``vsv`` climbed back at about 3 mV/us,
  so the reference stays at its limit for over 100 us afterwards (within
  the 12 mV bound). A clamp of ``vsv`` a little beyond the trim's steer
  would shorten this; the one tried is in ``doc/failures.rst``. The boost
  is not cut while a branch is past its threshold, so a load step inside
  the fast window can move the reference by up to its range. The sense pair's
  offset (about 2 mV at the loads, 0.7 mV of VFB, per sample) is as large
  as the main pair's own. The drawn servo's figures are under Sign-off
  below.

Overload and release
~~~~~~~~~~~~~~~~~~~~

``make overload`` runs ``benches/overload.sp`` through ``runs/overload.toml``
outside CI. The regulator starts at 5 mA, and from 20 us an extra sink
pulls VOUT to 1.0 V through 0.1 Ohm for 100 us, then lets go over 200 ns.
While it is held the servo winds to its bound, so the source edge sits
about 8 mV of VOUT closer to the operating point once VOUT returns, and the
source branch still stays off. Figures from ``make overload`` at commit
4632787 (the error amplifier and the correction circuit extracted):

=====================================  ========  ========
figure                                 tt        slow
=====================================  ========  ========
VOUT before the pull (V)               1.194     1.194
VOUT while held (V)                    1.004     1.002
peak after the release (V)             1.646     1.456
settling to 1 percent after it (us)    0.29      0.49
=====================================  ========  ========

The output settles well within the 2 us of the settling rows. The peak
comes at the end of the release ramp and lasts about 80 ns above 1.224 V
at tt (13 ns at slow). While held, the amplifier and the sink branch drive
VG to ground, and the pass device delivers far more than 5 mA into the
extra sink. When that sink lets go, the surplus charges the 100 pF output
faster than the source branch can raise VG. The specification leaves
current limiting for later, and no row covers this event.

Ports
-----

===== =====================================================================
VIN   supply
VSS   ground
VREF  0.6 V reference, input of the pair
VFB   divider output, input of the pair
VSNS  sensed output, drives both sense capacitors
VG    pass gate: sink and source outputs, replica gates, start current
IB    1 uA bias current, sunk by ``bias_bm``
ENB   low to run; clears the arm latch and removes every bias when high
===== =====================================================================

Figures
-------

From ``signoff run signoff/mbarel.toml`` (bench ``nlc_block``), recorded at commit
06c9a7b, on the extracted layout of ``layout/nlc.py`` as drawn before the
servo and the arm detector, without mismatch. Sign-off below gives the
figures of the present drawing. The transfer sweep
holds VG at the 50 uA level; the rate and timing runs load VG with the pass
device and Cc through 100 kOhm.

==================================  ========  ========  ========  ============================
figure                              tt        slow      fast      budget (architecture)
==================================  ========  ========  ========  ============================
band edge, sink (mV at VOUT)        -34.6     -33.8     -31.5     20 to 40 mV
band edge, source (mV at VOUT)      +34.9     +31.7     +39.0     20 to 40 mV
rest current into VG, VFB +-10 mV   0.019 nA  0.012 nA  4.1 nA    at most 5 nA
rate that fires a branch at rest    1.15/1.17 1.18/1.13 0.97/1.17 V/us, sink/source
time to 100 uA, sink (ns)           31.0      30.1      31.2      20 ns, 5 ns branch
time to 100 uA, source (ns)         31.2      29.9      33.0      20 ns
peak of the sweep, sink/source (uA) 64/57     66/65     75/45     level path 80 uA or more
idle supply current (uA)            31.6      31.1      35.1      30 uA
hold from enable (us)               2.19      2.43      2.21
==================================  ========  ========  ========  ============================

The loop model reads further figures of the same bench, and of ``nlc_gate``,
which forces each output gate with the branch at rest and records the output
device's law and the bleed (``doc/model.rst``). From ``signoff sim
signoff/mbarel.toml model --corner CORNER --samples 0`` at commit 8446553
(extracted):

==================================  ========  ========  ========
figure                              tt        slow      fast
==================================  ========  ========  ========
output gate at rest, zs (mV)        48.2      42.4      64.7
output gate at rest, VIN - yr (mV)  31.9      26.4      48.3
time to 10 uA, sink/source (ns)     27.9/27.7 27.5/27.1 27.2/27.8
time to 10 uA on a 40 mV step of    83.0/79.0 78.9/71.7 82.0/93.5
VFB, VSNS still, sink/source (ns)
==================================  ========  ========  ========

The level path is slow. A step of VFB takes about 80 ns to bring either
branch to 10 uA, because the pair's long diode loads carry a large gate load
on a 4 uA bias, so on the load step the rate path carries the onset.

The peaks are those of a sweep to 120 mV past regulation, not the level
path's saturation. Read from ``cells/nlc.spice``, the level path saturates
once the whole 8 uA tail is on one side. The sink's threshold node then
carries 8 uA less its 4.25 uA threshold, 3.75 uA, and the source's its
3.80 uA threshold. The x10 mirror less the 4 uA bleed and the x5 output
device give 5 (37.5 - 4) = 168 uA for the sink and 5 (38 - 4) = 170 uA for
the source, or about 170 uA for either branch. With 10 mismatch
samples each at tt and at slow (extracted) the sink edge spreads from -38.0
to -24.3 mV and the source edge from 27.5 to 40.2 mV. On the schematic, ``signoff run
signoff/mbarel.toml`` at commit bcab2f8 gave edges of -32.7/+33.2 mV at tt
and 28.3/27.9 ns to 100 uA.

On the whole regulator (``load_step`` in the same run, extracted) the
undershoot is 120.3 to 125.9 mV and the overshoot 94.4 to 106.7 mV over the
three corners, and with 10 mismatch samples at tt and at slow they stay at
or below 129.7 mV and 107.5 mV. With every branch idle, ``loop_ac`` gives
61.0 to 81.7 degrees, and ``hold`` shows at most 0.06 mV of ripple 5 us
after a 1 mA kick at every load from 50 uA to 5 mA. The schematic run at
bcab2f8 gave an undershoot of 104.3 to 108.9 mV: the drawn wiring adds about
16 mV.

Arming
~~~~~~

These figures come from the schematic of the correction circuit, and
Sign-off below gives ``startup_step`` with the drawn one. They were run at
commit 6b2da33 with a copy of ``signoff/mbarel.toml`` from which the
``[[cell]]`` entry of nlc is left out, so that the amplifier stays
extracted, as ``signoff sim COPY BENCH --corner CORNER --samples 0``.
``startup_step`` powers the regulator up at 50 uA from a discharged output,
then repeats the start with a 50 uA to 5 mA step in 200 ns that begins when
VOUT first reaches 1.176 V.

==========================================  =============  =============  =============
figure                                      tt             slow           fast
==========================================  =============  =============  =============
armed before VOUT reaches 1.176 V (ns)      183            300            65
VOUT when armed (V)                         1.016          1.029          1.036
undershoot of the step at 1.176 V (mV)      121.4          119.3          71.3
``startup`` time, 50 uA / 5 mA (us)         1.88 / 2.03    3.18 / 3.28    0.92 / 0.87
``startup`` peak, 50 uA / 5 mA (V)          1.202 / 1.194  1.202 / 1.194  1.231 / 1.204
``startup_charged`` time, 0.6 / 1.1 V (us)  1.71 / 1.54    2.73 / 2.54    0.62 / 0.53
``startup_charged`` peak, 0.6 / 1.1 V (V)   1.199 / 1.199  1.199 / 1.199  1.203 / 1.218
``rest_vg``, larger of 50 uA, 5 mA (nA)     0.064          0.046          not run
==========================================  =============  =============  =============

The detector sets the latch about 170 to 185 mV below regulation on the
start ramp. There the sink's rate input, read from the rising output,
offsets most of its level input, so the sink takes over from the start
current rather than flooding the gate, and the start-up peaks stay at or
below 1.231 V. ``iq`` at tt gives 47.7 uA, as before, since the detector is
off once armed, and ``disabled`` at fast gives 0.023 uA. Three mismatch
samples of ``rest_vg`` at tt gave 0.049 to 0.062 nA. ``rest_vg`` reaches the
regulator's own operating point by a power-up of 30 us at each load
(``settle`` at the top of ``benches/rest_vg.sp``), and averages the current
over the last 2 us of each load.

Budgets not met
---------------

* The time to 100 uA is 30 to 33 ns (extracted, the run above) against 20 ns, because the sense node
  has a 9 ns time constant and the output gate swings from its collapsed
  rest level (``doc/failures.rst``).
* K Cs is 50 pF at light load against about 30 pF, so that the undershoot
  keeps its margin with the slower branch. By estimate it falls to about
  12 pF (sink) and 25 pF (source) by 1 mA of pass current.
* The idle current is 31 to 35 uA against 30 uA; the whole regulator draws
  47.7 uA (``iq``, extracted, the run above) against 80 uA.
* The edges spread too far under mismatch and move with the supply at the
  slow corner (``doc/failures.rst``, ``doc/crossings.rst``).
* The drawn cell takes 68,123 um2 (Sign-off below) against 5,000 um2. Its
  seven capacitors alone take 3,385 um2.

Layout
------

.. image:: nlc_layout.png
   :width: 100%

The circuit is drawn by layout/nlc.py, a klayout.db script that draws its
rows, spines and measurements through layout/drawing.py, as layout/ea_fc.py
does. It places the PDK's PCells (pmosHV, nmosHV, cmim,
ntap1, ptap1 and via_stack) one at a time and wires them at coordinates of its
own. Run ``make layout`` to write build/gds/nlc.gds. LVS compares the layout with
cells/nlc.spice, which carries no estimated wire loads, since the drawn
block's parasitics come from extraction. ``make
layout-image`` redraws the figure above.

Floorplan
~~~~~~~~~

Every transistor is drawn as its ng fingers, each a single-gate PCell of
width w/ng and length l. The fingers stand in 22 rows, listed below from the
top. Each row has its gate tracks on Metal2 above it and its source and
drain tracks on Metal2 below it, and every track runs left to a Metal3 spine
of its net. The spines lie in 52 columns between the rows and a column of
capacitors on the left. The 22 nets that appear only in the four bottom rows
(enable, logic and the two detector rows) each run on the column of a net
that stays above the output row, so the two spines of a column never meet.
The script stops if they come within 1 um of each other. The columns
nearest the rows carry the nets whose wiring sets a time: the two timers
(``hold`` and ``tsv``), the arm detector's path to the latch (``far``,
``detect_tail``, ``near``, ``detect_diode``, ``seenb``, ``set`` and
``arm``), the servo's mirror nodes, and the rate path (``s1``, ``r1``,
``ws``, ``wr``, ``zs`` and ``yr``).

The arm detector, its set gate and the late inverters share the two
detector rows just above the logic, with the devices on ``near`` and
``far`` at the left end of each row. Their tracks have an ENB or VSS track
between them, and their spines the column of ``detect_tail``, because the
swing of ``far`` coupled onto ``near`` adds to the Miller capacitance of
XMAFN and delays the arming. The servo's sense pair has a row of its own
between the copy rows and the pair rows, on the same ``a1`` and ``a2``
spines as the loads. The servo's mirrors, preset and timer fill the two top
rows, with the timer at their left end.

The capacitor column is 36.5 um wide, the side of XCSV. From the top it
holds the 78 fF timer capacitor XCF beside the servo rows, the two 1 pF
sense capacitors XCSS and XCSR beside the pair rows, about 190 um above the
highest row that carries VG, then the 2 pF servo capacitor XCSV, XCVC and
XCVCP. The hold capacitor XCH sits beside the logic rows at the bottom. XCF
and XCH are right-aligned with the column, which shortens their straps. A
top plate is taken out on a TopMetal1 strap and a via stack, a bottom plate
on a Metal5 tab, and both reach their spines on Metal4. The top plates of
XCSS and XCSR are joined on TopMetal1, which carries the VSNS label.

==============  =================================================  =====================================
Row             Devices                                            Arrangement
==============  =================================================  =====================================
servo mirrors   XMFC, XMFP1, XMFP2, XMSP1OFF, XMSP2OFF, then       in order
                XMSVL1, XMSVO1, then XMSVK, XMSVO2, XMSVL2
servo           XMFR, XMFN1, XMFN2, XMSN1OFF, XMSVOFF, XMSVR1,     in order
                XMSVR2, then XMSVN1, XMSVN2
pair (2)        XMP1 (A), XMP2 (B), XMPT1 (P), XMPT2 (Q)           DABBA ABBAD over DBAAB BAABD,
                                                                   NWell on tail; DPQD beside the
                                                                   lower row, NWell on tailt
sense           XMSVA1 (A), XMSVA2 (B), then XMSVT, XMSVB, XMSVS,  DABBA ABBAD, then in order
                XMSTSOFF, XMSTBOFF, XMTTOFF
copies (4)      XMD1 (A), XMD2 (B), XMC1 (C), XMC2 (E), XMSAC (S)  DAB D ECD, DCE S BAD, DAB S ECD,
                                                                   DCE D BAD
units (2)       XMT (T), XMTHS (S), XMTHR (R), XMSAR (A),          DTSRT AIUNZ TRSTD over DTRST ZVOA
                XMBZ (Z), XMIB (I), XMBN (N), XMVC (V),            TSRTD, then XMCC2 and XR1OFF
                XMRR0 (O), XMTT (U)
source gain     XMCC1, XMS1OFF, XMGR, XMDWR, XMKR, XMGRC,          in order
                XMR1OFF, XMRR1, XMRR2, XMKROFF
sink side       XMKS, then XMDWS, XMGS1, XMGS1C, XMG1OFF, XMRS1,   XMKS in an NWell on ws, XMRS2 in an
                XMKSOFF, XMDVCP, XMVCPOFF, then XMRS2              NWell on nks
bias            XMCRR, XMDBN, XMBP, XMVCP, XMRS3, then XMBNOFF,    the vbn copies side by side
                XMTOFF, XMENN, XMDVC, XMVCOFF
sink gain       XMDZS, XMDZS2, XMZSW, XMZ2OFF, XMKD, XMKN,         XMBZS in two halves around XMDBZ
                XMBZS, XMDBZ, XMZOFF, XMCKX, XMCKD, XMCKR,
                XMBZOFF
source side     XMOR, XMDYR, XMDYR2, XMYSW, XMY2OFF, XMKPD,        XMBYR in two halves around XMDBP
                XMBYR, XMDBP, XMBPOFF
clamps          XMRG, XMRKS, XMRS, XMCRD, XMCRY, XMCRM             in order
output          XMOS, XMKV, XMKVS, XMKVOFF, XMST1, XMST2, XMCQD,   in order
                XMST3, XMSTOFF
detector        XMAR (R), XMAF (F), then XMAFP, XMAFS, XMSEP1,     RFRR in an NWell on detect_tail,
                XMSEP2, XMALP1, XMSEP3, XMSEP4, XMALP2, XMAT,      then in order
                XMAS
detector loads  XMAFN, XMAL2, XMANOFF, XMANARM, XMAL1, XMADOFF,    in order
                XMAFARM, XMAFOFF, XMSEN1, XMSEN2, XMSEN3, XMSEN4,
                XMALN1, XMALN2, XMATOFF
logic           XMHR, XMHKN, XMSAN1, XMQN1, XMQN2, XMBN1, XMBN2,   in order
                XMSNN1, XMSNN2, XMSBN3, XMSBN1, XMSBN2, XMSBOFF
enable          XMHC, XMHKP, XMENP, XMIBOFF, XMSAOFF, XMSAP1,      in order
                XMQP1, XMQPH, XMQP2, XMBP1, XMBP2, XMSNP1,
                XMSNP2, XMSNPH, XMSBP1, XMSBP2, XMSBP3
==============  =================================================  =====================================

Matching
~~~~~~~~

In the arrangements above a letter is one finger, a space is a tie and D is
a dummy. A dummy has its gate, source and drain on one net (tail, tailt,
VIN or VSS), so LVS drops it. The input pair is common-centroid over two
rows, with a dummy at each end of both rows. The trim pair's two single
fingers stand between dummies in their own well at the end of the lower
pair row. The servo's sense pair is common-centroid in its row, with a
dummy at each end. The four rows of long NMOS copies place each of XMD1,
XMD2, XMC1 and XMC2 once in every row, mirrored from row to row about a
common centre, with the two fingers of XMSAC in the middle. The 8u/2u PMOS
units on IB are interdigitated over two rows with a common centroid for the
tail, both thresholds, XMSAR and XMBZ, and the single units (XMIB, XMBN,
XMVC, XMRR0 and the trim tail XMTT) in the middle. The other copies of IB
are placed with their circuits, because they need no match to the tail:
XMFC beside the servo's timer, and XMAT and XMAFP in the detector row. Each
8u/8u mirror of the servo has its diode beside its output.

The sizes of the tuned devices are set in ``SIZES`` at the top of the
script. A pattern letter must occur exactly ng times over its rows, or else
the script stops before it draws.

Ties, wells and labels
~~~~~~~~~~~~~~~~~~~~~~

Every NMOS row has a ptap1 at each end and between its groups of fingers.
Every PMOS row sits in an NWell with an ntap1 at each end and between its
groups in the same way. Apart from VIN, there are NWells on tail (the main
pair), tailt (the trim pair), detect_tail (the arm detector's pair), ws
(XMKS) and nks (XMRS2), each tied by its own ntap1 and 6 um tie to tie from
its neighbour. The ports VIN, VSS, VREF, VFB, VG, IB and ENB are labelled on
their Metal3 spines, VSNS on the TopMetal1 of the sense capacitors. The
inner nets that the testbenches probe (arm, hd_n, vsv, fst, zs and yr) are
labelled on their spines, so they keep their names in the extracted
netlist.

Note that the keeper gate qc is held only by the subthreshold diode XMCQD at
rest. In an earlier drawing its track ran beside that of arm (15 fF), and
``signoff run signoff/nlc.toml`` gave an extracted rest current of 2.2 nA at
tt and 8.9 nA at fast, still decaying 15 us after arming. The qc tracks
therefore have VSS, VG and zs as neighbours. Keep logic wiring away from qc.

Measured rules
~~~~~~~~~~~~~~

The script measures two rules on its own drawing, prints them, and writes
no GDS when either is missed.

=====================================================  ========  ========
Measured by layout/nlc.py                              Drawn     Rule
=====================================================  ========  ========
farthest N+ active from a substrate tie (LU.b)         14.34 um  20 um
space beside a Metal3 line wider than 0.39 um          0.50 um   0.24 um
space beside a Metal4 line wider than 0.39 um          1.60 um   0.24 um
space beside a Metal5 plate wider than 10 um           2.80 um   0.6 um
Metal1: neighbour within 4 um over a run of 1 um       none      0.22 um
beside a line wider than 0.3 um
Metal2, TopMetal2: lines over the rule's width         none
=====================================================  ========  ========

The farthest N+ active lies in the middle of a group of three long copy
fingers. The narrowest wide-line spaces are those between neighbouring
Metal3 spines, between the two Metal4 straps of XCH, and between the bottom
plates of XCVC and XCVCP.

Sign-off
~~~~~~~~

The drawing is 168.6 um by 404.1 um, 68,123 um2 (``nlc.area_um2``).
``signoff run signoff/nlc.toml`` at commit ef3ffea runs the PDK's DRC deck
(no violation, with density and antenna rules not run), LVS (the circuits
match uniquely, 187 devices and 75 nets) and extraction (2,885 fF of wiring
capacitance, no wire resistance). Its one row holds the sink band edge of
the extracted block in the block testbench between -40 mV and -20 mV at
every corner. The testbench takes the divider from cells/fb_div.spice,
which the configuration includes.

The figures below are from that run, on the extracted layout, without
mismatch. The schematic column is from ``signoff sim signoff/nlc.toml
nlc_block --corner tt --schematic --samples 0`` at the same commit.

==================================  =========  =========  =========  ==========
figure                              tt         slow       fast       schematic,
                                                                     tt
==================================  =========  =========  =========  ==========
band edge, sink (mV at VOUT)        -31.5      -31.7      -27.6      -29.5
band edge, source (mV at VOUT)      +31.6      +29.1      +34.4      +29.7
rest current into VG (nA)           0.068      0.061      17.0       0.108
time to 100 uA, sink/source (ns)    31.0/31.1  30.0/29.8  31.1/32.9  27.2/26.8
rate that fires sink/source (V/us)  1.03/1.03  1.08/1.00  0.84/1.02  0.86/0.86
hold from enable (us)               2.40       2.65       2.33       1.79
fast window (us)                    2.51       2.82       2.57       1.86
slow time constant (us)             50.6       44.6       59.8       38.2
one step's move (mV at VOUT)        1.37       1.13       1.64       1.40
range (mV at VOUT)                  8.9        7.7        10.1       8.3
idle supply current (uA)            32.1       31.6       36.4       32.1
==================================  =========  =========  =========  ==========

At tt the wiring adds about 4 ns to the time to 100 uA and 0.17 V/us to the
rate that fires a branch. The hold is about 0.6 us longer than on the
schematic, because ``hold`` carries 20 fF of wiring beside the 32 fF of
XCH, and the fast window about 0.65 us longer, because ``tsv`` carries
22 fF beside the 78 fF of XCF. The extracted block in ``nlc_block`` is
therefore armed by the end of its hold, about 0.2 us after VFB is back at
VREF, while the schematic is armed during that ramp. Its fast servo then
sees only a small step, and the three samples of ``servo_fast_tau_us`` do
not fall as one exponential at tt. The values printed at slow (0.10 us) and
fast (0.59 us) are not comparable with the schematic's 0.66 us, which
includes the servo's slewing from the ramp. The rest current at fast is
over the 5 nA of ``nlc_rest_current`` on the schematic as well (26.2 nA
from ``signoff sim signoff/nlc.toml nlc_block --corner fast --schematic
--samples 0`` at commit 1d92e55), since the windows lie 10 mV of VFB to
either side of the settled state.

The wiring of the nets that set the block's speed and timing, summed over
the extracted capacitors to ground and to other nets, is listed below.

==========================================  ===========
net                                         wiring (fF)
==========================================  ===========
``near``, ``far``                           14.7, 38.4
``detect_tail``, ``detect_diode``           31.5, 22.8
``hold``, ``tsv``                           20.0, 21.7
``vsv``                                     65.5
``sp1``, ``sp2``, ``sn1``                   63.1, 80.1, 43.6
``ws``, ``wr``                              76.0, 91.4
``zs``, ``yr``                              65.5, 65.1
``s1``, ``r1``                              73.8, 67.5
``gs1``                                     20.4
==========================================  ===========

On the whole regulator, with the amplifier and the correction circuit both
extracted, ``signoff sim signoff/mbarel.toml startup_step --corner CORNER
--samples 0`` at commit 086d454 gave the figures below against those of
the schematic under Arming.

==========================================  =============  =============
figure                                      slow           fast
==========================================  =============  =============
armed before VOUT reaches 1.176 V (ns)      198 (300)      37 (65)
VOUT when armed (V)                         1.064 (1.029)  1.067 (1.036)
undershoot of the step at 1.176 V (mV)      138.1 (119.3)  76.9 (71.3)
==========================================  =============  =============

The arm detector trips 30 to 35 mV of VOUT later than on the schematic, and
the undershoot stays within its 150 mV.
