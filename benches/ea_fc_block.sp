ea_fc block bench

* Build the regulator around the amplifier
.subckt ldo_loop vin vout sns inj enb params: ibias=1u lbreak=1G cbreak=1
VSENSE vin vin_ea 0
XEA vin_ea 0 ref fb vg vout ib enb ea_fc
IBIAS ib 0 {ibias}
XPASS vout vg vin vin sg13_hv_pmos w=1500u l=0.5u ng=150 as=288p ad=285p ps=1578u pd=1557u
XCOUT1 vout 0 cap_cmim w=132u l=132u
XCOUT2 vout 0 cap_cmim w=132u l=132u
XCOUT3 vout 0 cap_cmim w=132u l=132u
XCOUT4 vout 0 cap_cmim w=132u l=132u
XR1 sns fb 0 rppd w=2u l=1547u
XR2 fb 0 0 rppd w=2u l=1547u
XCFF sns fb cap_cmim w=25.8u l=25.8u
VREF0 ref0 0 0.6
RREF ref0 ref 10k

* Break the loop at the divider input for ac only
LBREAK vout sns {lbreak}
CBREAK inj sns {cbreak}
.ends ldo_loop

* Build a closed copy with the regulator's divider and output capacitor, a
* step source in series with INN and meters in the VG and VOUT pins. The
* Miller capacitor sits inside ea_fc, so its current leaves through VOUT and
* the two meters add up to the amplifier's output current.
.subckt ldo_step vin vout step
VMG vg_ea vg 0
VMO vout_ea vout 0
ESTEP inn fb step 0 1
XEA vin 0 ref inn vg_ea vout_ea ib 0 ea_fc
IBIAS ib 0 1u
XPASS vout vg vin vin sg13_hv_pmos w=1500u l=0.5u ng=150 as=288p ad=285p ps=1578u pd=1557u
XCOUT1 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT2 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT3 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT4 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT5 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT6 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT7 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT8 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT9 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT10 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT11 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT12 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT13 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT14 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT15 vout 0 cap_cmim w=64.5u l=64.5u
XCOUT16 vout 0 cap_cmim w=64.5u l=64.5u
XRA1 vout na1 0 rppd w=2u l=384u b=0
XRA2 na1 na2 0 rppd w=2u l=384u b=0
XRA3 na2 na3 0 rppd w=2u l=384u b=0
XRA4 na3 fb 0 rppd w=2u l=384u b=0
XRB1 fb nb1 0 rppd w=2u l=384u b=0
XRB2 nb1 nb2 0 rppd w=2u l=384u b=0
XRB3 nb2 nb3 0 rppd w=2u l=384u b=0
XRB4 nb3 0 0 rppd w=2u l=384u b=0
XCFF vout fb cap_cmim w=26u l=26u
XCWFB fb 0 cparasitic c=50f
VREF0 ref0 0 0.6
RREF ref0 ref 10k
.ends ldo_step

* Drive supply, enable and loop injection
VDD vin 0 {vdd}
VENB enb 0 0
VINJ inj 0 dc 0 ac 1

* Load three copies at 50 uA, 0.5 mA and 5 mA
XL vin out50u sns50u inj enb ldo_loop
RLOAD50U out50u 0 24k
XM vin out500u sns500u inj enb ldo_loop
RLOAD500U out500u 0 2.4k
XH vin out5m sns5m inj enb ldo_loop
RLOAD5M out5m 0 240

* Start a closed-loop copy from enable, then pull its gate to ground
VENBT enbt 0 PULSE({vdd} 0 2u 10n 10n 1 2)
XT vin outt snst inj enbt ldo_loop ibias=0 lbreak=1n cbreak=1f
IBIAST xt.ib 0 PULSE(0 1u 2u 10n 10n 1 2)
RLOADT outt 0 240
SKICK xt.vg 0 kick 0 swkick
VKICK kick 0 PULSE(0 1 20u 5n 5n 200n 1)
.model swkick sw vt=0.5 vh=0.1 ron=100 roff=1e12

* Step INN by -50, +50, -100 and +100 mV for 300 ns each, 6 us apart
VSTEP step 0 PWL(0 0 4u 0 4.001u -0.05 4.3u -0.05 4.301u 0
+ 10u 0 10.001u 0.05 10.3u 0.05 10.301u 0 16u 0 16.001u -0.1 16.3u -0.1 16.301u 0
+ 22u 0 22.001u 0.1 22.3u 0.1 22.301u 0)
XSL vin outsl step ldo_step
RLOADSL outsl 0 24k
XSH vin outsh step ldo_step
RLOADSH outsh 0 240

* Seed the operating point, which Newton misses at the slow corner without it
.nodeset v(out50u)=1.2 v(xl.vg)={vdd-0.6} v(xl.xea.tail)=1.25 v(xl.xea.foldl)=0.35 v(xl.xea.foldr)=0.35 v(xl.xea.mirg)={vdd-0.9}
.nodeset v(out500u)=1.2 v(xm.vg)={vdd-0.8} v(xm.xea.tail)=1.3 v(xm.xea.foldl)=0.33 v(xm.xea.foldr)=0.33 v(xm.xea.mirg)={vdd-1.0}
.nodeset v(out5m)=1.2 v(xh.vg)={vdd-0.95} v(xh.xea.tail)=1.35 v(xh.xea.foldl)=0.3 v(xh.xea.foldr)=0.3 v(xh.xea.mirg)={vdd-1.1}
.nodeset v(outsl)=1.2 v(xsl.vg)={vdd-0.6} v(xsl.xea.tail)=1.25 v(xsl.xea.foldl)=0.35 v(xsl.xea.foldr)=0.35 v(xsl.xea.mirg)={vdd-0.9}
.nodeset v(outsh)=1.2 v(xsh.vg)={vdd-0.95} v(xsh.xea.tail)=1.35 v(xsh.xea.foldl)=0.3 v(xsh.xea.foldr)=0.3 v(xsh.xea.mirg)={vdd-1.1}
.nodeset v(outt)=0 v(xt.vg)={vdd} v(xt.xea.mirg)={vdd} v(xt.xea.nbias)=0 v(xt.xea.vcn)=0 v(xt.xea.tail)={vdd}

.option method=gear reltol=1e-4
.control
echo "ea_fc_block: operating point"
op

* Check bias start and regulation window, then report the dc figures
set good = ( )
foreach case 1 2 3
  if $case = 1
    set copy = xl
    set load = "50u"
  end
  if $case = 2
    set copy = xm
    set load = "500u"
  end
  if $case = 3
    set copy = xh
    set load = "5m"
  end
  let vo = v(out{$load})
  let iq = i(v.{$copy}.vsense)*1e6
  let ok = (v({$copy}.xea.nbias) gt 0.4) and (vo gt 1.176) and (vo lt 1.224)
  let vgate = v({$copy}.vg)
  echo "ea_fc_block: {$load} load, vg $&vgate V"
  if ok
    set good = ( $good $case )
    echo "vout_{$load}_v = $&vo"
    echo "iq_ea_{$load}_ua = $&iq"
  end
end

* Time the start-up and the recovery from a grounded gate
echo "ea_fc_block: start-up and recovery at 5 mA"
tran 5n 40u
meas tran i_off find i(v.xt.vsense) at=1.9u
meas tran t_in when v(outt)=1.176 rise=1
meas tran t_back when v(outt)=1.224 fall=last
let start = (t_in - 2u)*1e6
let recover = (t_back - 20.2u)*1e6
let idis = i_off*1e6
echo "idis_ea_ua = $&idis"
echo "start_5m_us = $&start"
echo "recover_5m_us = $&recover"

* Read the output current of each step copy after each edge of its step
echo "ea_fc_block: output current after a step at INN"
foreach side 1 2
  if $side = 1
    set copy = sl
    set load = "50u"
  else
    set copy = sh
    set load = "5m"
  end
  let iout = (i(v.x{$copy}.vmg) + i(v.x{$copy}.vmo))*1e6
  foreach case 1 2 3 4
    if $case = 1
      set edge = "fall50"
      let start = 4u
    end
    if $case = 2
      set edge = "rise50"
      let start = 10u
    end
    if $case = 3
      set edge = "fall100"
      let start = 16u
    end
    if $case = 4
      set edge = "rise100"
      let start = 22u
    end
    foreach delay 5 10 20 50 100
      let at = start + $delay*1n
      meas tran step_{$load}_{$edge}_{$delay}ns_ua find iout at=$&at
    end
  end
end

* Sweep the open loop
echo "ea_fc_block: loop gain"
ac dec 40 0.1 100meg
let fr = real(frequency)
let last = length(fr) - 1

* Find each unity-gain crossing by interpolation
foreach case $good
  if $case = 1
    set load = "50u"
  end
  if $case = 2
    set load = "500u"
  end
  if $case = 3
    set load = "5m"
  end
  let lg = -v(out{$load})/v(sns{$load})
  let mag = db(lg)
  let ph = cph(lg)*180/pi
  let k = 0
  while (mag[k] gt 0) and (k lt last)
    let k = k + 1
  end
  let j = k - 1
  let t = mag[j]/(mag[j] - mag[k])
  let ugf = 10^(log10(fr[j]) + t*(log10(fr[k]) - log10(fr[j])))/1e6
  let pm = 180 + ph[j] + t*(ph[k] - ph[j])
  let k = 0
  while (fr[k] lt 1e5) and (k lt last)
    let k = k + 1
  end
  let g100k = mag[k]
  let gdc = mag[0]
  echo "gain_{$load}_db = $&gdc"
  echo "ugf_{$load}_mhz = $&ugf"
  echo "pm_{$load}_deg = $&pm"
  echo "gain_100k_{$load}_db = $&g100k"
end
.endc
.end
