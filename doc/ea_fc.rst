Error amplifier (ea_fc)
=======================

The error amplifier is a folded cascode with a PMOS input pair in weak
inversion. Each input device has its bulk tied to the common source (TAIL), so
the pair works at a 0.6 V common mode at the slow corner. The pair folds into
NMOS sinks and NMOS cascodes, and a wide-swing PMOS cascode mirror makes the
output single-ended at VG, which drives the pass device gate. The Miller
capacitor (5.0 pF cap_cmim, VG to VOUT) is placed inside the cell.

The tail has a fixed part of 3 uA, mirrored from the 1 uA that bias_bm sinks
from IB, and a load-adaptive part. The adaptive part comes from a replica of
the pass device (XMPR1, 9u/0.5u, gate on VG, source at VIN) whose drain feeds
TAIL directly. It adds about 30 uA at 5 mA. A second, smaller replica (XMPR2,
2u/0.5u) feeds the NMOS reference diode, so each folding sink grows with the
load as well. At 5 mA each sink carries 24 uA against 16.5 uA from its pair
device. Fixed sinks large enough for the heavy-load tail would cost about
35 uA at light load. Note that the sink replica must always give the sinks
more than half of the tail increase. If it gave less, the folds would be
starved at low VG and the output would be left floating.

The tail replica also closes a loop from VG back to VG. A change of tail
current splits through the pair in the ratio that mismatch leaves, and the
part that the mirror does not cancel reaches VG with either sign. Without
further care, about a third of the mismatch samples have positive feedback at
DC there, and the open loop of the regulator then has a right-half-plane pole
near 2 Hz. A third replica (XMPR3, 1.2u/2u, gate on VG) feeds FOLDR, so a
falling VG always pushes current into VG. This fixed negative loop has a gain
of about 36 at 50 uA, against a mismatch part of at most about 11 in ten
samples, and it costs DC loop gain (see Local loop of the tail replica).

When ENB is high, a local inverter turns on PMOS switches that hold VG, IB and
the mirror gate at VIN, and NMOS switches that ground the sink reference and
the cascode bias. Every branch is then off. Six more PMOS switches (XMPD4 to
XMPD9) hold TAIL, FOLDL, FOLDR, SRCL, SRCR and VCP at VIN, so no node of the
disabled amplifier floats. All six go to VIN because a fold held at ground
with the tail at VIN would draw current through the pair, and VCP held at
ground would turn on its own diode (XMPCB). The switches are 1u/0.4u, since
they only have to outrun junction leakage.

Ports
-----

=====  ==========================================================
Port   Connection
=====  ==========================================================
VIN    supply, 1.6 V to 3.0 V
VSS    ground
INP    VREF (0.6 V through 10 kOhm)
INN    VFB, the divider tap
VG     pass device gate and nlc output
VOUT   regulator output (Miller capacitor only)
IB     1 uA sunk by bias_bm (diode-connected PMOS from VIN inside)
ENB    VIN-level, high disables
=====  ==========================================================

VG rises when INN rises above INP. The pair device on INP folds into the
output side.

Operating point
---------------

These values come from the schematic, from benches/ea_fc_block.sp at tt
(1.8 V, 27 C), with a 50 uA load.

==================  ========  ===============================================
Node or branch      Value     Note
==================  ========  ===============================================
TAIL                1.12 V    tail VSD 0.68 V (0.24 V at slow, 5 mA)
FOLDL, FOLDR        0.36 V    sink VDS, VDSAT 0.15 V
MIRG                1.06 V    mirror gate
SRCR                1.64 V    mirror VSD 0.17 V
VG                  1.24 V    0.92 V at slow, VIN - 0.41 V at fast
pair current        1.7 uA    each side, gm 41 uS
branch current      1.5 uA    each cascode branch
==================  ========  ===============================================

Measured figures
----------------

All figures come from the schematic, from benches/ea_fc_block.sp run by
``signoff sim signoff/mbarel.toml ea_fc_block --corner tt,slow,fast``. That
bench closes the loop with a bench copy of the pass device, a 104 pF output
capacitor, the 200 kOhm rppd divider with a 1 pF feed-forward capacitor,
resistive loads and an ideal 1 uA bias current. The loop is broken for ac at
the divider input (1 GH, 1 F), and the loop gain includes the divider.

==========================  =======  =======  =======
Figure                      tt       slow     fast
==========================  =======  =======  =======
VOUT at 50 uA (V)           1.200    1.200    1.200
VOUT at 5 mA (V)            1.195    1.195    1.195
supply current, 50 uA (uA)  10.6     10.5     10.8
supply current, 5 mA (uA)   66.3     64.3     67.3
disabled current (uA)       <0.001   <0.001   0.0002
dc loop gain, 50 uA (dB)    74       76       73
dc loop gain, 0.5 mA (dB)   60       60       60
dc loop gain, 5 mA (dB)     54       51       55
UGF, 50 uA (MHz)            0.59     0.66     0.53
UGF, 0.5 mA (MHz)           1.17     1.31     1.03
UGF, 5 mA (MHz)             4.63     4.67     4.33
phase margin, 50 uA (deg)   73       73       72
phase margin, 0.5 mA (deg)  86       84       86
phase margin, 5 mA (deg)    75       75       76
loop gain, 100 kHz, 5 mA    30.8     30.6     30.6
start-up to 1.176 V (us)    3.6      4.2      3.3
==========================  =======  =======  =======

The start-up row is measured on a closed-loop copy with 5 mA load, from the
ENB edge with IB switched on at the same time. The same copy has its gate
pulled to ground for 200 ns. It is back inside 1.176 V to 1.224 V within
0.4 us to 0.9 us at every corner, so the amplifier does not latch at low VG.

The output at 5 mA sits 5 mV below the output at 50 uA. The current of XMPR3
into FOLDR grows with the load, and the pair needs about 2.5 mV of input
offset at 5 mA to balance it. In the regulator (benches/regulate.sp, schematic, tt, 20 mismatch
samples) VOUT then lies between 1.1893 V and 1.2057 V over both loads, against
1.1934 V to 1.2045 V without XMPR3.

Local loop of the tail replica
------------------------------

These figures come from benches/loop_ac.sp (Tian's method at the sense pin,
ideal current sink) on the schematic of the whole regulator, run by ``signoff
sim signoff/mbarel.toml loop_ac``. The mismatch rows use the ten fixed samples
at tt that signoff draws (``--samples 10``).

==============================  ============  ============  ============
Figure                          50 uA         0.5 mA        5 mA
==============================  ============  ============  ============
dc loop gain, tt (dB)           90.4          81.6          75.9
dc loop gain, slow (dB)         88.8          79.3          66.1
dc loop gain, fast (dB)         89.8          84.4          85.5
phase margin, tt (deg)          68.5          81.6          70.5
phase margin, slow (deg)        73.7          82.7          72.2
phase margin, fast (deg)        61.5          79.4          70.4
samples with a value, tt        10 of 10      10 of 10      10 of 10
phase margin, samples (deg)     67.9 to 69.8  81.2 to 81.9  69.8 to 71.2
dc loop gain, samples (dB)      87.0 to 93.4  80.0 to 83.8  74.3 to 77.8
==============================  ============  ============  ============

Without XMPR3 the dc loop gain at tt is 121.6 dB, 126.4 dB and 113.2 dB at the
three loads, and the phase margins at every corner lie within 0.3 degrees of
those above. The spread of the dc loop gain over the samples measures the
mismatch part of the local loop. The highest sample at 50 uA (93.4 dB) leaves
a local loop gain of about 25 of the nominal 36, so only a sample more than
three times further out than the worst of these ten would turn the sign.

Layout
------

.. image:: ea_fc_layout.png
   :width: 100%

The amplifier is drawn by layout/ea_fc.py, a klayout.db script that places
the PDK's PCells (pmosHV, nmosHV, cmim, ntap1, ptap1 and one via_stack) one at
a time and wires them at coordinates of its own. The drawing of a row of
fingers with its tracks, the spines, and the measurement of LU.b and the
wide-line spaces are shared with layout/nlc.py in layout/drawing.py, so both
blocks are drawn and measured by the same code. Run ``make layout`` to write
build/gds/ea_fc.gds, and ``make layout-image`` to redraw the figure above. LVS
compares the layout with cells/ea_fc.spice, which carries no estimated wire
loads, since the drawn block's parasitics come from extraction.

Every transistor is drawn as its ng fingers, each a single-gate PCell of width
w/ng and length l. The fingers stand in seven rows. Each row has its gate
tracks on Metal2 above it and its source and drain tracks on Metal2 below it,
and every track runs to a Metal3 spine for its net at the left edge. The
Miller capacitor is placed on the right. Its TopMetal1 plate is taken to VG
through a via stack and a Metal4 strap, and its Metal5 plate is VOUT.

=========  ==========================================  ==============================
Row        Devices                                     Arrangement
=========  ==========================================  ==============================
pair (2)   XMP1 (A), XMP2 (B)                          ABBAABBAABBA over BAABBAABBAAB,
                                                       dummies at both ends, own
                                                       NWell on TAIL
load       XMP3 (A), XMP4 (B), then XMP5, XMP6, XMPCB  ABBAAB, dummies at both ends
bias       XMPT (T), XMPN, XMPB, XMPC                  T N B T C T, dummies at both
                                                       ends
enable     XMPI, XMPD1 to XMPD9, XMPR1 to XMPR3        in order
cascodes   XMN3 (A), XMN4 (B), then XMNC, XMNI,        ABBAABBA, dummies at both ends
           XMND1, XMND2
sinks      XMN1 (A), XMN2 (B) between XMNB and XMNP    ABBAAB, dummies at both ends
=========  ==========================================  ==============================

A dummy has its gate, source and drain on one net (TAIL, VIN or VSS), so LVS
drops it. Every PMOS row sits in one NWell with an ntap1 at each end, and the
load row has a third in the middle. Every NMOS row has a ptap1 at each end and
one in the middle. The ports are labelled on their Metal3 spines, and VOUT on
the Metal5 plate.

The script also measures two rules on its own drawing and prints them.

=====================================================  ========  ========
Measured by layout/ea_fc.py                            Drawn     Rule
=====================================================  ========  ========
farthest N+ active from a substrate tie (LU.b)         14.25 um  20 um
space beside a Metal3 line wider than 0.39 um          0.50 um   0.24 um
Metal1, Metal4, Metal5: neighbour over a run of 1 um   none      0.22 um,
                                                                 0.24 um,
                                                                 0.6 um
Metal2, TopMetal2: lines over the rule's width         none
=====================================================  ========  ========

The script writes no GDS when either measured rule is missed, so ``make
layout`` fails on such a drawing. This is the check that catches the planted
layout fault of ``signoff/ea_fc.toml`` (the sink row placed without its three
substrate ties, ``tests/faults/ea_fc_sink_row_without_ties.patch``): the
farthest N+ active is then 20.82 um from a tie. The PDK's DRC deck that
signoff runs passed that drawing, so in this flow LU.b rests on the script's
own measurement.

``signoff run signoff/ea_fc.toml`` runs the PDK's DRC deck (no violation;
density and antenna rules are not run), LVS (35 devices and 8 ports match) and
extraction (551 fF of wiring capacitance, no wire resistance). Its one row holds
the phase margin at 5 mA of the block bench, with the extracted amplifier in
place of the schematic, to at least 60 deg at every corner.

==========================  =======  =======  =======
Extracted                   tt       slow     fast
==========================  =======  =======  =======
phase margin, 5 mA (deg)    73.0     73.4     73.9
UGF, 5 mA (MHz)             4.68     4.71     4.38
dc loop gain, 5 mA (dB)     54.1     51.4     55.2
==========================  =======  =======  =======

The extracted netlist finds its operating point at every corner by itself, and
the configuration adds no shunt resistance.

Large-signal step
-----------------

The block bench also steps the amplifier's input, so that you can see how it
slews and fit the loop model to it. Two more closed copies (50 uA and 5 mA)
use the regulator's own divider and output capacitor (the units of
``cells/fb_div.spice`` and ``cells/mbarel.spice``), the pass device and an
ideal 1 uA bias. A voltage source in series with INN is held at 0 V for the
operating point, then steps by −50, +50, −100 and +100 mV for 300 ns each,
at 4, 10, 16 and 22 us within the bench's 40 us transient. Between steps the
loop has 5.7 us to settle, and at tt the output is back within 1 uV of its
rest level before every edge. 0 V sources in the amplifier's VG and VOUT pins
measure its output current, which is their sum because the Miller capacitor
is inside the cell. The bench prints it at 5, 10, 20, 50 and 100 ns after
each edge as ``step_LOAD_EDGE_DELAYns_ua`` (for example
``step_5m_fall100_20ns_ua``), positive into VG. A falling INN is the
undershoot case, where the amplifier pulls VG down.

At 50 uA the output moves little in the first 100 ns, so the current shows
the amplifier alone. It rises with a time constant near 16 ns and levels off
by about 50 ns. At 5 mA it rises
faster, peaks near 20 ns and falls again as VFB follows the output.

These figures come from the extracted amplifier, from ``signoff sim
signoff/mbarel.toml ea_fc_block --corner CORNER --samples 0`` at each corner
at commit 3e87589 (the tt figures from the same deck inside the model bench's
run, which gives identical numbers). The output current in uA at tt is:

=======  ========  ======  ======  ======  ======  ======
Load     Step      5 ns    10 ns   20 ns   50 ns   100 ns
=======  ========  ======  ======  ======  ======  ======
50 uA    −50 mV     -0.43   -0.77   -1.18   -1.57   -1.67
50 uA    +50 mV      0.39    0.67    1.14    1.61    1.62
50 uA    −100 mV    -0.80   -1.31   -1.88   -2.42   -2.65
50 uA    +100 mV     0.72    1.08    1.76    2.52    2.58
5 mA     −50 mV     -5.98   -8.38   -9.63   -5.54   -0.63
5 mA     +50 mV      5.57    9.27   10.59    4.35    0.97
5 mA     −100 mV   -10.24  -13.14  -14.51  -12.49   -1.39
5 mA     +100 mV     8.15   13.35   17.18   13.42    1.90
=======  ========  ======  ======  ======  ======  ======

The current 20 and 100 ns after each edge, in uA, at every corner:

=======  ========  ======  ======  ======  ======  ======  ======
Load     Step      tt              slow            fast
                   20 ns   100 ns  20 ns   100 ns  20 ns   100 ns
=======  ========  ======  ======  ======  ======  ======  ======
50 uA    −50 mV     -1.18   -1.67   -1.38   -1.88   -0.97   -1.45
50 uA    +50 mV      1.14    1.62    1.35    1.81    0.93    1.42
50 uA    −100 mV    -1.88   -2.65   -2.03   -2.79   -1.66   -2.43
50 uA    +100 mV     1.76    2.58    1.95    2.74    1.52    2.37
5 mA     −50 mV     -9.63   -0.63  -10.66   -0.76   -8.52   -0.73
5 mA     +50 mV     10.59    0.97   11.40    1.00    9.33    1.04
5 mA     −100 mV   -14.51   -1.39  -15.65   -1.95  -13.51   -1.49
5 mA     +100 mV    17.18    1.90   18.32    2.05   16.39    2.31
=======  ========  ======  ======  ======  ======  ======  ======

The time constant is the one that ``fit_rise`` of ``model/fit.py`` shares
between the four steps of each load, on the points at 5, 10 and 20 ns:

==============================  ======  ======  ======
Rise time constant, 5 to 20 ns  tt      slow    fast
==============================  ======  ======  ======
50 uA (ns)                        16.1    14.2    18.4
5 mA (ns)                          5.9     5.6     6.3
==============================  ======  ======  ======

The steps leave the bench's other figures as they were, except the disabled
current at tt, which moves in its fourth digit (2.5574 to 2.5575 pA), and the
wall time of ``signoff sim`` at tt grows from 41 s to 61 s.

Open points
-----------

* The loop gain at 100 kHz and 5 mA is only 0.6 dB to 0.8 dB above 30 dB,
  so the supply rejection row has little margin.
* Alone, the amplifier takes 3.3 us to 4.2 us from enable to 1.176 V. This is
  slewing on 3 uA into the Miller capacitor. The 5 us start-up row therefore
  relies on the nlc, or on a faster bias start.
* The adaptive tail adds 30 uA at 5 mA rather than the planned 23 uA. With
  replicas scaled for 23 uA and all other sizes as they are now, the UGF at
  5 mA is 3.6 MHz to 4.0 MHz over the three corners.
* Every figure assumes an ideal 1 uA at IB. The spread of bias_bm over the
  corners scales the light-load UGF directly.
* The regulator configuration (signoff/mbarel.toml) gives the amplifier its
  layout key, so every regulator bench simulates its extracted netlist
  (wiring capacitance, no wire resistance).
* XMPR3 brings the dc loop gain of the block bench (resistive load) below the
  60 dB of the design budget at 5 mA (51 dB to 55 dB) and to 60 dB at
  0.5 mA, and lowers the output at 5 mA by 5 mV. A smaller XMPR3 gains this
  back at the cost of margin against the sign of the local loop.
* The FOLDL and FOLDR tracks of the pair rows run side by side (23 fF
  between them), as do INP and INN (10 fF).
* The ngspice operating point of the complete bench does not converge at the
  slow corner without the bench's .nodeset lines. Newton, gmin and source
  stepping all fail, and the fallback transient operating point is
  meaningless with the 1 GH loop break. Expect this in benches at the top
  level too.

Design history
--------------

* With 23 uA of adaptive tail, a 100u/1u pair and 5.4 pF, the UGF at 5 mA
  was 3.1 MHz at tt. With the pair bulk at TAIL, the gate capacitance of the pair loads
  VFB and lowers the divider's feedback above its 0.8 MHz feed-forward zero.
  The resistive load also limits the gain of the output stage. The pair was
  made 120u/0.5u, Cc was set to 5.0 pF and the tail replica was widened to
  9u.
* With 8u/4u mirror devices, the mirror needed 1.28 V of VSG at slow and
  5 mA. This pushed the left cascode into triode (VDS 49 mV) and the loop
  gain fell to 48 dB. The mirror devices were widened to 24u/3u, which
  raised the gain to 89 dB.
* The wide-swing bias diode set the mirror VSD to 0.27 V when it was 1u/3u.
  This left the output cascode with 0.10 V at the fast corner. At 2u/1u it
  put the mirror into triode. The 1u/1.5u size gives 0.15 V to 0.19 V.
* With 4u/4u units, the sinks at slow and 5 mA sat at 0.26 V against 0.25 V
  VDSAT. The units were widened to 8u/4u and the cascodes to 40u/1u.
* TAIL, FOLDL, FOLDR, SRCL, SRCR and VCP floated while the amplifier was
  disabled. The first operating point of several regulator benches then fell
  back on ngspice's transient operating point, and the extracted block bench
  at the slow corner needed ``rshunt=1e12`` because its disabled copy floated.
  The switches XMPD4 to XMPD9 were added, and the shunt removed.
* Without XMPR3, 7 of 20 mismatch samples of the phase_margin_mismatch row
  read -180 degrees at 10 mHz. XMPR3 at 0.45u/0.5u gave a local loop gain of
  about -200 and left 75 dB of dc loop gain at 50 uA. At 0.45u/2u (about -19)
  every sample gave a value, but the worst sample used 60 percent of the
  margin. The 1.2u/2u size was kept.

Nodes worth probing
-------------------

TAIL, FOLDL, FOLDR, MIRG, SRCL, SRCR, NBIAS (sink reference), VCN (NMOS
cascode bias), VCP (PMOS cascode bias) and EN (local enable, high when
running).
