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
enable EN                  CMOS level between VSS and VIN, high to run
output capacitance         100 pF, on chip
trim                       none
=========================  ====================================================

You must supply the reference. Every figure in this datasheet was simulated
with VREF driven from an ideal 0.6 V source through 10 kOhm, and with VSNS
joined to VOUT at the load. The output voltage is not trimmed, so its spread
over corners and mismatch is the one given in the table.

Results
-------

.. include:: datasheet_table.rst

The table is generated from the report of ``signoff run signoff/mbarel.toml``
at commit ee1f6eb.
In that run the error amplifier and the NLC are simulated from their extracted
layouts, and the bias, pass device, divider and output capacitor from their
schematics. Each row gives the worst figure over the typical, slow and fast
corners and the mismatch samples, and rows whose figure comes from the
Verilog-A model are marked "model" in the last column.

Loop model
----------

A continuous Verilog-A model of the loop and the NLC (``model/mbarel.va``) is
fitted at each corner to the block benches and stepped beside the
transistors. You can use it for records that are too long for the
transistors, such as a burst of load steps (``doc/burst.rst``). At tt it is
optimistic: its undershoot is 32 percent below the extracted
transistors', outside the specification's 20 percent, in the run of the
table (``doc/model.rst``).

Curves
------

Every curve below is drawn by ``tools/plots.py`` (``make plots``) from the
records of that same run at ee1f6eb, and the caption line of each picture
names the folder that the records came from. In that run the error amplifier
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

The supply rejection at 5 mA with a 240 Ohm load (solid) and with an ideal
5 mA sink (dashed), from bench ``psr`` of ``signoff run signoff/mbarel.toml``
at tt, slow and fast.
It is about 32 dB at 100 kHz at every corner and falls to about 0 dB near
10 MHz, where ripple on VIN reaches the output almost unattenuated.

.. image:: plot_startup.png
   :width: 100%

The start-up from a discharged output at 50 uA and at 5 mA once EN rises at
0.1 us, from bench ``startup`` of ``signoff run signoff/mbarel.toml`` at tt,
slow and fast. From at most 3.4 us after EN rises the output stays within
2 percent of its final value, and it overshoots most at the fast corner and
50 uA.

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
