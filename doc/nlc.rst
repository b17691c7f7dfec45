NLC, nonlinear gate-current correction
======================================

Design
------

The NLC is a pair of threshold comparators that drive the pass gate VG hard
once the loop is overloaded and stay off while it is linear. Each comparator
is a PMOS pair (20u/2u, four fingers a side) comparing VFB with VREF, with a
2 uA tail and a current-mirror load, so its output node carries the difference
of the two drain currents. A matched sink of 0.19 uA on that node is the
intentional imbalance that sets the band edge. The difference current must
exceed it before the node (``xs`` for the sink side, ``xr`` for the source
side) leaves ground. Because both inputs see VREF, the edges follow the
regulation point over corners. A PMOS cascode with its gate at VSS keeps the
large pair drains off the output node, and a small NMOS diode caps its swing.

A skewed inverter, whose pull-up is limited to 1 uA, turns the node into a
logic level with a threshold near the NMOS threshold at every supply. The
logic gates a switched current mirror. The sink output is 2000 times a
0.25 uA diode (``vbn``), about 400 uA, and the source output is 2000 times a
0.25 uA PMOS diode (``vbp``), about 500 uA. Inside the band both outputs are
open switches, so they add no pole to the loop. While a comparator fires, its
tail and threshold current are both raised four times. Their ratio, and so
the edge, is unchanged, but the node is discharged faster when VFB returns.

Ports
-----

===== ========= ===========================================================
Port  Direction Connection
===== ========= ===========================================================
VIN   supply    input supply, 1.6 V to 3.0 V
VSS   supply    ground
VREF  input     reference, 0.6 V (gates only)
VFB   input     divider tap (gates only)
VG    output    pass gate, sinks and sources current
IB    bias      1 uA sunk by bias_bm, diode-connected PMOS from VIN inside
ENB   input     high disables, VIN level
===== ========= ===========================================================

Clamps
------

Each branch is stopped by a replica of the pass device (sg13_hv_pmos,
L = 0.5u, gate on VG, source at VIN). The sink replica is 1/3000 of the pass
device and runs only while the sink fires. Its current is compared with 2 uA
from ``vbn``, so the sink stops (``ck`` high) near 6 mA of pass current. The
source replica is 1/100 of the pass device and its 0.25 uA reference only
runs while the source fires, so the source stops (``sc_ok`` low) near 25 uA
of pass current. Neither clamp draws current when its branch is idle.

Start and arm latch
-------------------

The arm latch (``arm``) is two cross-coupled NOR gates cleared while ENB is
high. Until it is set, the source branch is disabled and the sink branch
delivers only the start current of about 11 uA (a 60x copy of ``vbn``),
which releases the pass gate and sets the soft-start slope. The latch is set
when the hold is over and the sink comparator is off, that is, when VFB first
reaches the lower band edge. The hold is a 0.1 uA mirror charging 63 fF of
cap_cmim (``hold``) into a skewed inverter (``hd_n``). Because the hold
current comes from IB, the latch cannot set before the bias has started. You
should note that the hold detector uses a plain skewed inverter. A pull-up
taken from the bias left ``hd_n`` undriven before the bias was up and let the
latch set 0.4 us after enable.

Results
-------

The figures below come from the schematic, bench ``benches/nlc_block.sp``,
one run at each corner. VG is held at the light-load gate voltage of a copy
of the pass device at 50 uA. Edges are referred to VOUT (twice VFB - VREF).
Timing is from VFB crossing the edge (1 ns ramp to 30 mV beyond it) to
100 uA, and from VFB re-entering the band (back to VREF) to below 1 uA.

================ ====== ====== ====== ===================
Figure           tt     slow   fast   Target
================ ====== ====== ====== ===================
edge_lo_mv       -26.6  -22.9  -30.1  -15 to -40
edge_hi_mv       26.6   22.9   30.1   15 to 40
idle_na          0.001  0.002  0.17   below 50
sink_ua          409    367    502    300 or more (slow)
source_ua        522    446    582    300 or more (slow)
peak_sink_ua     859    657    1883   up to about 1000
peak_source_ua   649    528    728    up to about 1000
ton_sink_ns      25.6   24.9   29.6   10
toff_sink_ns     20.9   25.7   25.3   5
ton_source_ns    25.6   24.8   30.1   10
toff_source_ns   21.0   26.3   25.6   5
istart_ua        11.0   9.1    14.3   10 to 20
hold_us          1.29   1.43   1.28   0.7 to 1.5
iq_nlc_ua        5.69   5.65   5.80   6 (tt)
ioff_ua          0.0004 0.065  0.0012 0.1 (fast)
================ ====== ====== ====== ===================

The turn-on and turn-off times miss their targets by a factor of two to five,
and the sink peak at the fast corner is 1.9 mA. The comparator output node is
slewed by less than 1 uA across about 0.5 V, which sets both delays. Mismatch
has not been run, and neither clamp has been exercised with VG moving.

Failures met during design
--------------------------

=============================== ========================================= ============================================
Symptom                         Cause                                     Fix
=============================== ========================================= ============================================
Start current 15 nA at first    600 fF on ``vbn`` charged by 0.25 uA      decoupling cut to 63 fF
Release took 60 ns              ``xs`` rose to 1.25 V while firing and    NMOS diode caps ``xs``, tail and threshold
                                was pulled down by the threshold current  boosted 4x while firing
                                alone
Band edges at 39 to 43 mV       cap diode took current below the          weaker diode, threshold current cut to 3/4
                                threshold
No transfer at 3.0 V            cascode bulk at VIN raised its threshold  cascode bulk tied to its source
                                above the tail node
No transfer at 3.0 V            skewed inverter threshold above the       1 uA limit in series with its pull-up
                                capped ``xs`` swing
Latch set 0.4 us after enable   hold detector pull-up came from the bias  plain skewed inverter on ``hold``
Noise on the gate current       holding source also fed the 9 pF load     ammeter on the NLC's own VG pin
=============================== ========================================= ============================================

Probe points
------------

Useful nodes inside the subcircuit are ``xs``, ``xr`` (comparator outputs),
``sa``, ``ra`` (branch active), ``arm``, ``set``, ``hold``, ``hd_n``,
``vbn``, ``vbp``, ``nth``, ``tails``, ``tailr``, ``ck``, ``sc_ok``,
``gsink``, ``gstart`` and ``gsrc``.
