MISCA column swing: bench pixel source follower against the column load
.include ../circuits/misca_load.sp
.include ../circuits/misca_bias.sp
.include misca_pixel.sp

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VRAIL rail 0 {3.6 + 0}
VRST vrd 0 {2.5 + 0}
IREF vdda iref 5u
RIREF vdda iref 20meg
XBIAS iref vbnl vbp vbpc vbnc vbn vdda 0 misca_bias

* PIXEL IN RESET, FOR THE RESET LEVEL
XPIX top rail 0 rail vrd vdda fd 0 misca_pixel
XLINE top col misca_colline
XLOAD col vbnl 0 misca_load

* PIXEL WITH ITS FLOATING DIFFUSION SWEPT
VFD fd2 0 2.5
XPIX2 top2 0 0 rail vrd vdda fd2 0 misca_pixel
XLINE2 top2 col2 misca_colline
VILOAD2 col2 col2l 0
XLOAD2 col2l vbnl 0 misca_load

.control
set num_threads=1
dc VFD 3 0.3 -5m

* SWING
* The swing runs from the reset level down to where the follower's gain has fallen to 90 % of
* its value there. The load's current at that point is printed against its current at the
* reset level, because the load leaves saturation gradually and its current falls first.
let gain = deriv(v(col2))
meas dc vp find v(col) at=2.5
meas dc g0 find gain when v(col2)=$&vp
let gmin = 0.9 * g0
meas dc vlow find v(col2) when gain=$&gmin cross=last
meas dc i_reset find i(viload2) when v(col2)=$&vp
meas dc i_low find i(viload2) when v(col2)=$&vlow
let swing = vp - vlow
let drop = 100 * (1 - i_low / i_reset)
echo "column_swing_v = $&swing"
echo "reset_level_v = $&vp"
echo "follower_gain = $&g0"
echo "load_current_drop_pct = $&drop"
.endc
.end
