* Nonlinear gate-current correction

.subckt nlc VIN VSS VREF VFB VG IB ENB

* local enable
XMENP en ENB VIN VIN sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN en ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference currents
XMIB IB IB VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA unit
XMIBOFF IB en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBN vbn IB VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDBN vbn vbn VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nmos unit, 1 uA
XMBNOFF vbn ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBZ vbz IB VIN VIN sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 2 uA
XMDBZ vbz vbz VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short-channel reference for the sink threshold
XMBZOFF vbz ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBP vbp vbn VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA
XMDBP vbp vbp VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short-channel reference for the source threshold
XMBPOFF vbp en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMVC vcas IB VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA into a replica of the load diode and the cascode
XMVC1 vcas vcas vc1 VSS sg13_hv_nmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ like the cascode, at the same current density
XMVC2 vc1 vc1 VSS VSS sg13_hv_nmos w=1.2u l=1u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ like the load diodes, at the same current density
XMVCOFF vcas ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* shared input pair
XMP1 a1 VFB tail tail sg13_hv_pmos w=60u l=0.6u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ weak inversion
XMP2 a2 VREF tail tail sg13_hv_pmos w=60u l=0.6u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMT tail IB VIN VIN sg13_hv_pmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 10 units

* Diode loads with cross-coupled devices at 0.4 of their size raise the
* differential current 1.7 times; at 0.4 no node of the pair swings to
* ground within 40 mV of the edges, so the pair recovers fast.
XMD1 a1 a1 VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD2 a2 a2 VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMX1 a1 a2 VSS VSS sg13_hv_nmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMX2 a2 a1 VSS VSS sg13_hv_nmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* sink branch, threshold and gain
XMC1S ws1 a1 VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of the sink side
XMCC1 ws vcas ws1 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode keeps the copy drain at the level of its diode at every supply
XMTHS ws IB VIN VIN sg13_hv_pmos w=12.7u l=2u ng=4 as=3.365p ad=2.413p ps=21.17u pd=14.22u $ 3.18 units against 3.33 uA idle in the copy: 0.15 uA idle in the diode
XMDWS ws ws VIN VIN sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ never off while armed, so ws starts from its working level
XMWOFF ws arm VIN VIN sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the sink gain stage off until armed
XMGS1 xs ws VIN VIN sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ x8, three small stages are faster than one large mirror
XMDXS xs xs VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGS2 ps xs VSS VSS sg13_hv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ x2.5
XMDPS ps ps VIN VIN sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGS3 zs ps VIN VIN sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ x2, so zs receives 40 times the diode current
XMDZS zs zs VSS VSS sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ stays on while the branch acts, so the output follows within a nanosecond
XMBZS zs vbz VSS VSS sg13_hv_nmos w=31u l=0.5u ng=2 as=10.54p ad=5.89p ps=63.36u pd=31.76u $ about 38 uA threshold at the output, pulls zs off fast
XMZOFF zs armb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the sink off until armed
XMOS VG zs VSS VSS sg13_hv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ x0.75: a larger output gives the branch more gain than the loop can carry at light load, at the fast corner first

* sink clamp near 6 mA of pass current, at the small node xs
XMRKS ck VG VIN VIN sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 1/300 of the pass device
XMCKR ck vbz VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 20 uA
XMCKD ck ck VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCKX xs ck VSS VSS sg13_hv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ x12: steals the drive at xs once the pass current passes 6 mA

* sink activity for the arm latch and the start current
XMSAC sak a1 VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ quarter copy of the sink side
XMSAR sak IB VIN VIN sg13_hv_pmos w=5.6u l=2u as=1.904p ad=1.904p ps=11.88u pd=11.88u $ 1.4 units: sak falls once the copy passes 5.6 uA, just inside the edge
XMSAOFF sak en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds sak high while disabled: a floating sak drew 6.6 uA through the inverter at 3.0 V
XMSAP1 sa sak VIN VIN sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sa is high while the sink side is beyond its edge
XMSAN1 sa sak VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start current until armed
XMST1 VG sa st1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMST2 st1 armb st2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMST3 st2 vbn VSS VSS sg13_hv_nmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 12 uA: a soft-start slope of about 2.4 V/us that the armed source branch can catch

* source branch, threshold and gain
XMC2R wr1 a2 VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of the source side
XMCC2 wr vcas wr1 VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMTHR wr IB VIN VIN sg13_hv_pmos w=12.7u l=2u ng=4 as=3.365p ad=2.413p ps=21.17u pd=14.22u $ 3.18 units
XMDWR wr wr VIN VIN sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ never off while armed
XMGR xr wr VIN VIN sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ x8, xr on while armed
XMDXR xr xr VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMXOFF xr armb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the source off until armed
XMGXR yr xr VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ x5, so yr draws 40 times the diode current
XMDYR yr yr VIN VIN sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMBYR yr vbp VIN VIN sg13_hv_pmos w=26u l=0.5u ng=2 as=8.84p ad=4.94p ps=53.36u pd=26.76u $ about 40 uA threshold at the output, pulls yr off fast
XMOR VG yr VIN VIN sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ x0.25: a weaker source output keeps a catch after a sink event from ringing back (doc/failures.rst)

* source clamp near 20 uA of pass current
XMRS cr VG VIN VIN sg13_hv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u $ 1/30 of the pass device
XMCRR cr vbn VSS VSS sg13_hv_nmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.6 uA: the clamp holds the pass current near 20 uA, well below the lightest load
XMCRD cr cr VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small nodes keep the clamp fast
XMCRM qc cr VIN VIN sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ x10
XMCQD qc qc VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCRX xr qc VSS VSS sg13_hv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ x32: a gain of 320 holds VG within a few mV of the clamp level
XMKV VG qc kv VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ x4: keeps the pass current near 15 uA against the amplifier's pull-up
XMKVS kv arm VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ only once armed

* arm hold, about 0.9 us from enable
XMHC hold IB VIN VIN sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 60 nA
XCH hold VSS cap_cmim w=4.6u l=4.6u $ hold of about 0.9 us: VFB has settled to half of VOUT 0.4 us after enable, and the source branch is armed before a start ramp ends
XMHR hold ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHKP hd_n hold VIN VIN sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up keeps the trip point low
XMHKN hd_n hold VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* set once the hold is over and the sink is idle
XMSEP1 set_p hd_n VIN VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSEP2 set sa set_p VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSEN1 set hd_n VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSEN2 set sa VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* arm latch, cleared by ENB
XMQP1 q_p ENB VIN VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQP2 arm armb q_p VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQN1 arm ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQN2 arm armb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP1 qb_p set VIN VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBP2 armb arm qb_p VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN1 armb set VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN2 armb arm VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCW1 IB VSS cparasitic c=30f
XCW2 vbn VSS cparasitic c=30f
XCW3 VG VSS cparasitic c=30f
XCW4 ws VSS cparasitic c=10f
XCW5 zs VSS cparasitic c=20f
XCW6 wr VSS cparasitic c=10f
XCW7 yr VSS cparasitic c=20f

.ends nlc
