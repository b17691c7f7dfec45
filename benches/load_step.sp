Mbarel load step

* supply, reference and enable
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS refs 0 0.6
RREF refs vref 10k
VEN ens 0 PULSE(0 {vdd} 100n 10n 10n 1 2)
REN ens en 1k

XDUT vin 0 en vref vout vout mbarel

* load program in amperes: rise, fall, then a fall and a rise 200 ns apart
VPROG prog 0 PWL(0 50u 10u 50u 10.2u 5m 20u 5m 20.2u 50u 30u 50u 30.2u 5m
+ 40u 5m 40.2u 50u 40.4u 50u 40.6u 5m 50u 5m)

* ideal sink, faded out below 0.2 V so that a dead output is not driven negative
BLOAD vout 0 I = v(prog) * (1 - exp(-max(v(vout), 0) / 0.05))

.include cells/mbarel.spice
.save v(vout) v(prog) v(xdut.xbias.nres)

.control
* find the first operating point by a power-up transient, as loop_ac does
optran 0 0 0 20n 12u 4u
tran 1n 50u 0 5n
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout) v(prog) ibias
.endc
.end
