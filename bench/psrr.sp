psrr: supply rejection at 1 kHz referred to the microphone, path L held, and the output offset and tail margins at the operating point
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp

.options keepopinfo

* TAIL COPIES
* Each tail's saturation voltage is read from a copy in the bench whose terminals follow the
* tail's own, because the devices of the extracted stage are renumbered. vdss is PSP's drain
* saturation voltage at the actual bias (3.9 kT/q in weak inversion); for a PMOS, vds and vdss
* are source-drain magnitudes.
etail_n copy_tn 0 xdut.xcore.xamp.tn 0 1
etail_n_gate copy_vbn 0 xdut.xcore.xamp.vbn 0 1
etail_c_gate copy_vcmfb 0 xdut.vcmfb 0 1
etail_p copy_tp 0 xdut.xcore.xamp.tp 0 1
xcopy_n copy_tn copy_vbn 0 0 sg13_lv_nmos w=16u l=2u ng=4 as=3.52p ad=3.52p ps=21.76u pd=21.76u
xcopy_c copy_tn copy_vcmfb 0 0 sg13_lv_nmos w=7u l=2u ng=2 as=1.54p ad=1.54p ps=9.88u pd=9.88u
xcopy_p copy_tp ibias vdd vdd sg13_lv_pmos w=48u l=2u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u

.control
* The operating point of the first AC run is kept (keepopinfo), and the excitation moves from the
* microphone to the supply with alter, so the deck needs two operating points.
ac lin 1 1k 1k
let signal_gain = abs(v(outp)-v(outn))
set signal_plot = $curplot
setplot previous
let settle_v = v(xdut.settle)
let range_hi_v = v(xdut.range_hi)
print settle_v range_hi_v
if settle_v > v(vdd)/2 | abs(range_hi_v - v(range)) > v(vdd)/2
  echo "Error: the phase generator is not in its finished state"
end
let offset_mv = 1000*abs(v(outp)-v(outn))
print offset_mv
let margin_n_mv = 1000*(@n.xcopy_n.nsg13_lv_nmos[vds] - max(@n.xcopy_n.nsg13_lv_nmos[vdss], @n.xcopy_c.nsg13_lv_nmos[vdss]))
let margin_p_mv = 1000*(@n.xcopy_p.nsg13_lv_pmos[vds] - @n.xcopy_p.nsg13_lv_pmos[vdss])
let tail_margin_mv = min(margin_n_mv, margin_p_mv)
print margin_n_mv margin_p_mv tail_margin_mv

alter vsig ac=0
alter vdd_source ac=1
ac lin 1 1k 1k
let supply_gain = abs(v(outp)-v(outn))
let psrr_db = db({$signal_plot}.signal_gain/supply_gain)
print psrr_db
.endc
.end
