Mbarel quiescent current

* supply, reference and enable
VSUP vsup 0 {vdd}
RSUP vsup vin 1
VREFS refs 0 0.6
RREF refs vref 10k
VEN ens 0 PULSE(0 {vdd} 100n 10n 10n 1 2)
REN ens en 1k

XDUT vin 0 en vref vout vout mbarel

* 50 uA sink, measured apart so that it can be taken out
VMEAS vout sink 0
BLOAD sink 0 I = 50u * (1 - exp(-max(v(sink), 0) / 0.05))

.include cells/mbarel.spice
.save v(vout) i(vsup) i(vmeas) v(xdut.xbias.nres)

.control
tran 2n 20u 0 20n
let ibias = v(xdut.xbias.nres) / 62.2e3 * 1e6
let iq = (-i(vsup) - i(vmeas)) * 1e6
meas tran iq_avg avg iq from=18u to=20u
meas tran vout_end avg v(vout) from=18u to=20u
meas tran ib_end find ibias at=20u
echo "settled: vout $&vout_end V, ibias $&ib_end uA, quiescent $&iq_avg uA"
if ib_end ge 0.5 and vout_end ge 1.176 and vout_end le 1.224
  echo "iq_ua = $&iq_avg"
end
.endc
.end
