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
.ic v(vout)={vpre} v(xdut.vfb)={vpre}

.control
tran 1n 15u 0 5n
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
let enable = v(ens) / v(vin)
set wr_singlescale
set wr_vecnames
wrdata startup_charged.txt v(vout) enable ibias
.endc
.end
