cmfb_sweep: common-mode sense error of the CMFB amplifier with +/-0.25 V differential on each output
.param vdd=1.2 vmic=3.3 swing=0 shift=0

vdd_source vdd 0 {vdd}
ibias_source vdd vbn 1u
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
voutp outp 0 {vdd/2+shift+swing}
voutn outn 0 {vdd/2+shift-swing}
xcmfb vdd 0 outp outn vbn vcmfb cmfb
* Main-amplifier tail device that the line drives, as the load of the diode.
xtail tail vcmfb 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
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
