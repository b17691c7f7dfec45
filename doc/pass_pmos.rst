Pass device
===========

The pass device is one sg13_hv_pmos of 1500 um at L = 0.5 um, in 150 fingers of 10 um with shared drains. Its size is set at both ends of the load range.

At the heavy end (slow corner, 1.6 V, 5 mA) it must stay in saturation at a 0.4 V drop with its gate at 0.4 V or above. At the light end (fast corner, 3.0 V, 85 C, 53 uA) its gate must sit well inside the amplifier's upper swing, which reaches VIN - 0.15 V, because a wide hot device leaks close to the light load.

The figures below come from ``pass_pmos_block`` on the schematic, run with ``signoff sim signoff/mbarel.toml pass_pmos_block --corner CORNER``. The heavy end is taken at VSD = 0.4 V, the light end with the drain at 1.2 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - VSG at 5 mA
     - Gate at 5 mA
     - VSG at 53 uA
     - Drain current at VSG = 0.25 V
   * - tt, 1.8 V, 27 C
     - 0.940 V
     - 0.86 V
     - 0.558 V
     - 0.02 uA
   * - slow (ss, 1.6 V, -20 C)
     - 1.032 V
     - 0.57 V
     - 0.678 V
     - 0.0001 uA
   * - fast (ff, 3.0 V, 85 C)
     - 0.836 V
     - 2.16 V
     - 0.411 V
     - 1.9 uA

At the slow corner the gate must reach 0.57 V for 5 mA, which leaves 0.17 V above the 0.4 V floor. At the fast corner the light-load gate sits at VIN - 0.41 V, 0.26 V inside the amplifier's swing, and the device carries only 1.9 uA at VSG = 0.25 V. The failing case of the plan, in which a 2 mm device leaked 40 to 150 uA at VSG = 0.3 V, does not occur with the kit's models at this size. The device's gate capacitance of about 3.5 pF is part of C1 in the loop budget.
