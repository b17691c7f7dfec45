* Nonlinear gate-current correction

.subckt nlc VIN VSS VREF VFB VSNS VG IB ENB

* local enable
XMENP en ENB VIN VIN sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN en ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pmos reference, 1 uA units
XMIB IB IB VIN VIN sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit
XMIBOFF IB en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBN vbn IB VIN VIN sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDBN vbn vbn VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nmos unit, 1 uA
XMBNOFF vbn ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascode gates
XMVC vcas IB VIN VIN sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDVC vcas vcas VSS VSS sg13_hv_nmos w=1u l=12u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Vt + 0.5 V: the copies keep 0.4 V across them
XMVCOFF vcas ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMVCP vcasp vbn VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDVCP vcasp vcasp VIN VIN sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 1.4 V below VIN at typical
XMVCPOFF vcasp en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCVC vcas VSS cap_cmim w=18u l=18u $ 0.5 pF: the output cascodes would couple the gain nodes back into the inputs
XCVCP VIN vcasp cap_cmim w=18u l=18u

* shared input pair, weak inversion
XMP1 a1 VFB tail tail sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMP2 a2 VREF tail tail sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMT tail IB VIN VIN sg13_hv_pmos w=61.76u l=2u ng=8 as=14.05p ad=11.73p ps=80.84u pd=64.8u $ 7.72 units: with the trim tail the loads still carry 8 units

* Trim pair of the servo: it moves the pair's effective reference by steering
* its small tail between the loads. vsv above VREF takes current out of a2 and
* gives it to a1, so the loads balance at a higher VFB. At full steer the
* reference has moved by the trim tail over the main pair's differential
* transconductance, which bounds the servo's range.
XMTT tailt IB VIN VIN sg13_hv_pmos w=2.24u l=2u as=0.7616p ad=0.7616p ps=5.16u pd=5.16u $ 0.28 unit: a range of about 8 mV of VOUT at tt and 11 at 85 C, within 12
XMPT1 a1 VREF tailt tailt sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ weak inversion at the pair's current density, bulk at its own tail
XMPT2 a2 vsv tailt tailt sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMTTOFF tailt ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Servo: a weak-inversion nmos pair senses the loads' imbalance (a2 - a1)
* and, through a pmos mirror and an nmos mirror, puts the difference of its
* drain currents, at most its tail, into the servo capacitor at vsv. The
* folded output keeps the pair's drains near VIN, so vsv may swing from VSS
* to near VIN. With the trim pair this integrates the imbalance to
* zero with a time constant of tens of microseconds.
XCSV vsv VSS cap_cmim w=36.5u l=36.5u $ 2 pF: with the tail it sets the slew, so one load step moves the reference 1 mV of VFB or less
XMSVA1 sp1 a1 sts VSS sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 80 um2 against offset (1.1 mV of Vt each); weak inversion at 17 nA, near it with the boost
XMSVA2 sp2 a2 sts VSS sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMSVT sts vbn VSS VSS sg13_hv_nmos w=0.4u l=9.7u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ about 33 nA: with XCSV it sets the saturated slew of vsv, so one load step moves the reference 1 mV of VFB or less
XMSVL1 sp1 sp1 VIN VIN sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 64 um2: each mirror adds its Vt mismatch to the offset; larger ones slowed the mirror poles enough to ring the slow loop
XMSVL2 sp2 sp2 VIN VIN sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSVO2 vsv sp2 VIN VIN sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ sources the a2 side into vsv
XMSVK VIN sp2 VIN VIN sg13_hv_pmos w=7.7u l=8u as=2.618p ad=2.618p ps=16.08u pd=16.08u $ gate charge on sp2 that cancels the charge sn1 gives up when the boost ends; without it the fast window's end moved vsv by 35 to 51 mV (1.4 to 2 mV of VFB)
XMSVO1 sn1 sp1 VIN VIN sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSVN1 sn1 sn1 VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSVN2 vsv sn1 VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ sinks the a1 side from vsv

* fast servo after arming: the timer's capacitor charges from a copied
* fraction of the unit; until it reaches the NOR's low threshold, and only once
* armed, fst adds a boost current to the sense pair's tail
XMSVB sts vbn stb VSS sg13_hv_nmos w=9.6u l=2u as=3.264p ad=3.264p ps=19.88u pd=19.88u $ 4.8 units: a fast time constant near 0.5 us
XMSVS stb fst VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFC tsv IB VIN VIN sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/32 unit, as the hold timer
XCF tsv VSS cap_cmim w=7.2u l=7.2u $ 78 fF: about 2 us to the NOR's threshold
XMFR tsv armb VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset until armed
XMFP1 fsn tsv VIN VIN sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so the threshold sits near the nmos threshold at every supply
XMFP2 fst armb fsn VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFN1 fst tsv VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong against XMFP1
XMFN2 fst armb VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* preset: vsv at VREF while the arm latch is clear
XMSVR1 vsv armb svr VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tens of kOhm at slow: vsv stays within 1 mV of VREF against the servo's 33 nA
XMSVR2 svr en VREF VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens while disabled, so VREF feeds no current to the pull-down

* the servo's nodes at a rail while disabled; tailt, tsv, fsn, fst and svr
* are held by XMTTOFF, XMFR, XMFP1, XMFN2 and XMSVR1, since armb is high then
XMSVOFF vsv ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSP1OFF sp1 en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSP2OFF sp2 en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSN1OFF sn1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSTSOFF sts ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSTBOFF stb ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Diode loads and their copies are long nmos units (2u/8u, 0.3 V of
* overdrive at 1 uA), so the level threshold matches to about 1 percent.
XMD1 a1 a1 VSS VSS sg13_hv_nmos w=8u l=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMD2 a2 a2 VSS VSS sg13_hv_nmos w=8u l=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* sink branch input: level copy, rate at the cascode source
XMC1 s1 a1 VSS VSS sg13_hv_nmos w=8u l=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ copy of the sink side
XMCC1 ws vcas s1 VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ wide, weak inversion: low impedance for the rate current

XCSS VSNS s1 cap_cmim w=25.8u l=25.8u $ 1 pF
XMS1OFF s1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sink threshold at the diode node, 0.52 of the tail
XMTHS ws IB VIN VIN sg13_hv_pmos w=33.36u l=2u ng=4 as=8.84p ad=6.338p ps=52.16u pd=34.88u $ 4.17 units
XMDWS ws ws VIN VIN sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ short, as XMGS1
XMKS ws vks VSS ws sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ takes the deficit, so ws never leaves its working level; own well; 16 um, since its well and drain load ws

* gate of the sink's deficit follower: at the threshold XMDWS and XMKS each carry 0.2 uA
XMRS1 nks nks VIN VIN sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica of XMDWS
XMRS2 vks vks nks nks sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ own well, like XMKS
XMRS3 vks vbn VSS VSS sg13_hv_nmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 0.2 uA
XMKSOFF vks en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sink gain, x10 then x5
XMGS1 gs1 ws VIN VIN sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ half the gate area of a 1 um gate on ws
XMGS1C zs vcasp gs1 VIN sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ cascode keeps the x10 ratio at every supply
XMDZS zs zs VSS VSS sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDZS2 zs zs z2 VSS sg13_hv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ takes three quarters of zs once the pass current is high
XMZSW z2 kd VSS VSS sg13_hv_nmos w=18u l=1u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u $ passes 9 times the replica current
XMBZS zs vbz VSS VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 4 uA, twice the edge current into zs
XMZOFF zs armb VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds the sink off until armed; ws stays live, since XMKS would draw tens of uA from a ws held at VIN

* Rest level of zs. A follower holds zs where a replica stack at 31 nA puts
* it, about 0.1 V at fast and 0.37 V at slow, so XMOS leaks little and
* still turns on within 0.5 V. The follower carries the bleed less the
* first stage's current and lets go once the branch trips.
XMZF VIN vzf zs VSS sg13_hv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ weak inversion, so zs rises only about 40 mV at 10 mV of VFB
XMZR1 vzf vzf nz VSS sg13_hv_nmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ sets the follower's offset against the replica
XMZR2 nz nz VSS VSS sg13_hv_nmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ replica of XMOS, at 0.24 nA a square
XMZRP vzf IB VIN VIN sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/32 unit
XMZFOFF vzf armb VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ follower off until armed, against XMZOFF
XMNZOFF nz ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOS VG zs VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* bleed reference
XMBZ vbz IB VIN VIN sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 2 uA
XMDBZ vbz vbz VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long: its match to XMBZS sets the margin at rest
XMBZOFF vbz ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Gain that falls with the pass current: a replica of the pass device sets
* how much of zs and yr the extra diodes may take, so K.Cs falls from about
* 50 pF at light load to about 12 pF (sink) and 25 pF (source) by 1 mA and
* the rate loop stays damped.
XMRG kd VG VIN VIN sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 1/300 of the pass device
XMKD kd kd VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKN kp kd VSS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKPD kp kp VIN VIN sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sink clamp near 8 mA of pass current (5 mA and more at slow)
XMRKS ck VG VIN VIN sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 1/300 of the pass device
XMCKR ck vbz VSS VSS sg13_hv_nmos w=26u l=1u ng=4 as=6.89p ad=4.94p ps=41.12u pd=27.52u $ 26 uA: above 5 mA at the slow corner, where IB is 15 percent low
XMCKD ck ck VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCKX zs ck VSS VSS sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* source branch input: threshold and rate at the cascode source, level copy at the diode
XMTHR r1 IB VIN VIN sg13_hv_pmos w=31.92u l=2u ng=4 as=8.459p ad=6.065p ps=50u pd=33.44u $ 3.99 units, 0.499 of the tail: at 3.89 the rest-level follower and the shorter mirror left the edge 5 mV out
XR1OFF r1 en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCSR VSNS r1 cap_cmim w=25.8u l=25.8u $ 1 pF
XMCC2 wr vcasp r1 VIN sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ wide, weak inversion

XMC2 wr a1 VSS VSS sg13_hv_nmos w=8u l=8u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ copy of the sink side: less current as VOUT rises
XMDWR wr wr VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the width of the sink's pmos, against the larger nmos mismatch; short, as XMGR
XMKR VIN vkr wr VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ supplies the deficit; wide against its body effect, no wider, since it loads wr

* gate of the source's deficit follower: 0.15 uA in the replica
XMRR0 vkr IB VIN VIN sg13_hv_pmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.15 uA
XMRR1 vkr vkr nkr VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMRR2 nkr nkr VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica of XMDWR
XMKROFF vkr ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* source gain, x10 then x5
XMGR gr1 wr VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ half the gate area on wr
XMGRC yr vcas gr1 VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ cascode
XMDYR yr yr VIN VIN sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDYR2 yr yr y2 VIN sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half, so the source branch still acts at 5 mA
XMYSW y2 kp VIN VIN sg13_hv_pmos w=18u l=1u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XMBYR yr vbp VIN VIN sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 uA

* rest level of yr, as for zs
XMYF VSS vyf yr VIN sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMYR1 vyf vyf ny VIN sg13_hv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XMYR2 ny ny VIN VIN sg13_hv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ replica of XMOR
XMYRN vyf vbn VSS VSS sg13_hv_nmos w=0.4u l=16u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ about 25 nA: at 50 nA the source leaked 5.2 nA at fast with VFB 10 mV high
XMYFOFF vyf en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNYOFF ny en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOR VG yr VIN VIN sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* source bleed reference
XMBP vbp vbn VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA
XMDBP vbp vbp VIN VIN sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBPOFF vbp en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* source clamp near 20 uA of pass current
XMRS cr VG VIN VIN sg13_hv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u $ 1/30 of the pass device
XMCRR cr vbn VSS VSS sg13_hv_nmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.6 uA
XMCRD cr cr VIN VIN sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCRY yr cr VIN VIN sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ x20 into yr
XMCRM qc cr VIN VIN sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ x10
XMCQD qc qc VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKV VG qc kv VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ keeper
XMKVS kv arm VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sink activity for the start current and the arm latch
XMSAC sak a1 VSS VSS sg13_hv_nmos w=4u l=8u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ half copy of the sink side
XMSAR sak IB VIN VIN sg13_hv_pmos w=20.8u l=2u ng=2 as=7.072p ad=3.952p ps=42.96u pd=21.56u $ 2.6 units: sa ends the start current 60 mV below regulation, ahead of its own delay
XMSAOFF sak en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSAP1 sa sak VIN VIN sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSAN1 sa sak VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start current until armed
XMST1 VG sa st1 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMST2 st1 armb st2 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMST3 st2 vbn VSS VSS sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 8 uA: a start ramp that the source branch can still brake at 3.0 V

* arm hold, about 1.7 us from enable at typical
XMHC hold IB VIN VIN sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCH hold VSS cap_cmim w=4.6u l=4.6u
XMHR hold ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHKP hd_n hold VIN VIN sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHKN hd_n hold VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Arm detector: VFB against VREF. It trips on the way up well below
* regulation, because the start ramp reaches 4 V/us at the fast corner. Once
* armed its currents are cut and far is held low.
XMAS detect_switch arm VIN VIN sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAT detect_tail IB detect_switch VIN sg13_hv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 4 uA, for speed: it must lead the ramp by tens of ns through drawn wiring
XMAF detect_diode VFB detect_tail detect_tail sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAR near VREF detect_tail detect_tail sg13_hv_pmos w=12u l=1u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ three times XMAF: trips about 190 mV of VOUT below regulation
XMAL1 detect_diode detect_diode VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAL2 near detect_diode VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMADOFF detect_diode ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMATOFF detect_tail ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMANOFF near ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMANARM near arm VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak: lets near down slowly once armed, so XMAR does not kick VREF
XMAFN far near VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAFS far_source arm VIN VIN sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAFP far IB far_source VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.5 uA: near only reaches the detector's tail, not VIN
XMAFOFF far ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAFARM far arm VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds far low once armed, so that cutting the tail cannot pulse the set gate

* far, delayed
XMALP1 near_late far VIN VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMALN1 near_late far VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak: trips late on a slow far, after the set gate
XMALP2 far_late near_late VIN VIN sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMALN2 far_late near_late VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Latch that records a low output after enable, seen by both detectors. It
* takes far late, so that the set gate already reads far high when it sets.
XMSNP1 seen_p ENB VIN VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSNP2 seen seenb seen_p VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSNPH seen_p seen VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds seen_p at VIN while disabled
XMSNN1 seen ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSNN2 seen seenb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSBP1 seenb_p seen VIN VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSBP2 seenb far_late seenb_p VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSBP3 seenb sa seenb_p VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSBN1 seenb far_late seenb_n VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSBN2 seenb_n sa VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSBN3 seenb seen VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSBOFF seenb_n ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set on the way up after a low output, or once the hold is over and the sink idle
XMSEP1 set_p1 far VIN VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSEP2 set seenb set_p1 VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSEP3 set_p2 sa VIN VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSEP4 set hd_n set_p2 VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSEN1 set far set_n VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide: reads far as high before the late inverter does
XMSEN2 set seenb set_n VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSEN3 set_n hd_n VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSEN4 set_n sa VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* arm latch, cleared by ENB
XMQP1 q_p ENB VIN VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQP2 arm armb q_p VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQPH q_p arm VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds q_p at VIN while disabled
XMQN1 arm ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQN2 arm armb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP1 qb_p set VIN VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBP2 armb arm qb_p VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN1 armb set VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN2 armb arm VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold the inner nodes of stacks at a rail while disabled
XMTOFF tail ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMG1OFF gs1 en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMZ2OFF z2 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMY2OFF y2 en VIN VIN sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR1OFF gr1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKVOFF kv ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSTOFF st2 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends nlc
