Mbarel loop gain

* supply, reference and enable
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS refs 0 0.6
RREF refs vref 10k
VEN en 0 {vdd}

* break between the output and the sense pin, Tian's two injections
XDUT vin 0 en vref vout vsns mbarel
VTIAN vsns vout DC 0 AC 1
ITIAN 0 vout DC 0 AC 0

* ideal sink, the harsher load for phase margin, faded out below 0.2 V so
* that the power-up of the operating point cannot drive a dead output negative
BLOAD vout 0 I = {iload} * (1 - exp(-max(v(vout), 0) / 0.05))

.include cells/mbarel.spice


.control
* Find the operating point by a power-up transient (optran): every source,
* EN included, ramps up over 4 us and the regulator starts by 12 us. Newton
* iteration and stepping are skipped because they did not converge with the
* correction circuit's latch and high-gain branches (doc/failures.rst).
optran 0 0 0 20n 12u 4u
op
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
let vdc = v(vout)
echo "operating point: vout $&vdc V, ibias $&ibias uA"
if ibias lt 0.5 or vdc lt 1.176 or vdc gt 1.224
  echo "loop_ac: not started"
  quit 0
end
echo "ibias_ua = $&ibias"

* series voltage injection
ac dec 30 0.01 1g
let va = v(vout)
let vb = v(vsns)
let ia = -i(vtian)
let va1_re = real(va)
let va1_im = imag(va)
let vb1_re = real(vb)
let vb1_im = imag(vb)
let i1_re = real(ia)
let i1_im = imag(ia)
set wr_singlescale
set wr_vecnames
wrdata loop_ac1.txt va1_re va1_im vb1_re vb1_im i1_re i1_im

* shunt current injection
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 30 0.01 1g
let va = v(vout)
let vb = v(vsns)
let ia = -i(vtian)
let va2_re = real(va)
let va2_im = imag(va)
let vb2_re = real(vb)
let vb2_im = imag(vb)
let i2_re = real(ia)
let i2_im = imag(ia)
wrdata loop_ac2.txt va2_re va2_im vb2_re vb2_im i2_re i2_im
.endc
.end
