Mbarel hold after a load kick

* supply, reference and enable
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS refs 0 0.6
RREF refs vref 10k
VEN ens 0 PULSE(0 {vdd} 100n 10n 10n 1 2)
REN ens en 1k

XDUT vin 0 en vref vout vout mbarel

* load program in amperes: iload, then a 1 mA kick from 8 us with 20 ns edges
VPROG prog 0 PWL(0 {iload} 8u {iload} 8.02u {iload + 1e-3} 9u {iload + 1e-3}
+ 9.02u {iload} 20u {iload})

* ideal sink, faded out below 0.2 V so that a dead output is not driven negative
BLOAD vout 0 I = v(prog) * (1 - exp(-max(v(vout), 0) / 0.05))

.include cells/mbarel.spice
.save v(vout) v(prog) v(xdut.xbias.nres)

.control
* find the first operating point by a power-up transient, as loop_ac does
optran 0 0 0 20n 12u 4u
tran 1n 20u 0 5n
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(vout) v(prog) ibias
.endc
.end
