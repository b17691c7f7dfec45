NLC, nonlinear gate-current correction
======================================

Design
------

The NLC drives the pass gate VG once a load step overloads the loop and stays
idle while the loop is linear. It is built of proportional current-mode
branches, all in ``cells/nlc.spice``:

* One PMOS pair (60u/0.6u, six fingers a side, bulk at the tail, 10 uA tail)
  compares VFB with VREF in weak inversion. Its diode loads carry
  cross-coupled devices at 0.4 of their size, which raise the differential
  current 1.7 times without letting either load node fall to ground within
  40 mV of the edges, so the pair recovers within a few nanoseconds.
* Each branch copies one side of the pair (``XMC1S`` from ``a1`` for the
  sink, ``XMC2R`` from ``a2`` for the source) through a cascode (``XMCC1``,
  ``XMCC2``) whose gate ``vcas`` comes from a 1 uA replica of a load diode
  and a cascode stacked at the same current density, so the copy's drain
  sits at its diode's voltage at every supply. Without it the copies ran 18
  percent high at 3.0 V and the band shrank to 9 mV at the fast corner.
  Each branch subtracts 3.18 units of the 1 uA bias from its copy, and the output thresholds are about 38 uA (sink) and 40 uA (source). The rest, 0.15 uA at idle, flows in a PMOS diode (``ws`` or
  ``wr``) that therefore never switches off while the circuit is armed.
* Small current mirrors multiply that diode current 40 times (sink: x8, x2.5,
  x2 through ``xs`` and ``ps``; source: x8, x5 through ``xr``). Three small
  stages are faster than one wide mirror, whose gate capacitance made the
  first cut slow to turn on.
* The threshold proper is a current of about 35 uA subtracted at the last
  node (``zs`` or ``yr``). At idle that node is held off by it; past the edge
  the surplus flows in a diode that the output device mirrors one to one.
  When VFB returns, the same 35 uA pulls the node off, so the branch stops
  within about 12 ns.
* The output devices are 6u/0.5u for the sink (x0.75) and 2u/0.5u for the
  source (x0.25). Past its edge a branch then adds under 1 mS (sink) or
  0.27 mS (source) from VOUT to VG, against about 19 uS for the amplifier.
  With larger outputs (x2 to x7.5) each firing swung VOUT past the opposite
  edge and the loop went round a limit cycle at 50 uA, 0.2 mA or 0.5 mA
  (``doc/failures.rst``). A weaker source than sink keeps a catch after a
  sink event from ringing back.
* The sink clamp is a 1/300 replica of the pass device on VG against 20 uA;
  above about 6 mA of pass current it steals the drive at the small node
  ``xs``. The source clamp is a 1/30 replica against 0.6 uA; below about
  20 uA of pass current it steals the drive at ``xr`` through a gain of 320,
  and a x4 keeper ``XMKV`` pulls VG down so that neither the source branch
  nor the amplifier's own pull-up can cut the pass device off once armed.
* The arm latch (NOR pair, cleared by ENB) is set once a hold of about
  0.9 us from enable has passed and the sink side is not beyond its edge.
  Until then the sink output is held off (``XMWOFF`` at ``ws``, ``XMZOFF`` at
  ``zs``), the source is held off at ``xr``, and a start current of 12 uA,
  gated by the sink-side detector ``sa``, releases the pass gate and sets the
  soft-start slope near 2.4 V/us. The hold lets VFB settle to half of VOUT
  after enable with a partly charged output (0.4 us), and ends before a
  start ramp does, so the latch is set as VFB reaches the band and the
  source branch catches the end of the ramp.
* While disabled every reference is pulled to its off rail, and ``XMSAOFF``
  holds the detector node ``sak`` high, so no logic input floats.

Figures
-------

From ``signoff run signoff/mbarel.toml`` (bench ``nlc_block``) on the
schematic, typical corner, 1.8 V, 27 C, VG driven at the 50 uA level:

============================ =============== ===============================
figure                        value           budget (architecture)
============================ =============== ===============================
band edge, sink               -31.7 mV        15 to 40 mV at VOUT
band edge, source             +33.9 mV        15 to 40 mV at VOUT
current into VG in the band   15 nA (max)     at most 50 nA
sink, 30 mV past the edge     26 uA           300 uA or more (slow corner)
source, 30 mV past the edge   10 uA           300 uA or more (slow corner)
peak sink / source            49 / 20 uA
turn-on to 10 uA              9.9 / 10 ns     10 ns to 100 uA
turn-off to 1 uA              12.6 / 12 ns    5 ns
start current                 11.8 uA         10 to 20 uA
hold from enable              0.97 us
supply current, idle          40.9 uA         6 uA
supply current, disabled      0.18 uA
============================ =============== ===============================

The transfer and timing budgets of the architecture are not met, and on
purpose for the transfer: the output devices were cut from x7.5 to x0.75 (sink)
and x0.25 (source) after the closed-loop runs showed limit cycles at 50 uA,
0.2 mA and 0.5 mA (``doc/failures.rst``). With them the regulator is stable
in power-up runs at 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.5, 3 and 5 mA, and meets
the undershoot and overshoot rows at typical (``load_step``: 141.1 mV and
118.5 mV, schematic, ``signoff run``), but not the undershoot at slow
(156.6 mV). The idle supply current of 40.9 uA is seven times the block
budget; the whole regulator draws 56.9 uA against the 80 uA row (``iq``). Corners and mismatch of this circuit are run by ``signoff run`` only.

Ports
-----

===== =====================================================================
VIN   supply
VSS   ground
VREF  0.6 V reference, input of the pair
VFB   divider output, input of the pair
VG    pass gate: sink and source outputs, replica gates, start current
IB    1 uA bias current, sunk by ``bias_bm``
ENB   low to run; clears the arm latch and removes every bias when high
===== =====================================================================
