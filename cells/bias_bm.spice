* beta-multiplier bias
.subckt bias_bm VIN VSS EN ENB IB_EA IB_NLC

* buffer the enable input
XMEN1P en_n EN VIN VIN sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on EN
XMEN1N en_n EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on EN
XMEN2P en_int en_n VIN VIN sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; taper of two
XMEN2N en_int en_n VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; taper of two
XMEN3P ENB en_int VIN VIN sg13_hv_pmos w=6u l=0.4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; sub-ns edge into 50 fF
XMEN3N ENB en_int VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; sub-ns edge into 50 fF

* mirror the core current at the top
XMP1 ngate pgate VIN VIN sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long for low supply sensitivity
XMP2 pgate pgate VIN VIN sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long for low supply sensitivity

* set the PTAT voltage across the resistor with a 1:8 pair
XMN1 ngate ngate VSS VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; weak inversion at 1 uA
XMN2A pgate ngate nres VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit of eight
XMN2B pgate ngate nres VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit of eight
XMN2C pgate ngate nres VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit of eight
XMN2D pgate ngate nres VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit of eight
XMN2E pgate ngate nres VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit of eight
XMN2F pgate ngate nres VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit of eight
XMN2G pgate ngate nres VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit of eight
XMN2H pgate ngate nres VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit of eight

* core resistor, 62.2 kOhm nominal from nres to VSS
* The core current is v(nres) / 62.2 kOhm at the typical corner.
XR1 nres r1 VSS rppd w=2u l=96u ; 2u wide for matching
XR2 r1 r2 VSS rppd w=2u l=96u
XR3 r2 r3 VSS rppd w=2u l=96u
XR4 r3 r4 VSS rppd w=2u l=96u
XR5 r4 VSS VSS rppd w=2u l=96u

* bias the output cascodes
XMP3 vcas pgate VIN VIN sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the core current
XMCB vcas vcas VSS VSS sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong inversion, 0.3 V across the sinks

* sink the two reference currents
XMOEA ea_mid ngate VSS VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; copy of XMN1
XMCEA IB_EA vcas ea_mid VSS sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; low gate drive, pin down to 0.5 V
XMONLC nlc_mid ngate VSS VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; copy of XMN1
XMCNLC IB_NLC vcas nlc_mid VSS sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; low gate drive, pin down to 0.5 V

* start the core
* The bleed pair lifts startg out of the zero-current state in DC, and the
* kick capacitor lifts it at every enable edge so the core starts in well under 1 us.
XMSB1 bleed ENB VIN VIN sg13_hv_pmos w=0.3u l=50u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tens of nA, off when disabled
XMSB2 startg ngate bleed VIN sg13_hv_pmos w=0.3u l=50u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weakens once ngate rises
XMSD startg ngate VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; half the core current beats the bleed
XMSI pgate startg ngate VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tens of uA into ngate while kicked
XCK startg en_int cap_cmim w=5.8u l=5.8u ; 50 fF against about 15 fF on startg

* hold the core at zero current when disabled
XMPD pgate en_int VIN VIN sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, minimum size
XMND ngate ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, minimum size
XMNC vcas ENB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, minimum size
XMSR startg en_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; released before the kick arrives

* add wire loads
* Keep the load on bleed. Without it the node between the two long devices
* has almost no charge and the transient stalls at power-up.
XCEN EN VSS cparasitic c=10f
XCEN1 en_n VSS cparasitic c=5f
XCEN2 en_int VSS cparasitic c=5f
XCENB ENB VSS cparasitic c=50f
XCBL bleed VIN cparasitic c=5f
XCPG pgate VIN cparasitic c=30f
XCNG ngate VSS cparasitic c=30f
XCCAS vcas VSS cparasitic c=30f
XCEA IB_EA VSS cparasitic c=50f
XCNLC IB_NLC VSS cparasitic c=50f
.ends bias_bm
