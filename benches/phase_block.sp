* phase generator dead time and edges
.include ../circuits/misca_phase.sp
.include ../circuits/misca_lsup.sp

.option method=gear reltol=1e-4

VD vddd 0 {vddd}
VA vdda 0 {vdd}
VCLK clk 0 pulse(0 {vddd} 20n 0.1n 0.1n 249.9n 500n)

* ENABLES
* Each enable moves 1 ns after CLK crosses VDDD/2 and takes 0.5 ns, as the sequencer's lines do
* through the d_cosim delay and the dac_bridge edge of the column fixture. DZ is off until the
* second rising edge, and then on while CLK is high.
.param en_delay=1n en_edge=0.5n
.param en_start={20n + 0.05n + en_delay} en_width={250n - en_edge}
VAZO   azo_en   0 pulse(0 {vddd} {en_start} {en_edge} {en_edge} {en_width} 500n)
VAZX   azx_en   0 pulse({vddd} 0 {en_start} {en_edge} {en_edge} {en_width} 500n)
VAZV   azv_en   0 {vddd}
VCLR   clr_en   0 0
VSA    sa_en    0 {vddd}
VSB    sb_en    0 pulse({vddd} 0 {en_start} {en_edge} {en_edge} {en_width} 500n)
VFA    fa_en    0 {vddd}
VFBX   fbx_en   0 pulse({vddd} 0 {en_start} {en_edge} {en_edge} {en_width} 500n)
VFBV   fbv_en   0 pulse(0 {vddd} {en_start} {en_edge} {en_edge} {en_width} 500n)
VFBO   fbo_en   0 pulse(0 {vddd} {en_start} {en_edge} {en_edge} {en_width} 500n)
VDP    dp_en    0 pulse({vddd} 0 {en_start} {en_edge} {en_edge} {en_width} 500n)
VDN    dn_en    0 pulse({vddd} 0 {en_start} {en_edge} {en_edge} {en_width} 500n)
VVPC   vpc_en   0 {vddd}
VVPD   vpd_en   0 pulse(0 {vddd} {en_start} {en_edge} {en_edge} {en_width} 500n)
VHCOL  hcol_en  0 pulse(0 {vddd} {en_start} {en_edge} {en_edge} {en_width} 500n)
VHREF  href_en  0 pulse({vddd} 0 {en_start} {en_edge} {en_edge} {en_width} 500n)
VCKH   ckh_en   0 pulse({vddd} 0 {en_start} {en_edge} {en_edge} {en_width} 500n)
VCKL   ckl_en   0 pulse(0 {vddd} {en_start} {en_edge} {en_edge} {en_width} 500n)
VSO    so_en    0 0
VFAV   fav_en   0 0
VDZ    dz_en    0 pulse(0 {vddd} {en_start + 500n} {en_edge} {en_edge} {en_width} 500n)

XPH clk azo_en azx_en azv_en clr_en sa_en sb_en fa_en fbx_en fbv_en fbo_en dp_en dz_en dn_en
+ vpc_en vpd_en hcol_en href_en ckh_en ckl_en so_en fav_en azo azob azx azxb azv azvb clr clrb sa
+ sab sb sbb fa fab fbx fbxb fbv fbvb fbo fbob dp dpb dz dzb dn dnb vpc vpcb vpd vpdb hcol hcolb
+ href hrefb ckh ckhb ckl cklb so sob fav favb vddd 0 misca_phase

* LOADS
* AZO and AZX drive real up-shifters into about the gate load of a line, the other lines a lumped load.
XUPO azo azob swo swob vddd vdda 0 misca_lsup
XUPX azx azxb swx swxb vddd vdda 0 misca_lsup
CSWO swo 0 20f
CSWOB swob 0 20f
CSWX swx 0 20f
CSWXB swxb 0 20f
CAZV azv 0 20f
CAZVB azvb 0 20f
CCLR clr 0 20f
CCLRB clrb 0 20f
CSA sa 0 20f
CSAB sab 0 20f
CSB sb 0 20f
CSBB sbb 0 20f
CFA fa 0 20f
CFAB fab 0 20f
CFBX fbx 0 20f
CFBXB fbxb 0 20f
CFBV fbv 0 20f
CFBVB fbvb 0 20f
CFBO fbo 0 20f
CFBOB fbob 0 20f
CDP dp 0 20f
CDPB dpb 0 20f
CDZ dz 0 20f
CDZB dzb 0 20f
CDN dn 0 20f
CDNB dnb 0 20f
CVPC vpc 0 20f
CVPCB vpcb 0 20f
CVPD vpd 0 20f
CVPDB vpdb 0 20f
CHCOL hcol 0 20f
CHCOLB hcolb 0 20f
CHREF href 0 20f
CHREFB hrefb 0 20f
CCKH ckh 0 20f
CCKHB ckhb 0 20f
CCKL ckl 0 20f
CCKLB cklb 0 20f

.control
set num_threads=1
save clk xph.dtb vddd vdda azo azob azx azxb azv clr dz ckh ckhb ckl cklb swo swob swx swxb
tran 0.1n 1.1u
let half = v(vddd)[0]/2
let halfa = v(vdda)[0]/2

* EDGES UNDER TEST
meas tran rise_edge when v(clk)=half rise=2
meas tran fall_edge when v(clk)=half fall=2

* TURN-OFF
meas tran azx_off when v(azx)=half fall=1 td=rise_edge
meas tran azxb_off when v(azxb)=half rise=1 td=rise_edge
meas tran azo_off when v(azo)=half fall=1 td=fall_edge
meas tran azob_off when v(azob)=half rise=1 td=fall_edge

* TURN-ON
meas tran azo_on when v(azo)=half rise=1 td=rise_edge
meas tran azob_on when v(azob)=half fall=1 td=rise_edge
meas tran azx_on when v(azx)=half rise=1 td=fall_edge
meas tran azxb_on when v(azxb)=half fall=1 td=fall_edge
meas tran dz_on when v(dz)=half rise=1 td=rise_edge

* DEAD-TIME START
meas tran dtb_rise_fall when v(xph.dtb)=half fall=1 td=rise_edge
meas tran dtb_fall_fall when v(xph.dtb)=half fall=1 td=fall_edge

* COMPARATOR CLOCKS
meas tran ckl_up when v(ckl)=half rise=1 td=rise_edge
meas tran ckl_down when v(ckl)=half fall=1 td=rise_edge
meas tran ckh_up when v(ckh)=half rise=1 td=fall_edge
meas tran ckh_down when v(ckh)=half fall=1 td=fall_edge
meas tran ckl_runt max v(ckl) from=fall_edge to='fall_edge+10n'
meas tran ckh_runt max v(ckh) from=rise_edge to='rise_edge+10n'

* SWITCH LINES AT VDDA
meas tran swx_off when v(swx)=halfa fall=1 td=rise_edge
meas tran swxb_off when v(swxb)=halfa rise=1 td=rise_edge
meas tran swo_on when v(swo)=halfa rise=1 td=rise_edge
meas tran swo_off when v(swo)=halfa fall=1 td=fall_edge
meas tran swob_off when v(swob)=halfa rise=1 td=fall_edge
meas tran swx_on when v(swx)=halfa rise=1 td=fall_edge
meas tran swo_low when v(swo)='0.1*halfa*2' rise=1 td=rise_edge
meas tran swo_high when v(swo)='0.9*halfa*2' rise=1 td=rise_edge

* STATIC LINES
meas tran held_min min v(azv) from=50n to=1.1u
meas tran idle_max max v(clr) from=50n to=1.1u

let after_rise = min(dtb_rise_fall, min(min(min(azx_off, azxb_off), min(azo_on, azob_on)), min(min(dz_on, ckl_up), swx_off)))
let after_rise = min(after_rise, min(swxb_off, swo_on))
let after_fall = min(dtb_fall_fall, min(min(min(azo_off, azob_off), min(azx_on, azxb_on)), min(ckh_up, min(swo_off, swob_off))))
let after_fall = min(after_fall, swx_on)
let found = (after_rise gt rise_edge) and (after_fall gt fall_edge) and (fall_edge gt rise_edge)
if found = 0
  echo "phase_measure_missed = 1"
end

let off = max(max(azx_off, azxb_off) - rise_edge, max(azo_off, azob_off) - fall_edge)*1e9
let on = min(min(azo_on, azob_on) - rise_edge, min(azx_on, azxb_on) - fall_edge)*1e9
let dead = min(azo_on - azx_off, azx_on - azo_off)*1e9
let late = (dz_on - rise_edge)*1e9
let dtb = max(dtb_rise_fall - rise_edge, dtb_fall_fall - fall_edge)*1e9
let runt = max(ckl_runt, ckh_runt)
let fast = max(ckl_up - rise_edge, ckh_up - fall_edge)*1e9
let strobe_short = min(ckl_down - ckl_up, ckh_down - ckh_up)*1e9
let strobe_long = max(ckl_down - ckl_up, ckh_down - ckh_up)*1e9
let chain_off = max(max(swx_off, swxb_off) - rise_edge, max(swo_off, swob_off) - fall_edge)*1e9
let chain_on = min(swo_on - rise_edge, swx_on - fall_edge)*1e9
let chain_skew = max(abs(swx_off - swxb_off), abs(swo_off - swob_off))*1e9
let chain_dead = min(swo_on - max(swx_off, swxb_off), swx_on - max(swo_off, swob_off))*1e9
echo "phase_off_ns = $&off"
echo "phase_on_ns = $&on"
echo "phase_deadtime_ns = $&dead"
echo "phase_late_enable_on_ns = $&late"
echo "phase_dtb_fall_ns = $&dtb"
echo "phase_fast_ns = $&fast"
echo "strobe_runt_v = $&runt"
echo "strobe_shortest_ns = $&strobe_short"
echo "strobe_longest_ns = $&strobe_long"
echo "switch_off_ns = $&chain_off"
echo "switch_on_ns = $&chain_on"
echo "switch_skew_ns = $&chain_skew"
echo "switch_deadtime_ns = $&chain_dead"
let edge = (swo_high - swo_low)*1e9
echo "switch_edge_ns = $&edge"
echo "phase_held_min_v = $&held_min"
echo "phase_idle_max_v = $&idle_max"
.endc

.end
