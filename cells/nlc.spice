* nlc nonlinear gate-current correction

.subckt nlc VIN VSS VREF VFB VG IB ENB

* decode enable
XMENP en ENB VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ local inverter
XMENN en ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* mirror the bias input
XMIB IB IB VIN VIN sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 1 uA diode, 0.5 uA a finger
XMIBOFF IB en VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the bias when disabled
XMTS tails IB VIN VIN sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ sink pair tail 2 uA
XMTR tailr IB VIN VIN sg13_hv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ source pair tail 2 uA
XMTH nth IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.25 uA to threshold diode
XMBN vbn IB VIN VIN sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.25 uA to sink output diode
XMDTH nth nth VSS VSS sg13_hv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ threshold diode, four units
XMTHOFF nth ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDBN vbn vbn VSS VSS sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long diode sets 2000x output ratio
XMBNOFF vbn ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCBN vbn VSS cap_cmim w=8u l=8u $ holds vbn against output gate kick
XMBP vbp nth VSS VSS sg13_hv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 0.25 uA to source output diode
XMDBP vbp vbp VIN VIN sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long diode sets output ratio
XMBPOFF vbp en VIN VIN sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCBP VIN vbp cap_cmim w=8u l=8u
XCWB1 IB VSS cparasitic c=30f
XCWB2 nth VSS cparasitic c=20f
XCWB3 vbn VSS cparasitic c=30f
XCWB4 vbp VSS cparasitic c=30f

* compare for the sink, fires when VFB falls below the band
XMS1 cs1 VFB tails tails sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ large area for low offset
XMS2 cs2 VREF tails tails sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMSC1 xs VSS cs1 cs1 sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode keeps xs small
XMSN2 cs2 cs2 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of VREF side
XMSN1 xs cs2 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSTH xs nth VSS VSS sg13_hv_nmos w=3u l=4u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u $ 3/4 of 0.25 uA sets the band edge
XMSCL xs xs VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ caps the swing of xs for fast release
XMSOFF xs ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* boost both tail and threshold 4x while firing, so the comparator releases fast
XMBS1 tsb IB VIN VIN sg13_hv_pmos w=24u l=2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u $ 3x tail unit
XMBS2 tails xs_n tsb VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBS3 xs nth thsb VSS sg13_hv_nmos w=9u l=4u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u $ 3x threshold keeps the edge
XMBS4 thsb sa VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* compare for the source, fires when VFB rises above the band
XMR1 cr1 VFB tailr tailr sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMR2 cr2 VREF tailr tailr sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMRC2 xr VSS cr2 cr2 sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRN1 cr1 cr1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN2 xr cr1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRTH xr nth VSS VSS sg13_hv_nmos w=3u l=4u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
XMRCL xr xr VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMROFF xr ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMBR1 trb IB VIN VIN sg13_hv_pmos w=24u l=2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMBR2 tailr xr_n trb VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBR3 xr nth thrb VSS sg13_hv_nmos w=9u l=4u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u
XMBR4 thrb ra VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* convert comparator outputs to logic levels
XMSKL xsl IB VIN VIN sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 1 uA limit holds the threshold near vtn at 3 V
XMSKP xs_n xs xsl VIN sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up puts threshold near vtn
XMSKN xs_n xs VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSAP sa xs_n VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSAN sa xs_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRKL xrl IB VIN VIN sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMRKP xr_n xr xrl VIN sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRKN xr_n xr VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRAP ra xr_n VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRAN ra xr_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* time the arm hold
XMHC hold IB VIN VIN sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 0.1 uA into the hold cap
XCH hold VSS cap_cmim w=6.5u l=6.5u
XMHR hold ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the timer while disabled
XMHKP hd_n hold VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up keeps the threshold low
XMHKN hd_n hold VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* set when the hold is over and VFB is at or above the lower edge
XMSEP1 set_p hd_n VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSEP2 set sa set_p VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSEN1 set hd_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSEN2 set sa VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch the arm state, cleared by ENB
XMQP1 q_p ENB VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQP2 arm armb q_p VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQN1 arm ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQN2 arm armb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP1 qb_p set VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBP2 armb arm qb_p VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN1 armb set VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN2 armb arm VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clamp the sink near 6 mA pass current
XMRK rk VG VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1/3000 of the pass device
XMRKS ck xs_n rk VIN sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ replica only runs while sinking
XMCK ck vbn VSS VSS sg13_hv_nmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA reference
XMCKL ckl IB VIN VIN sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCKP ck_n ck ckl VIN sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCKN ck_n ck VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drive the sink when active, armed and not clamped
XMGSP1 gs_n sa VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGSP2 gs_n arm VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGSP3 gs_n ck_n VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGSN1 gs_n sa gsa VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGSN2 gsa arm gsb VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGSN3 gsb ck_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGDP gsink gs_n VIN VIN sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMGDN gsink gs_n VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* drive the start current while enabled
XMTSP1 st_n sa VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTSP2 st_n en VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTSN1 st_n sa sta VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTSN2 sta en VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTDP gstart st_n VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTDN gstart st_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink from the gate
XMSW VG gsink sd VSS sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMSO sd vbn VSS VSS sg13_hv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ 2000x the vbn diode
XMSTW VG gstart std VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSTO std vbn VSS VSS sg13_hv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ start current
XCWS sd VSS cparasitic c=20f

* clamp the source near 20 uA pass current
XMRS sc VG VIN VIN sg13_hv_pmos w=15u l=0.5u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u $ 1/100 of the pass device
XMSCS scs ra VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reference only runs while sourcing
XMSCR sc vbn scs VSS sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.25 uA reference
XMSKP2 sc_n sc VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong pull-up puts threshold high
XMSKN2 sc_n sc VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSCI sc_ok sc_n VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSCJ sc_ok sc_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drive the source when active, armed and not clamped
XMGRP1 gsrc ra VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGRP2 gsrc arm VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGRP3 gsrc sc_ok VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGRN1 gsrc ra gra VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMGRN2 gra arm grb VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMGRN3 grb sc_ok VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* source into the gate
XMRO so vbp VIN VIN sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ 2000x the vbp diode
XMRW VG gsrc so VIN sg13_hv_pmos w=40u l=0.4u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XCWR so VSS cparasitic c=20f
XCWG VG VSS cparasitic c=30f
.ends
