Mbarel bias start-up

* supply ramped in 100 ns, reference, enable at 300 ns
VSUP vsup 0 PWL(0 0 100n {vdd})
RSUP vsup vin 1
VREFS refs 0 0.6
RREF refs vref 10k
VEN ens 0 PULSE(0 {vdd} 300n 10n 10n 1 2)
REN ens en 1k

XDUT vin 0 en vref vout vout mbarel
RLOAD vout 0 24k

.include cells/mbarel.spice
.save v(xdut.xbias.nres)

.control
* start every node from zero
tran 1n 2u 0 5n uic
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
meas tran ibias_ua find ibias at=1.305u
.endc
.end
