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
  inversion on an 8 uA tail, a 1:8 copy of the 1 uA reference ``IB``. Its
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
  The threshold is a PMOS copy of ``IB``: 4.25 units for the sink (it fires
  once the VFB-side current passes about 0.53 of the tail) and 3.80 units for
  the source. The tail and both thresholds come from the same 8u/2u units,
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
  The latch, cleared by ENB, is set once a hold of about 1.7 us from enable has
  passed and the sink side of the pair is not beyond its edge. Until then
  ``zs`` is held at ground, and an 8 uA start current sinks from VG while the
  sink-side detector (half of the sink-side current against 2.6 units) shows
  VOUT more than about 60 mV below regulation. The source branch is live
  from enable, so its rate input brakes the start ramp near the top.

Disabled
  Every reference is pulled to its off rail, and every inner node of a stack
  (the tail, ``s1``, ``r1``, the cascode sources, the split-diode nodes, the
  keeper and start-current stacks) has a small switch to its rail, so no
  simulator option is needed to find the first operating point.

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

From ``signoff run signoff/mbarel.toml`` (bench ``nlc_block``) on the
schematic, without mismatch. The transfer sweep holds VG at the 50 uA level;
the rate and timing runs load VG with the pass device and Cc through
100 kOhm.

==================================  ========  ========  ========  ============================
figure                              tt        slow      fast      budget (architecture)
==================================  ========  ========  ========  ============================
band edge, sink (mV at VOUT)        -32.7     -30.8     -30.9     20 to 40 mV
band edge, source (mV at VOUT)      +33.2     +30.1     +37.3     20 to 40 mV
rest current into VG, VFB +-10 mV   0.011 nA  0.013 nA  4.2 nA    at most 5 nA
rate that fires a branch at rest    0.99/1.03 0.98/0.99 0.86/1.03 V/us, sink/source
time to 100 uA, sink (ns)           28.3      27.3      28.2      20 ns, 5 ns branch
time to 100 uA, source (ns)         27.9      26.7      29.8      20 ns
peak of the sweep, sink/source (uA) 67/57     69/66     77/46     level path 80 uA or more
idle supply current (uA)            31.2      30.7      33.1      30 uA
hold from enable (us)               1.69      1.84      1.70
==================================  ========  ========  ========  ============================

The peaks are those of a sweep to 120 mV past regulation, not the level
path's saturation (about 3.7 uA times K, or near 180 uA). With 10 mismatch
samples at tt the sink edge spreads from -41.9 to -25.3 mV and the source
edge from 29.6 to 44.1 mV.

On the whole regulator (``load_step`` in the same run) the undershoot is
104.3 to 108.9 mV and the overshoot 80.0 to 101.3 mV over the three corners,
and with 10 mismatch samples at tt and at slow they stay at or below
115.6 mV and 91.5 mV. With every branch idle, ``loop_ac`` gives 61.2 to
82.6 degrees, and ``hold`` shows at most 0.01 mV of ripple 5 us after a 1 mA
kick at every load from 50 uA to 5 mA.

Budgets not met
---------------

* The time to 100 uA is 27 to 30 ns against 20 ns, because the sense node
  has a 9 ns time constant and the output gate swings from its collapsed
  rest level (``doc/failures.rst``).
* K Cs is 50 pF at light load against about 30 pF, so that the undershoot
  keeps its margin with the slower branch. By estimate it falls to about
  12 pF (sink) and 25 pF (source) by 1 mA of pass current.
* The idle current is 31 to 33 uA against 30 uA; the whole regulator draws
  47.3 uA (``iq``) against 80 uA.
* The edges spread too far under mismatch and move with the supply at the
  slow corner (``doc/failures.rst``, ``doc/crossings.rst``).
