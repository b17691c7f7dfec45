Mbarel datasheet
================

Mbarel is a low-dropout regulator for IHP SG13G2 that supplies 1.2 V at 50 uA
to 5 mA from a 1.6 V to 3.0 V input. Its 100 pF output capacitor is on chip,
so you connect no capacitor at the load. It is meant for the synthesizer
domain of a burst-mode radio, which is switched on and off between bursts and
steps its load quickly.

A folded-cascode error amplifier drives a common-source PMOS pass device, with
Miller compensation from the pass gate to the output. A nonlinear gate-current
correction circuit (NLC) watches the output level and its rate of change. It
stays idle while the loop is linear, and sinks or sources a large current at
the pass gate once a fast load step overloads the loop. Every device is an
sg13_hv transistor or a kit passive.

Pins
----

===== ==============================================================
Pin   Function
===== ==============================================================
VIN   input supply, 1.6 V to 3.0 V
VSS   ground
EN    enable, VIN-level CMOS input, high to run
VREF  0.6 V reference
VOUT  regulated output, 1.2 V
VSNS  sense input of the divider, joined to VOUT at the load
===== ==============================================================

Operating conditions
--------------------

=========================  ====================================================
Condition                  Range or connection
=========================  ====================================================
input supply VIN           1.6 V to 3.0 V
load current               50 uA to 5 mA
temperature                -20 C to 85 C
reference VREF             0.6 V, from an ideal source through 10 kOhm
sense input VSNS           joined to VOUT at the load
enable EN                  CMOS level between VSS and VIN, high to run, held
                           low while VIN ramps up
output capacitance         100 pF, on chip
trim                       none
=========================  ====================================================

Raise EN only once VIN has reached its level. With EN tied to VIN, a fast
supply ramp at 3.0 V drives VOUT well above 1.32 V.

You must supply the reference. The regulator benches, which simulate the
whole of Mbarel, drive VREF from an ideal 0.6 V source through 10 kOhm and
join VSNS to VOUT at the load, as the table above asks. The block benches
do not. In particular the ``nlc_*`` rows come from ``nlc_block``, which
drives the NLC alone with an ideal 0.6 V VREF and a programmed VSNS, so
they describe the block under those drives. The connections of every bench
are given under `Bench conditions`_. The output voltage is not trimmed, so
its spread over corners and mismatch is the one given in the table.

Results
-------

.. include:: datasheet_table.rst

At ss, 1.6 V and 85 C a 50 uA to 5 mA step that starts soon after the output
first comes within 2 percent after enable undershoots by more than 150 mV
(162.0 mV at that moment, ``doc/crossings.rst``).

The table is generated from the report of ``signoff run signoff/mbarel.toml``
at commit 29590d4, the run of ``.ci/run`` on a clean clone.
In that run the error amplifier and the NLC are simulated from their extracted
layouts, and the bias, pass device, divider and output capacitor from their
schematics. Each row gives the worst figure over the typical, slow and fast
corners and the mismatch samples, and rows whose figure comes from the
Verilog-A model are marked "model" in the last column.

Bench conditions
----------------

Every bench finds an operating point before its analysis. Where ngspice's
Newton iteration, gmin stepping and source stepping all fail, it falls back
without an error to a transient of 10 us from the sources' values at time
zero and takes its end as the operating point. A node with a slow time
constant can then still be moving, and ``.ic`` values are not kept, so no
bench relies on ``.ic`` alone. ngspice notes such a run with "Transient op
started", and so does every bench that asks for a power-up transient
(``optran``) on purpose, which is why signoff's report marks almost every
bench. A regulator bench prints its figures only when the bias core carries
at least 0.5 uA and VOUT lies within 1.176 V to 1.224 V, so an operating
point that leaves the regulator dead gives no figure rather than a passing
one.

.. list-table::
   :header-rows: 1
   :widths: 18 37 45

   * - Bench
     - VREF and VSNS
     - Operating point
   * - ``regulate``, ``iq``, ``disabled``
     - VREF through 10 kOhm, VSNS joined to VOUT
     - EN is low at time zero, so the operating point is that of the disabled
       regulator, found by ngspice's own sequence and, where that fails, by
       the fallback. The regulator then starts from enable at 0.1 us in the
       transient.
   * - ``startup``, ``startup_charged``
     - VREF through 10 kOhm, VSNS joined to VOUT
     - As ``regulate``, with VOUT held at 0 V, 0.6 V or 1.1 V through 1 Ohm
       until 1 ns, so the starting level holds whichever way the operating
       point is found.
   * - ``startup_step``
     - VREF through 10 kOhm, VSNS joined to VOUT
     - As ``startup`` from 0 V at 50 uA. A second run repeats the start with
       the load step beginning at the moment the first run's VOUT reached
       1.176 V.
   * - ``rest_vg``
     - VREF through 10 kOhm to both the amplifier and the NLC, VSNS joined
       to VOUT, the NLC's gate current on its own pin as in ``firing``
     - As ``regulate``, with ``settle`` (30 us) at each load before the
       current is read.
   * - ``load_step``, ``hold``
     - VREF through 10 kOhm, VSNS joined to VOUT
     - Power-up transient by ``optran`` (no Newton iteration or stepping,
       12 us, sources ramped over 4 us) with EN low, then a start from
       enable at 0.1 us in the transient.
   * - ``loop_ac``, ``psr``
     - VREF through 10 kOhm. VSNS is joined to VOUT, in ``loop_ac`` through
       the 0 V source of the loop injection.
     - Power-up transient by ``optran`` as above with EN high, so the
       regulator starts inside it. The AC analysis linearises its end.
   * - ``firing``
     - As ``loop_ac``, with the NLC's own reference ``nlcofs`` away from
       VREF
     - As ``loop_ac``.
   * - ``bias_start``
     - VREF through 10 kOhm, VSNS joined to VOUT
     - None. ``uic`` starts every node at 0 V, and the supply ramps up in
       100 ns.
   * - ``nlc_block``
     - NLC alone. VREF from an ideal 0.6 V source, VSNS from a programmed
       source through 100 Ohm, VFB from an offset program or the divider.
     - ngspice's own sequence and the fallback, with EN low until 2 us. Each
       rate run finds its own.
   * - ``ea_fc_block``
     - Amplifier with an ideal 1 uA bias, VREF through 10 kOhm, sense node
       joined to VOUT through the 1 GH loop break
     - ``.nodeset`` on the outputs, gates and amplifier nodes, then ``op``.
   * - ``bias_bm_block``
     - Bias block alone
     - ``.ic`` at 0 V on every node, then ngspice's own sequence.
   * - ``pass_pmos_block``
     - Pass device alone
     - DC sweeps of the gate, and a plain ``op`` at 1 mA.
   * - ``nlc_gate``
     - NLC alone, at rest, with VREF and VFB from ideal 0.6 V sources and
       VSNS at 1.2 V. Each output gate is forced by a source once armed.
     - ngspice's own sequence and the fallback, with EN low until 2 us.
   * - ``nlc_load``
     - NLC alone, five copies with VG held at five pass currents
     - As ``nlc_gate``.
   * - ``fb_div_block``
     - Divider driven at VSNS, with the amplifier and the NLC biased on VFB
       and VOUT held at 1.2 V
     - A DC sweep of a pass-device copy for the gate level, then ``op``.
   * - ``capacitors``
     - The capacitor units of the cells alone
     - ``op`` of a deck with no active device.
   * - ``model``
     - Transistor runs through the decks of ``pass_pmos_block``,
       ``fb_div_block``, ``capacitors``, ``nlc_block``, ``nlc_load``,
       ``nlc_gate``, ``ea_fc_block`` and ``load_step``
     - As those benches. The model's own decks seed VOUT at 1.2 V and the
       gate at its light-load level with ``.nodeset`` for the load step, and
       use a plain ``op`` elsewhere.

In ``signoff sim`` at tt (commit 66bae36, error amplifier and NLC
extracted) ``iq`` and ``startup`` at 50 uA reached their operating point by
the fallback, and ``regulate``, ``disabled`` and ``nlc_block`` by gmin
stepping.

Loop model
----------

A continuous Verilog-A model of the loop and the NLC (``model/mbarel.va``) is
fitted at each corner to the block benches and stepped beside the
transistors. You can use it for records that are too long for the
transistors, such as a burst of load steps (``doc/burst.rst``). Its
undershoot on the 50 uA to 5 mA step lies within 0.23 percent of the
extracted transistors' at tt, and within 5.4 and 8.9 percent at slow and
fast, in the run of the table above (``doc/model.rst``). On two steps that arrive 0.6 us apart it is
pessimistic, so treat the burst record as a bound.

Curves
------

Every curve below is drawn by ``tools/plots.py`` (``make plots``) from the
records of that same run, and the caption line of each picture names the
bench, the corners, the netlists and the run with its commit. In that run the error amplifier
and the NLC are simulated from their extracted layouts and the other blocks
from their schematics. The corners are those of the table: tt at 1.8 V and 27 C, slow at
1.6 V and -20 C, and fast at 3.0 V and 85 C.

.. image:: plot_load_step.png
   :width: 100%

The load steps from 50 uA to 5 mA and back with 200 ns edges, from bench
``load_step`` of ``signoff run signoff/mbarel.toml`` at tt, slow and fast. On
the rise the output reaches its lowest point about 40 ns into the edge and is
back within 1 percent after about 0.2 us. On the fall the slow corner rings
once and takes 1.3 us to settle.

.. image:: plot_loop_gain.png
   :width: 100%

The loop gain at 50 uA (dashed) and 5 mA (solid) with every NLC branch idle,
from bench ``loop_ac`` of ``signoff run signoff/mbarel.toml`` at tt, slow and
fast. The legend gives the phase margin of each curve, which is lowest at the
fast corner and 50 uA.

.. image:: plot_psr.png
   :width: 100%

The supply rejection at 5 mA with a 240 Ohm load (left) and with an ideal
5 mA sink (right), from bench ``psr`` of ``signoff run signoff/mbarel.toml``
at tt, slow and fast. The two loads give curves within a fraction of a dB of
each other.
It is about 32 dB at 100 kHz at every corner and falls to about 0 dB near
10 MHz, where ripple on VIN reaches the output almost unattenuated.

.. image:: plot_startup.png
   :width: 100%

The start-up from a discharged output at 50 uA and at 5 mA once EN rises at
0.1 us, from bench ``startup`` of ``signoff run signoff/mbarel.toml`` at tt,
slow and fast. EN is dotted, on its own axis as a fraction of VIN. From at
most 3.4 us after EN rises the output stays within 2 percent of its final
value, and it overshoots most at the fast corner and 50 uA. Before the pass
device conducts, the amplifier and the NLC's start current pull VG down
from VIN, and Cc (5 pF) couples that fall into the output, so at the slow
corner and 50 uA VOUT dips to about -24 mV near 2.2 us (``signoff sim
signoff/mbarel.toml startup --corner slow`` at 66bae36). At 5 mA the
240 Ohm load holds the dip to about -2 mV.

.. image:: plot_nlc_transfer.png
   :width: 100%

The current that the NLC drives into the pass gate while VFB is swept slowly
from 60 mV below VREF to 60 mV above it, plotted against the offset of VOUT
(twice that of VFB). It comes from bench ``nlc_block`` of ``signoff run signoff/mbarel.toml`` at
tt, slow and fast, with the gate held at its 50 uA level. The circuit drives less than 1 uA
from 31 to 35 mV below regulation to 32 to 39 mV above it. Beyond these edges
it sinks current from the gate on a low output and sources current into it on
a high one, at about 0.7 uA per mV of VOUT at tt.

Layout
------

The error amplifier and the NLC are drawn. Their pictures are made from the
GDS by ``make layout-image``.

.. image:: ea_fc_layout.png
   :width: 100%

.. image:: nlc_layout.png
   :width: 100%
