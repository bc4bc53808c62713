bias_loop: loop gain of the two gate-level servos of the input stage, each broken at its amplifier output
.param vdd=1.2 vmic=3.3 probe_n_v=0 probe_n_i=0 probe_p_v=0 probe_p_i=0

* SUPPLIES AND BIAS
vdd_source vdd 0 {vdd}
vmic_source vmic 0 {vmic}
ibias_sink ibias 0 1u
rbias_out ibias 0 1g
cbias_out ibias 0 1p

* INPUT STAGE, PATH L ON
* The servos see the stage only through the first shifter stages, so the input and output
* nodes are held at half the supply, each gate node sits on its shifter output as while
* settle is asserted, and the CMFB line takes the tail bias.
vmid mid 0 {vdd/2}
vhigh high 0 {vdd}
xamp vdd 0 vmic ibias vbn mid mid bnp bnn bpp bpn bnp bnn bpp bpn mid mid vbn
+ servo_n_out servo_n_in servo_p_out servo_p_in
+ 0 high high 0 high 0 high 0 0 high 0 high
+ source_n_l source_n_r source_p_l source_p_r rep_bp rep_tn inamp

* WELL JUNCTIONS INSIDE THE LOOPS
* As in spice/preamp.sp, from the isolbox card at the wells' working bias.
cjf_p bpp vdd 814f
cjf_n bpn vdd 814f
cjf_rep_p1 rep_bp vdd 814f
cjf_rep_p2 rep_bp vdd 814f
cjf_rep_n rep_tn vdd 92f

* MIDDLEBROOK DOUBLE INJECTION AT EACH SERVO OUTPUT
vinject_n probe_n servo_n_out dc 0 ac {probe_n_v}
iinject_n 0 probe_n dc 0 ac {probe_n_i}
vsense_n probe_n servo_n_in 0
vinject_p probe_p servo_p_out dc 0 ac {probe_p_v}
iinject_p 0 probe_p dc 0 ac {probe_p_i}
vsense_p probe_p servo_p_in 0

.control
set wr_singlescale
set wr_vecnames
op
let tail_n_v = v(rep_tn)
let tail_p_v = v(xamp.rep_tp)
print tail_n_v tail_p_v

* NMOS GATE LEVEL
alterparam probe_n_v = 1
reset
ac dec 20 1 1g
let voltage_ratio = -v(servo_n_out)/v(probe_n)
set voltage_plot = $curplot
alterparam probe_n_v = 0
alterparam probe_n_i = 1
reset
ac dec 20 1 1g
let current_ratio = i(vinject_n)/i(vsense_n)
let voltage_ratio = {$voltage_plot}.voltage_ratio
let loop_gain = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
wrdata servo_n.txt loop_gain

* PMOS GATE LEVEL
alterparam probe_n_i = 0
alterparam probe_p_v = 1
reset
ac dec 20 1 1g
let voltage_ratio = -v(servo_p_out)/v(probe_p)
set voltage_plot = $curplot
alterparam probe_p_v = 0
alterparam probe_p_i = 1
reset
ac dec 20 1 1g
let current_ratio = i(vinject_p)/i(vsense_p)
let voltage_ratio = {$voltage_plot}.voltage_ratio
let loop_gain = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
wrdata servo_p.txt loop_gain
.endc
.end
