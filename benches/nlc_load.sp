nlc gain against load

* supplies, reference and VSNS at rest
VIN vin 0 {vdd}
VREF vref 0 0.6
VSNS vsns 0 1.2

* VFB 50 mV low from 7 us, 50 mV high from 10 us (VOUT 100 mV off)
VOFS ofs 0 pwl(0 0 6u 0 7u -0.05 9u -0.05 10u 0.05 12u 0.05)
BFB vfbs 0 V = v(vref) + v(ofs)
RFB vfbs vfb 1k

* enable at 2 us, and the 1 uA bias sink of each copy after it
VENB enb 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)

* copy of the pass device with its drain at 1.2 V, for the gate levels
VSGP vin gp 0
VDP dp 0 1.2
XP vin gp dp pass_pmos

* Five copies of the correction circuit, VG of each held where the pass
* device carries 50 uA, 0.2, 0.5, 1 or 2 mA, and its gate current measured
* on its own pin
VG50U vg50u 0 {vdd - 0.6}
VM50U vg50u vgn50u 0
IIB50U ib50u 0 pwl(0 0 2u 0 2.2u 1u)
XN50U vin 0 vref vfb vsns vgn50u ib50u enb nlc
VG200U vg200u 0 {vdd - 0.6}
VM200U vg200u vgn200u 0
IIB200U ib200u 0 pwl(0 0 2u 0 2.2u 1u)
XN200U vin 0 vref vfb vsns vgn200u ib200u enb nlc
VG500U vg500u 0 {vdd - 0.6}
VM500U vg500u vgn500u 0
IIB500U ib500u 0 pwl(0 0 2u 0 2.2u 1u)
XN500U vin 0 vref vfb vsns vgn500u ib500u enb nlc
VG1M vg1m 0 {vdd - 0.6}
VM1M vg1m vgn1m 0
IIB1M ib1m 0 pwl(0 0 2u 0 2.2u 1u)
XN1M vin 0 vref vfb vsns vgn1m ib1m enb nlc
VG2M vg2m 0 {vdd - 0.6}
VM2M vg2m vgn2m 0
IIB2M ib2m 0 pwl(0 0 2u 0 2.2u 1u)
XN2M vin 0 vref vfb vsns vgn2m ib2m enb nlc

.option method=gear reltol=1e-4
.control
* read the gate level of each pass current from a sweep of the copy
echo "nlc_load: gate levels of the pass device"
dc VSGP 1.2 0.2 -5m
meas dc gate50u find v(gp) when i(vdp)=50u
meas dc gate200u find v(gp) when i(vdp)=200u
meas dc gate500u find v(gp) when i(vdp)=500u
meas dc gate1m find v(gp) when i(vdp)=1m
meas dc gate2m find v(gp) when i(vdp)=2m

alter vg50u dc = gate50u
let v = gate50u
echo "vg_50u_v = $&v"
alter vg200u dc = gate200u
let v = gate200u
echo "vg_200u_v = $&v"
alter vg500u dc = gate500u
let v = gate500u
echo "vg_500u_v = $&v"
alter vg1m dc = gate1m
let v = gate1m
echo "vg_1m_v = $&v"
alter vg2m dc = gate2m
let v = gate2m
echo "vg_2m_v = $&v"

* turn the copy off, then average each copy's current in both branches
alter vsgp dc = 0.2
echo "nlc_load: sink and source currents at five pass currents"
tran 5n 12u 0 5n
meas tran sink avg i(vm50u) from=8.5u to=8.9u
meas tran source avg i(vm50u) from=11.5u to=11.9u
let v = sink * 1e6
echo "sink_50u_ua = $&v"
let v = -source * 1e6
echo "source_50u_ua = $&v"
meas tran sink avg i(vm200u) from=8.5u to=8.9u
meas tran source avg i(vm200u) from=11.5u to=11.9u
let v = sink * 1e6
echo "sink_200u_ua = $&v"
let v = -source * 1e6
echo "source_200u_ua = $&v"
meas tran sink avg i(vm500u) from=8.5u to=8.9u
meas tran source avg i(vm500u) from=11.5u to=11.9u
let v = sink * 1e6
echo "sink_500u_ua = $&v"
let v = -source * 1e6
echo "source_500u_ua = $&v"
meas tran sink avg i(vm1m) from=8.5u to=8.9u
meas tran source avg i(vm1m) from=11.5u to=11.9u
let v = sink * 1e6
echo "sink_1m_ua = $&v"
let v = -source * 1e6
echo "source_1m_ua = $&v"
meas tran sink avg i(vm2m) from=8.5u to=8.9u
meas tran source avg i(vm2m) from=11.5u to=11.9u
let v = sink * 1e6
echo "sink_2m_ua = $&v"
let v = -source * 1e6
echo "source_2m_ua = $&v"
.endc
.end
