cmfb_sweep: common-mode sense error of the CMFB amplifier with +/-0.25 V differential on each output
.param vdd=1.2 vmic=3.3 swing=0 shift=0

vdd_source vdd 0 {vdd}
* Tail bias as the input stage makes it: an 8/13 um copy of the 1 uA bias into four 0.2/2 um
* fingers.
ibias_source ibias 0 1u
xbias ibias ibias vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbias_copy vbn ibias vdd vdd sg13_lv_pmos w=8u l=13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbias_diode vbn vbn 0 0 sg13_lv_nmos w=0.8u l=2u ng=4 as=0.212p ad=0.152p ps=3.32u pd=2.32u
voutp outp 0 {vdd/2+shift+swing}
voutn outn 0 {vdd/2+shift-swing}
xcmfb vdd 0 outp outn vbn vcmfb cmfb
* Main-amplifier tail device that the line drives, as the load of the diode.
xtail tail vcmfb 0 0 sg13_lv_nmos w=7u l=2u ng=2 as=1.54p ad=1.54p ps=9.88u pd=9.88u
vtail tail 0 {vdd/2}

.control
op
let current_mid = i(vtail)
alterparam shift = 10m
reset
op
let current_shift = i(vtail)
alterparam shift = 0
foreach level 250m -250m
  alterparam swing = $level
  reset
  op
* The differential swing should leave the sensed common mode alone, so its effect on the
* tail current is referred to the input by the response to a 10 mV common-mode step.
  let cm_error_mv = abs(10*(i(vtail)-op1.current_mid)/(op2.current_shift-op1.current_mid))
  print cm_error_mv
end
.endc
.end
