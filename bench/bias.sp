bias: drain-source margin of both tails of the input stage above their saturation voltage, path L held
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp

.control
op
let settle_v = v(xdut.settle)
let range_hi_v = v(xdut.range_hi)
print settle_v range_hi_v
if settle_v > v(vdd)/2 | abs(range_hi_v - v(range)) > v(vdd)/2
  echo "Error: the phase generator is not in its finished state"
end

* TAIL MARGINS
* vdss is PSP's drain saturation voltage at the actual bias, the drain-source voltage at
* which the channel current reaches 98 % of its saturated value (3.9 kT/q in weak inversion).
* PSP gives vds and vdss of a PMOS as source-drain magnitudes.
let margin_n_mv = 1000*(@n.xdut.xcore.xamp.xtail_n.nsg13_lv_nmos[vds] - @n.xdut.xcore.xamp.xtail_n.nsg13_lv_nmos[vdss])
let margin_p_mv = 1000*(@n.xdut.xcore.xamp.xtail_p.nsg13_lv_pmos[vds] - @n.xdut.xcore.xamp.xtail_p.nsg13_lv_pmos[vdss])
let tail_margin_mv = min(margin_n_mv, margin_p_mv)
print margin_n_mv margin_p_mv tail_margin_mv

* OPERATING POINT OF THE STAGE
let output_cm_mv = 1000*(v(outp)+v(outn))/2
let tail_n_v = v(xdut.xcore.xamp.tn)
let tail_p_v = v(xdut.xcore.xamp.tp)
let servo_n_v = v(xdut.xcore.servo_n)
let servo_p_v = v(xdut.xcore.servo_p)
print output_cm_mv tail_n_v tail_p_v servo_n_v servo_p_v
.endc
.end
