Mbarel start-up from a charged output

* supply, reference and enable
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS refs 0 0.6
RREF refs vref 10k
VEN ens 0 PULSE(0 {vdd} 100n 10n 10n 1 2)
REN ens en 1k

XDUT vin 0 en vref vout vout mbarel

* light resistive load, which discharges the output least
RLOAD vout 0 24k

.include cells/mbarel.spice
.save v(vout) v(ens) v(vin) v(xdut.xbias.nres)

* output left charged from the last burst, divider foot open
* The output is held through 1 Ohm during the operating point and let go
* at 1 ns. An .ic would be lost where ngspice falls back to a transient
* operating point, which it does at tt. With the foot open VFB follows VOUT.
VHELD held 0 PWL(0 1 1n 0)
BHOLD vout 0 I = v(held) * (v(vout) - {vpre})

.control
tran 1n 15u 0 5n
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
let enable = v(ens) / v(vin)
set wr_singlescale
set wr_vecnames
wrdata startup_charged.txt v(vout) enable ibias
.endc
.end
