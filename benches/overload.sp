Mbarel overload and release

* supply, reference and enable
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS refs 0 0.6
RREF refs vref 10k
VEN ens 0 PULSE(0 {vdd} 100n 10n 10n 1 2)
REN ens en 1k

XDUT vin 0 en vref vout vout mbarel

* 5 mA load throughout, faded out below 0.2 V as in load_step
BLOAD vout 0 I = 5m * (1 - exp(-max(v(vout), 0) / 0.05))

* Pull VOUT to 1.0 V through 0.1 Ohm from 20 us to 120 us, then let go over
* 200 ns. The extra sink takes whatever the pass device delivers above 5 mA.
VPULL pull 0 PWL(0 0 20u 0 20.2u 1 120u 1 120.2u 0)
BPULL vout 0 I = v(pull) * max(v(vout) - 1.0, 0) / 0.1

.include cells/mbarel.spice
.save v(vout) v(pull) v(xdut.xbias.nres)

.control
optran 0 0 0 20n 12u 4u
tran 2n 140u 0 10n
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(vout) v(pull)
.endc
.end
