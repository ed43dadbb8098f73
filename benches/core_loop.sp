MISCA OTA loop gain through the core's switches and capacitors, broken at G
.include ../circuits/misca_ota.sp
.include ../circuits/misca_capsw.sp
.include ../circuits/misca_bias.sp
.include ../circuits/misca_cmp.sp
.include misca_pixel.sp

* CORE WITH THE LOOP OPEN AT G
* The leaves are joined as in misca_core, except that the OTA gate is GA and the capacitor leaf's
* G is GN. Each switch line is held at VDDA (parameter 1) or 0; the complement follows.
.subckt loop_core OUT GA GN VPI VDDA VSSA
+ azo=0 azx=0 azv=0 clr=0 sa=0 sb=0 so=0 fa=0 fav=0 fbx=0 fbv=0 fbo=0 dp=0 dz=0 dn=0 vpc=0 vpd=0

* REFERENCES AND COLUMN
VCMS vcm_s VSSA 1.5
RCM vcm_s vcm 50
CCM vcm VSSA 100p
VCMDS vcmd_s VSSA 1.465
RCMD vcmd_s vcmd 50
CCMD vcmd VSSA 100p
VRPS vrefp_s VSSA 1.9034
RRP vrefp_s vrefp 50
CRP vrefp VSSA 100p
VRNS vrefn_s VSSA 1.0966
RRN vrefn_s vrefn 50
CRN vrefn VSSA 100p
VCOL pix VSSA 1.5
XLINE pix col misca_colline

* BIAS
IREF VDDA iref 5u
RIREF VDDA iref 20meg
XBIAS iref vbnl vbp vbpc vbnc vbn VDDA VSSA misca_bias

* SWITCH LINES
VAZO azol VSSA {azo * vdd}
VAZOB azob VSSA {(1 - azo) * vdd}
VAZX azxl VSSA {azx * vdd}
VAZXB azxb VSSA {(1 - azx) * vdd}
VAZV azvl VSSA {azv * vdd}
VAZVB azvb VSSA {(1 - azv) * vdd}
VCLR clrl VSSA {clr * vdd}
VCLRB clrb VSSA {(1 - clr) * vdd}
VSA sal VSSA {sa * vdd}
VSAB sab VSSA {(1 - sa) * vdd}
VSB sbl VSSA {sb * vdd}
VSBB sbb VSSA {(1 - sb) * vdd}
VSO sol VSSA {so * vdd}
VSOB sob VSSA {(1 - so) * vdd}
VFA fal VSSA {fa * vdd}
VFAB fab VSSA {(1 - fa) * vdd}
VFAV favl VSSA {fav * vdd}
VFAVB favb VSSA {(1 - fav) * vdd}
VFBX fbxl VSSA {fbx * vdd}
VFBXB fbxb VSSA {(1 - fbx) * vdd}
VFBV fbvl VSSA {fbv * vdd}
VFBVB fbvb VSSA {(1 - fbv) * vdd}
VFBO fbol VSSA {fbo * vdd}
VFBOB fbob VSSA {(1 - fbo) * vdd}
VDP dpl VSSA {dp * vdd}
VDPB dpb VSSA {(1 - dp) * vdd}
VDZ dzl VSSA {dz * vdd}
VDZB dzb VSSA {(1 - dz) * vdd}
VDN dnl VSSA {dn * vdd}
VDNB dnb VSSA {(1 - dn) * vdd}
VVPC vpcl VSSA {vpc * vdd}
VVPCB vpcb VSSA {(1 - vpc) * vdd}
VVPD vpdl VSSA {vpd * vdd}
VVPDB vpdb VSSA {(1 - vpd) * vdd}

* LEAF CELLS
XOTA VPI GA OUT vbp vbpc vbnc vbn VDDA VSSA misca_ota
XCAPSW col OUT GN VPI vcm vcmd vrefp vrefn azol azob azxl azxb azvl azvb clrl clrb sal sab sbl sbb
+ sol sob fal fab favl favb fbxl fbxb fbvl fbvb fbol fbob dpl dpb dzl dzb dnl dnb vpcl vpcb vpdl vpdb
+ VDDA VSSA misca_capsw

* WIRE ESTIMATES
* misca_core's three, and the column's 20 fF on OUT
XPOUT OUT VSSA cparasitic c=30f
XPG GA VSSA cparasitic c=3f
XPVPI VPI VSSA cparasitic c=2f
XPW OUT VSSA cparasitic c=20f

* COMPARATORS H AND L IN RESET
XCMPH OUT VSSA VSSA qh qhb VDDA VSSA misca_cmp
XCMPL OUT VSSA VSSA ql qlb VDDA VSSA misca_cmp
.ends loop_core

VDD vdda 0 {vdd}
VXS xs 0 1.5

* CONFIGURATIONS
* VINJ* carries the voltage injection and IINJ* the current injection at the break. Where G or X
* is an island, a 1e12 H servo sets the level that the row leaves there and is open at every
* analysed frequency. INT holds OUT at the top of its swing (2.05 V), CONV amplify at the
* bottom (1.05 V) and the hold at VCM + VR (1.91 V). The X servos reach the island by its name
* inside misca_capsw (x), which the drawn leaf must keep as a labelled net.

* AZR: OUT on G, X on COL, CF from X to OUT
XAZR out_azr ga_azr gn_azr vpi_azr vdda 0 loop_core azo=1 azx=1 sa=1 fa=1 fbx=1 fbo=1 vpc=1
VINJAZR ga_azr gn_azr dc 0 ac 0
IINJAZR 0 ga_azr dc 0 ac 0

* AZC: OUT on G, X on VCM, CS on OUT
XAZC out_azc ga_azc gn_azc vpi_azc vdda 0 loop_core azo=1 azv=1 so=1 vpc=1
VINJAZC ga_azc gn_azc dc 0 ac 0
IINJAZC 0 ga_azc dc 0 ac 0

* DEC: X on OUT, CFA and CFB cleared on VCM, VPI on VCMD
XDEC out_dec ga_dec gn_dec vpi_dec vdda 0 loop_core clr=1 sa=1 fav=1 fbv=1 dz=1 vpd=1
VINJDEC ga_dec gn_dec dc 0 ac 0
IINJDEC 0 ga_dec dc 0 ac 0
LSDEC out_dec gn_dec 1e12

* INT PHASE A: CF in feedback, CS on COL
XINTA out_inta ga_inta gn_inta vpi_inta vdda 0 loop_core sa=1 fa=1 fbx=1 fbo=1 vpc=1
VINJINTA ga_inta gn_inta dc 0 ac 0
IINJINTA 0 ga_inta dc 0 ac 0
LSINTA out_inta srv_inta 1e12
VSINTA srv_inta gn_inta 0.55
LXINTA xinta.xcapsw.x xs 1e12

* INT PHASE B: CF in feedback, CS on X
XINTB out_intb ga_intb gn_intb vpi_intb vdda 0 loop_core sb=1 fa=1 fbx=1 fbo=1 vpc=1
VINJINTB ga_intb gn_intb dc 0 ac 0
IINJINTB 0 ga_intb dc 0 ac 0
LSINTB out_intb srv_intb 1e12
VSINTB srv_intb gn_intb 0.55
LXINTB xintb.xcapsw.x xs 1e12

* CONV AMPLIFY: CFA in feedback, CFB from X to the DAC at VCM
XAMP out_amp ga_amp gn_amp vpi_amp vdda 0 loop_core sa=1 fa=1 fbx=1 dz=1 vpc=1
VINJAMP ga_amp gn_amp dc 0 ac 0
IINJAMP 0 ga_amp dc 0 ac 0
LSAMP out_amp srv_amp 1e12
VSAMP srv_amp gn_amp -0.45
LXAMP xamp.xcapsw.x xs 1e12

* CONV SAMPLE: CFA in feedback, CFB from OUT to VCM
XSAMP out_samp ga_samp gn_samp vpi_samp vdda 0 loop_core sa=1 fa=1 fbv=1 fbo=1 vpc=1
VINJSAMP ga_samp gn_samp dc 0 ac 0
IINJSAMP 0 ga_samp dc 0 ac 0
LSSAMP out_samp srv_samp 1e12
VSSAMP srv_samp gn_samp 0.55
LXSAMP xsamp.xcapsw.x xs 1e12

* HOLD: CFA alone from X to OUT, CFB floating, CS on OUT
* AZC phase 2 and CONV 0 phase 1. OUT sits at the top of a conversion's range (VCM + VR).
XHOLD out_hold ga_hold gn_hold vpi_hold vdda 0 loop_core so=1 fa=1 vpc=1
VINJHOLD ga_hold gn_hold dc 0 ac 0
IINJHOLD 0 ga_hold dc 0 ac 0
LSHOLD out_hold srv_hold 1e12
VSHOLD srv_hold gn_hold 0.41066
LXHOLD xhold.xcapsw.x xs 1e12

* EXCESS NOISE FACTOR
* A separate OTA with its own bias, every port at AC ground through 1 F. A unit excitation on VPI
* and then on VBN moves the current into the PMOS mirror, which is read at its gate (mir). The first
* gives gm(pair) / gm(mirror) with the tail's own move taken out, the second gm(sink) / gm(mirror),
* so no device needs to be named. The drawn OTA must keep mir and tail as labelled nets.
IREFN vdda irefn 5u
RIREFN vdda irefn 20meg
XBIASN irefn vbnln vbpn vbpcn vbncn vbnn vdda 0 misca_bias
VNFN vbnn_o vbnn dc 0 ac 0
VDDN vddn 0 {vdd}
XOTAN vpin gnf outn vbpn vbpcn vbncn vbnn_o vddn 0 misca_ota
VNFP vpin 0 dc 1.5 ac 0
LNF outn gnf 1e12
CNFG gnf 0 1
CNFO outn 0 1

* STARTING LEVELS
* At ff_hot the operating point of the loops needs more than the default 100 Newton
* iterations. Without them ngspice fell back to a transient op, which the servos never let settle.
* The direct Newton attempt ran all 1000 at tt and then gave way to gmin stepping, which found the
* point; noopiter goes to gmin stepping at once and saves about half of each operating point.
.option itl1=1000 noopiter
* The copies leave plates and inner gate nodes that only capacitors reach, and without a path
* to ground the operating point fails at ss_cold and never finishes at tt. 100 GOhm on every node
* gives them one; the servos hold G and X against its leak, and at the analysed frequencies it is
* open. With 1 TOhm, gmin stepping failed at ff_hot once the hold copy was added; 100 GOhm reads
* the gain at 100 Hz about 0.05 dB lower.
.option rshunt=1e11
.nodeset v(out_azr)=1.5 v(ga_azr)=1.5 v(gn_azr)=1.5 v(out_azc)=1.5 v(ga_azc)=1.5 v(gn_azc)=1.5
.nodeset v(out_dec)=1.465 v(ga_dec)=1.465 v(gn_dec)=1.465
.nodeset v(out_inta)=2.05 v(ga_inta)=1.5 v(gn_inta)=1.5 v(out_intb)=2.05 v(ga_intb)=1.5 v(gn_intb)=1.5
.nodeset v(out_amp)=1.05 v(ga_amp)=1.5 v(gn_amp)=1.5 v(out_samp)=2.05 v(ga_samp)=1.5 v(gn_samp)=1.5
.nodeset v(out_hold)=1.91 v(ga_hold)=1.5 v(gn_hold)=1.5
.nodeset v(outn)=1.5 v(gnf)=1.5

.control
set num_threads=1
save v(out_azr) v(out_azc) v(out_dec) v(out_inta) v(out_intb) v(out_amp) v(out_samp) v(out_hold)
+ v(ga_azr) v(gn_azr) v(vpi_azr) i(vinjazr) v(ga_azc) v(gn_azc) v(vpi_azc) i(vinjazc)
+ v(ga_dec) v(gn_dec) v(vpi_dec) i(vinjdec) v(ga_inta) v(gn_inta) v(vpi_inta) i(vinjinta)
+ v(ga_intb) v(gn_intb) v(vpi_intb) i(vinjintb) v(ga_amp) v(gn_amp) v(vpi_amp) i(vinjamp)
+ v(ga_samp) v(gn_samp) v(vpi_samp) i(vinjsamp) v(ga_hold) v(gn_hold) v(vpi_hold) i(vinjhold) i(vddn)
+ v(xinta.xcapsw.x) v(xintb.xcapsw.x) v(xamp.xcapsw.x) v(xsamp.xcapsw.x) v(xhold.xcapsw.x)
+ v(xotan.mir) v(xotan.tail)

* OPERATING POINT
op
let ota_supply_ua = -1e6 * i(vddn)
print v(out_azr) v(out_azc) v(out_dec) v(out_inta) v(out_intb) v(out_amp) v(out_samp) v(out_hold)
print v(xinta.xcapsw.x) v(xintb.xcapsw.x) v(xamp.xcapsw.x) v(xsamp.xcapsw.x) v(xhold.xcapsw.x)
set opfail = 0
foreach c azr azc dec
  if v(out_$c) lt 1.4 or v(out_$c) gt 1.6
    set opfail = 1
  end
end
foreach c inta intb samp
  if abs(v(out_$c) - 2.05) gt 0.02
    set opfail = 1
  end
end
if abs(v(out_amp) - 1.05) gt 0.02 or abs(v(out_hold) - 1.9107) gt 0.02
  set opfail = 1
end
if abs(v(xinta.xcapsw.x) - 1.5) gt 0.01 or abs(v(xintb.xcapsw.x) - 1.5) gt 0.01
  set opfail = 1
end
if abs(v(xamp.xcapsw.x) - 1.5) gt 0.01 or abs(v(xsamp.xcapsw.x) - 1.5) gt 0.01
  set opfail = 1
end
if abs(v(xhold.xcapsw.x) - 1.5) gt 0.01
  set opfail = 1
end

* VOLTAGE INJECTION
* Each sweep repeats the operating point, so the noise factor's two excitations ride on the two
* sweeps: its OTA shares only the ideal VDD and ground with the loops, and it is read at 100 Hz.
foreach c azr azc dec inta intb amp samp hold
  alter vinj$c acmag = 1
end
alter vnfp acmag = 1
ac dec 40 10 1g

* CURRENT INJECTION
foreach c azr azc dec inta intb amp samp hold
  alter vinj$c acmag = 0
  alter iinj$c acmag = 1
end
alter vnfp acmag = 0
alter vnfn acmag = 1
ac dec 40 10 1g

* LOOP GAIN
* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
foreach c azr azc dec inta intb amp samp hold
  let tv = -ac1.v(gn_$c) / ac1.v(ga_$c)
  let ti = i(vinj$c) / (1 - i(vinj$c))
  let t_$c = (tv * ti - 1) / (tv + ti + 2)
  let tdb_$c = db(t_$c)
  let tph_$c = 180 / pi * cph(t_$c)
  let adb_$c = db(ac1.v(out_$c) / (ac1.v(vpi_$c) - ac1.v(ga_$c)))
end

* MEASURES
* A failed meas keeps its old value, so each starts from an impossible one. The worst gain and
* margin over the configurations are taken by benches/core_loop_post.py.
set measfail = 0
foreach c azr azc dec inta intb amp samp hold
  let a_$c = -1
  let fc_$c = -1
  let ph_$c = 1e3
  meas ac a_$c find adb_$c at=100
  meas ac fc_$c when tdb_$c=0 cross=1
  meas ac ph_$c find tph_$c when tdb_$c=0 cross=1
  if a_$c lt 0 or fc_$c lt 0 or ph_$c gt 360
    set measfail = 1
  end
  let pm_$c = 180 + ph_$c
  let fm_$c = fc_$c / 1e6
end

* FIGURES
if $opfail = 0 and $measfail = 0
  foreach c azr azc dec inta intb amp samp hold
    let figure = a_$c
    echo "gain_db_$c = $&figure"
    let figure = pm_$c
    echo "pm_deg_$c = $&figure"
    let figure = fm_$c
    echo "fc_mhz_$c = $&figure"
  end
else
  echo "core_loop failed: operating point flag $opfail, measure flag $measfail"
end

* EXCESS NOISE FACTOR
* The first sweep (ac1) carries the excitation on VPI, the second (ac2) the one on VBN.
* A failed meas keeps its old value, so each starts from one that the check below refuses.
setplot ac1
let vp_mir = 1
let vp_tail = -1
let re_mir = real(v(xotan.mir))
let re_tail = real(v(xotan.tail))
meas ac vp_mir find re_mir at=100
meas ac vp_tail find re_tail at=100
setplot ac2
let vn_mir = 1
let re_mir = real(v(xotan.mir))
meas ac vn_mir find re_mir at=100
let vp_mir = ac1.vp_mir
let vp_tail = ac1.vp_tail
set nffail = 0
if vp_mir gt 0 or vn_mir gt 0 or vp_tail lt 0 or vp_tail gt 1
  set nffail = 1
end
let pair_to_mirror = -vp_mir / (1 - vp_tail)
let sink_to_mirror = -vn_mir
let excess_noise_factor = 1 + (sink_to_mirror + 1) / pair_to_mirror
let sink_to_pair = sink_to_mirror / pair_to_mirror
let mirror_to_pair = 1 / pair_to_mirror

if $opfail = 0 and $nffail = 0
  echo "ota_supply_ua = $&op1.ota_supply_ua"
  echo "sink_to_pair = $&sink_to_pair"
  echo "mirror_to_pair = $&mirror_to_pair"
  echo "excess_noise_factor = $&excess_noise_factor"
else
  echo "core_loop failed: excess noise factor flag $nffail"
end
.endc
.end
