MISCA gain decision threshold: held DEC, comparator H strobed once a clock while a search steps COL
.include ../circuits/misca_core.sp
.include ../circuits/misca_ota.sp
.include ../circuits/misca_bias.sp
.include ../circuits/misca_cmp.sp
.include ../circuits/misca_load.sp
.include ../circuits/misca_testsw.sp
.include misca_pixel.sp
.include core_fixture.sp

* SWITCH LINES
.model line_source d_source(input_file="$ROOT/benches/decision.vec")
ALINES [d_azo d_azx d_azv d_clr d_sa d_sb d_so d_fa d_fav d_fbx d_fbv d_fbo d_dp d_dz d_dn d_vpc
+ d_vpd] line_source

* SEARCH
* decision_search sets the CDS difference in 0.1 mV steps, one bit a strobe. Its clock rises
* 100 ns after each strobe of comparator H, so TIN moves 400 ns ahead of the next strobe.
.model search_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p)
.model search_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20n t_fall=20n)
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/decision_search.vvp"] delay=1n
VSCLK sclk 0 PULSE(0 {vdd} 0.35u 1n 1n 249n 500n)
VSRST srst_n 0 PWL(0 0 1.3u 0 1.301u {vdd})
AIN [sclk srst_n qh] [d_sclk d_srst_n d_one_x] search_in
ASEARCH [d_sclk d_srst_n d_one_x] [d_level9 d_level8 d_level7 d_level6 d_level5 d_level4 d_level3
+ d_level2 d_level1 d_level0 d_done d_found] search
AOUT [d_level9 d_level8 d_level7 d_level6 d_level5 d_level4 d_level3 d_level2 d_level1 d_level0]
+ [level9 level8 level7 level6 level5 level4 level3 level2 level1 level0] search_out

* COLUMN FROM THE TEST INPUT
BTIN tin_s 0 V = 1.5 - 1e-4 * (512 * v(level9) + 256 * v(level8) + 128 * v(level7) + 64 * v(level6)
+ + 32 * v(level5) + 16 * v(level4) + 8 * v(level3) + 4 * v(level2) + 2 * v(level1) + v(level0))
RTIN tin_s tin 100
VTEST test 0 {vdd}
VTESTB testb 0 0
XTSW tin col test testb vdda 0 misca_testsw
XLINE col colfar misca_colline
XLOAD colfar vbnl 0 misca_load

* COMPARATOR H ON COL, COMPARATOR L AS LOAD
* the COL side of the input pair of misca_column, held closed
XHCN hin vdda col 0 sg13_hv_nmos w=0.6u l=0.45u
XHCP hin 0 col vdda sg13_hv_pmos w=0.6u l=0.45u
XHRN hin 0 vrefh 0 sg13_hv_nmos w=0.6u l=0.45u
XHRP hin vdda vrefh vdda sg13_hv_pmos w=0.6u l=0.45u
XPHIN hin 0 cparasitic c=6f
* one strobe a clock, 250 ns into DEC as in the row, high for 65 ns and with the 2.5 ns edges
* of the switch drivers
VCKH ckh_s 0 PULSE(0 {vdd} 1.75u 2.5n 2.5n 63n 500n)
RCKH ckh_s ckh 100
XCMPH out hin ckh qh qhb vdda 0 misca_cmp
XPQH qh 0 cparasitic c=5f
XPQHB qhb 0 cparasitic c=5f
VCKL ckl 0 0
XCMPL out vrefl ckl ql qlb vdda 0 misca_cmp
.ic v(qh)=0 v(ql)=0

.control
set num_threads=1
save v(out) v(col) v(qh) v(vdda) v(tin_s)
* A 5 ns maximum step gave the same decisions and COL levels as 1 ns at the three corners, in
* 60 % of the CPU time.
tran 5n 6.4u
let high = 0.9 * v(vdda)[0]
let low = 0.1 * v(vdda)[0]

* LEVELS AHEAD OF THE SEARCH
* Each measure starts from an impossible value, because a failed one keeps it.
let reset_level = -1
let reset_tin = -1
let out_strobe = -1
meas tran reset_level find v(col) at=0.99u
meas tran reset_tin find v(tin_s) at=0.99u
meas tran out_strobe find v(out) at=1.745u

* STROBES
* COL just ahead of each strobe, Q 50 ns after it, and Q again 148 ns after it, when the search
* has read it. A Q that is not settled at both is a late decision.
let strobes = 10
let missed = 0
let late = 0
let lowest_one_x = 1
let highest_sixteen_x = -1
let index = 0
while index lt strobes
  let t_strobe = 1.75u + index * 0.5u
  let t_col = t_strobe - 2n
  let t_decided = t_strobe + 50n
  let t_read = t_strobe + 148n
  set col_name = col_$&index
  set decided_name = q_$&index
  set read_name = q_read_$&index
  let $col_name = -1
  let $decided_name = -1
  let $read_name = -1
  meas tran $col_name find v(col) at=$&t_col
  meas tran $decided_name find v(qh) at=$&t_decided
  meas tran $read_name find v(qh) at=$&t_read
  if ($col_name lt 0) | ($decided_name lt 0) | ($read_name lt 0)
    let missed = missed + 1
  end
  let difference = reset_level - $col_name
  let one_x = ($decided_name gt high) & ($read_name gt high)
  let sixteen_x = ($decided_name lt low) & ($read_name lt low)
  if (one_x | sixteen_x) eq 0
    let late = late + 1
  end
  if one_x & (difference lt lowest_one_x)
    let lowest_one_x = difference
  end
  if sixteen_x & (difference gt highest_sixteen_x)
    let highest_sixteen_x = difference
  end
  let index = index + 1
end

* CHECKS
* The bracket is read on COL rather than from the search's code, because COL takes about 3 % less
* of each step than TIN, through the test switch into the load.
let found = (reset_level gt 0) & (out_strobe gt 0) & (missed eq 0) & (abs(reset_tin - 1.5) lt 1u)
let bracket = lowest_one_x - highest_sixteen_x
if found eq 0
  echo "a level was not found or TIN was off at reset: threshold_mv not printed"
else
  if late gt 0
    echo "$&late strobes decided late: threshold_mv not printed"
  else
    if (lowest_one_x gt 0.5) | (highest_sixteen_x lt 0)
      echo "the search saw one decision only: threshold_mv not printed"
    else
      if (bracket lt 0) | (bracket gt 0.25m)
        echo "the bracket is $&bracket V wide: threshold_mv not printed"
      else
        let threshold = 1000 * (lowest_one_x + highest_sixteen_x) / 2
        let bracket_mv = 1000 * bracket
        echo "threshold_mv = $&threshold"
        echo "bracket_mv = $&bracket_mv"
      end
    end
  end
  let dec_shift = 1000 * (reset_level - out_strobe)
  echo "out_below_reset_mv = $&dec_shift"
end
.endc
.end
