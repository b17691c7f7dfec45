Mbarel start-up

* supply, reference and enable
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS refs 0 0.6
RREF refs vref 10k
VEN ens 0 PULSE(0 {vdd} 100n 10n 10n 1 2)
REN ens en 1k

XDUT vin 0 en vref vout vout mbarel

* resistive load for the load current at 1.2 V
RLOAD vout 0 {1.2 / iload}

.include cells/mbarel.spice
.save v(vout) v(ens) v(vin) v(xdut.xbias.nres)

* discharged output
* The output is held through 1 Ohm during the operating point and let go
* at 1 ns. An .ic would be lost where ngspice falls back to a transient
* operating point, which it does at tt. With the foot open VFB follows VOUT.
VHELD held 0 PWL(0 1 1n 0)
BHOLD vout 0 I = v(held) * v(vout)

.control
tran 1n 15u 0 5n
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
let enable = v(ens) / v(vin)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout) enable ibias
.endc
.end
