model_cfb: C_F of both ranges at every trim code, feedback array alone, AC from 1 to 2 kHz
.param vdd=1.2 range=1 code=4
.include ../spice/cfb.sp

* Both input nodes are driven and both output sides held at the common mode, so each
* output source carries the current of its own half of the array.
vdd_source vdd 0 {vdd}
vin_p inp 0 dc {vdd/2} ac 1
vin_n inn 0 dc {vdd/2} ac 1
vout_p outp 0 {vdd/2}
vout_n outn 0 {vdd/2}
vrange range_hi 0 {range*vdd}
vtrim2 trim2 0 {vdd*floor(code/4)}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
xfeedback vdd 0 inp inn outp outn range_hi trim0 trim1 trim2 cfb

.control
set wr_singlescale
set wr_vecnames
foreach level 1 0
  foreach trim 0 1 2 3 4 5 6 7
    alterparam range = $level
    alterparam code = $trim
    reset
    ac lin 3 1k 2k
    let cf_p = i(vout_n)
    let cf_n = i(vout_p)
    let cin_p = -i(vin_p)
    wrdata cfb_p_{$level}{$trim}.txt cf_p
    wrdata cfb_n_{$level}{$trim}.txt cf_n
    wrdata cfb_in_{$level}{$trim}.txt cin_p
  end
end
.endc
.end
