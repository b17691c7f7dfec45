* Folded cascode error amplifier

.subckt ea_fc VIN VSS INP INN VG VOUT IB ENB

* bias input and pmos mirrors
XMPB IB IB VIN VIN sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit, 1 uA near weak inversion
XMPT TAIL IB VIN VIN sg13_hv_pmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ 3 units, saturates at 0.15 V
XMPN NBIAS IB VIN VIN sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 1 uA into sink reference
XMPC VCN IB VIN VIN sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 1 uA into cascode bias

* nmos reference and cascode bias
XMNB NBIAS NBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ sink unit, long for matching
XMNP VCP NBIAS VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ sink unit, tracks the load
XMNC VCN VCN VSS VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow, folds sit near 0.35 V
XMPCB VCP VCP VIN VIN sg13_hv_pmos w=1u l=1.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow, mirror VSD about 0.17 V

* Load-adaptive replicas of the pass device. The sink replica is kept
* above half the tail replica so the folds are never starved.
XMPR1 TAIL VG VIN VIN sg13_hv_pmos w=9u l=0.5u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ 1/167 of pass, 30 uA at 5 mA
XMPR2 NBIAS VG VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1/750 of pass, times 3 in sinks

* The tail replica also feeds VG back to itself through the pair's split, with
* a sign that mismatch sets. XMPR3 adds a fixed negative part that outweighs it.
XMPR3 FOLDR VG VIN VIN sg13_hv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ long, local loop gain near -36 at 50 uA

* input pair, bulk at the common source
XMP1 FOLDL INN TAIL TAIL sg13_hv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ weak inversion, small input cap
XMP2 FOLDR INP TAIL TAIL sg13_hv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ weak inversion, small input cap

* folding sinks and nmos cascodes
XMN1 FOLDL NBIAS VSS VSS sg13_hv_nmos w=24u l=4u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ 3 units, above half the tail
XMN2 FOLDR NBIAS VSS VSS sg13_hv_nmos w=24u l=4u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ 3 units, above half the tail
XMN3 MIRG VCN FOLDL VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ wide, low VGS at 8 uA
XMN4 VG VCN FOLDR VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ wide, VG down to 0.5 V

* wide-swing cascode mirror load
XMP3 SRCL MIRG VIN VIN sg13_hv_pmos w=24u l=3u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ wide for 8 uA at 1.6 V
XMP4 SRCR MIRG VIN VIN sg13_hv_pmos w=24u l=3u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ wide for 8 uA at 1.6 V
XMP5 MIRG VCP SRCL VIN sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode, short for swing
XMP6 VG VCP SRCR VIN sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode, VG up to VIN - 0.4 V

* miller capacitor
XCC VG VOUT cap_cmim w=57.7u l=57.7u $ 5.0 pF

* enable decode and pull-offs
XMPI EN ENB VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small inverter
XMNI EN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small inverter
XMPD1 VG EN VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ parks the pass gate at VIN
XMPD2 IB EN VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the pmos mirrors off
XMPD3 MIRG EN VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the load off
XMND1 NBIAS ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the sinks off
XMND2 VCN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the cascodes off

* Hold the inner nodes at VIN while disabled. Every node goes to the same
* rail, so no switch fights another through the pair or the cascodes.
XMPD4 TAIL EN VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, tail and pair well at VIN
XMPD5 FOLDL EN VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, outruns the sink's leakage
XMPD6 FOLDR EN VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, outruns the sink's leakage
XMPD7 SRCL EN VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, nothing else drives it
XMPD8 SRCR EN VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, nothing else drives it
XMPD9 VCP EN VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, keeps its diode at zero VSG

.ends ea_fc
