cmfb_sweep: common-mode sense error of the CMFB amplifier with +/-0.25 V differential on each output
.param vdd=1.2 vmic=3.3 swing=0 shift=0

vdd_source vdd 0 {vdd}
* Tail bias as the input stage makes it: an 8/20 um copy of the 1 uA bias into two 1/8 um
* fingers.
ibias_source ibias 0 1u
xbias ibias ibias vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbias_copy vbn ibias vdd vdd sg13_lv_pmos w=8u l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbias_diode vbn vbn 0 0 sg13_lv_nmos w=2u l=8u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* The outputs are centred on the amplifier's own vcm, where the loop holds them.
boutp outp 0 v = v(xcmfb.vcm) + {shift+swing}
boutn outn 0 v = v(xcmfb.vcm) + {shift-swing}
xcmfb vdd 0 outp outn vbn vcmfb cmfb
* NMOS tail of the input stage, which the line drives.
xtail tail vcmfb 0 0 sg13_lv_nmos w=24u l=2u ng=6 as=5.28p ad=5.28p ps=32.64u pd=32.64u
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
