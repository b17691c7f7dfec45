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
.ic v(vout)=0 v(xdut.vfb)=0

.control
tran 1n 15u 0 5n
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
let enable = v(ens) / v(vin)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout) enable ibias
.endc
.end
