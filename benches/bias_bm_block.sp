bias_bm block testbench

* drive the supply and the enable
VDD vin 0 {vdd}
VBLK vin vin_blk 0
VEN en_src 0 PULSE(0 {vdd} 100n 10n 10n 30u 100u)
REN en_src en 1k

* start every node at zero
.ic v(en)=0 v(enb)=0 v(ib_ea)=0 v(ib_nlc)=0
.ic v(xbias.en_n)=0 v(xbias.en_int)=0 v(xbias.pgate)=0 v(xbias.ngate)=0
.ic v(xbias.nres)=0 v(xbias.r1)=0 v(xbias.r2)=0 v(xbias.r3)=0 v(xbias.r4)=0
.ic v(xbias.vcas)=0 v(xbias.ea_mid)=0 v(xbias.nlc_mid)=0 v(xbias.bleed)=0 v(xbias.startg)=0 v(xbias.xck.1)=0

* place the bias block
XBIAS vin_blk 0 en enb ib_ea ib_nlc bias_bm

* load the outputs with consumer diodes
VMEA vin sea 0
XPEA ib_ea ib_ea sea sea sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
VMNLC vin snlc 0
XPNLC ib_nlc ib_nlc snlc snlc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.option method=gear reltol=1e-4

.control
echo "bias_bm block: transient from the all-zero state"
tran 2n 50u

* read the core current 1 us after enable
* The core resistor is 62.2 kOhm at the typical corner.
meas tran vres find v(xbias.nres) at=1.1u
let ibias = vres / 62.2e3 * 1e6
echo "ibias_ua = $&ibias"

* average the settled currents
meas tran iea avg i(VMEA) from=27u to=29u
meas tran inlc avg i(VMNLC) from=27u to=29u
meas tran iblk avg i(VBLK) from=27u to=29u
let iea_ua = iea * 1e6
let inlc_ua = inlc * 1e6
let idd_on = (iblk + iea + inlc) * 1e6
echo "iea_ua = $&iea_ua"
echo "inlc_ua = $&inlc_ua"
echo "idd_on_ua = $&idd_on"

* count output leakage in the disabled current
meas tran ioff avg i(VBLK) from=45u to=50u
meas tran ioffea avg i(VMEA) from=45u to=50u
meas tran ioffnlc avg i(VMNLC) from=45u to=50u
let idd_off = (ioff + ioffea + ioffnlc) * 1e6
echo "idd_off_ua = $&idd_off"
.endc
.end
