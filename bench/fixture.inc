* Defaults for running a deck by hand; the sign-off header's own .param lines come later and win.
.param vdd=1.2 vmic=3.3 range=1 code=4 clock_low=0 clock_high=0 sig_ac=1 sig_amp=0 sig_freq=1k supply_ac=0
.param hold_ac=1 hold_tran=0 hold_inductance=1e22 hold_bypass=1e30 settled=1 release_at=10 sig_delay=0

.include ../spice/preamp.sp

* SUPPLIES AND BIAS
vdd_source vdd 0 dc {vdd} ac {supply_ac}
vmic_source vmic 0 {vmic}
ibias_sink ibias 0 1u
* Output impedance of the bench's bias source.
rbias_out ibias 0 1g
cbias_out ibias 0 1p

* LOGIC INPUTS, 1 KOHM SOURCE, 5 NS EDGES
* clock_low and clock_high both 0 hold path L, both 1 hold path R, 0 and 1 run the 140 kHz clock.
* A held clock gets a period of 2 s, because the pulse source puts its breakpoints into every
* period even at one level, and the step restarts small at each of them. thd at tt took 218 s
* with the 140 kHz period and 51 s with this one, and read 0.4496 against 0.4517 %.
.param clock_width={clock_low == clock_high ? 1 : 3.5664u}
.param clock_period={clock_low == clock_high ? 2 : 7.1429u}
vclock clock_drive 0 pulse({clock_low*vdd} {clock_high*vdd} 3.5714u 5n 5n {clock_width} {clock_period})
rclock clock_drive clk 1k
vreset reset_drive 0 {vdd}
rreset reset_drive rst_n 1k
vrange range_drive 0 {range*vdd}
rrange range_drive range 1k
vtrim2 trim2_drive 0 {vdd*floor(code/4)}
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 {vdd*(code-2*floor(code/2))}
rtrim0 trim0_drive trim0 1k

* MICROPHONE AND DUMMY
vsig sig 0 dc 0 ac {sig_ac} sin(0 {sig_amp} {sig_freq} {sig_delay})
cmic sig micp 2p
cdummy micn 0 2p

* DC HOLDERS
* Newton cannot find a node tied by 1e-15 S, and the true level of such a node is set by leakage
* over minutes. Each pseudo-resistor therefore gets a path that holds both ends together in the
* operating point, as the settle switches leave them. AC runs use 1e22 H (open above 1 uHz);
* transients use a switch that opens 1 ns after the start, because 1e22 H breaks their matrix,
* and there 1 Ohm across each inductor keeps its far node from floating.
* Leakage offsets are judged apart, in the leakage bench.
.model holder sw vt=0.5 vh=0.1 ron=1 roff=1e20
vhold_ac hold_ac_control 0 {hold_ac}
vhold_tran hold_tran_control 0 pulse({hold_tran} 0 1n 1n 1n 1 2)
lhold_fp outn hold_fp {hold_inductance}
rhold_fp outn hold_fp {hold_bypass}
shold_fp hold_fp xdut.xcore.inp hold_ac_control 0 holder
stran_fp outn xdut.xcore.inp hold_tran_control 0 holder
lhold_fn outp hold_fn {hold_inductance}
rhold_fn outp hold_fn {hold_bypass}
shold_fn hold_fn xdut.xcore.inn hold_ac_control 0 holder
stran_fn outp xdut.xcore.inn hold_tran_control 0 holder
lhold_np xdut.xcore.bnp hold_np {hold_inductance}
rhold_np xdut.xcore.bnp hold_np {hold_bypass}
shold_np hold_np xdut.xcore.gnp hold_ac_control 0 holder
stran_np xdut.xcore.bnp xdut.xcore.gnp hold_tran_control 0 holder
lhold_nn xdut.xcore.bnn hold_nn {hold_inductance}
rhold_nn xdut.xcore.bnn hold_nn {hold_bypass}
shold_nn hold_nn xdut.xcore.gnn hold_ac_control 0 holder
stran_nn xdut.xcore.bnn xdut.xcore.gnn hold_tran_control 0 holder
lhold_pp xdut.xcore.bpp hold_pp {hold_inductance}
rhold_pp xdut.xcore.bpp hold_pp {hold_bypass}
shold_pp hold_pp xdut.xcore.gpp hold_ac_control 0 holder
stran_pp xdut.xcore.bpp xdut.xcore.gpp hold_tran_control 0 holder
lhold_pn xdut.xcore.bpn hold_pn {hold_inductance}
rhold_pn xdut.xcore.bpn hold_pn {hold_bypass}
shold_pn hold_pn xdut.xcore.gpn hold_ac_control 0 holder
stran_pn xdut.xcore.bpn xdut.xcore.gpn hold_tran_control 0 holder
lhold_bp vmic hold_bp {hold_inductance}
rhold_bp vmic hold_bp {hold_bypass}
shold_bp hold_bp micp hold_ac_control 0 holder
stran_bp vmic micp hold_tran_control 0 holder
lhold_bn vmic hold_bn {hold_inductance}
rhold_bn vmic hold_bn {hold_bypass}
shold_bn hold_bn micn hold_ac_control 0 holder
stran_bn vmic micn hold_tran_control 0 holder
.nodeset v(xdut.xcore.xres.settle_hv)=0 v(xdut.xcore.xres.settle_hv_b)={vmic} v(xdut.xcore.xres.settle_b)={vdd}

* FINISHED STATE OF THE PHASE GENERATOR
* Each register's slave node is tied through 10 Ohm to its finished level: settle count at 16,
* range synchronised to the range pin, reset released. A .nodeset alone did not survive the
* gmin stepping that the operating point needs, and 1 kOhm lost the state at fast_hot. In the
* finished state the keepers carry no current. settled=0 holds the count short of its end, so
* that settle stays asserted, until release_at, where the last count bit is driven to its
* finished level and settle falls through the phase generator, the level shifter and the
* settle switches, as at the end of the count.
.include ../build/phasegen/finished.nodeset
vkeep_high keep_high 0 {vdd}
vkeep_range keep_range 0 {range*vdd}
vkeep_settled keep_settled 0 pwl(0 {settled*vdd} {release_at} {settled*vdd} {release_at+5n} {vdd})
rkeep_count0 xdut.xphase.xsettle_count_reg_0_.net5 0 10
rkeep_count1 xdut.xphase.xsettle_count_reg_1_.net5 0 10
rkeep_count2 xdut.xphase.xsettle_count_reg_2_.net5 0 10
rkeep_count3 xdut.xphase.xsettle_count_reg_3_.net5 0 10
rkeep_count4 xdut.xphase.xsettle_count_reg_4_.net5 keep_settled 10
rkeep_range_meta xdut.xphase.xrange_meta_reg.net5 keep_range 10
rkeep_range_sync xdut.xphase.xrange_sync_reg.net5 keep_range 10
rkeep_reset_meta xdut.xphase.xreset_meta_reg.net5 keep_high 10
rkeep_reset xdut.xphase.xreset_n_reg.net5 keep_high 10

* ADC INPUT LOAD
cload_p outp 0 2p
cload_n outn 0 2p

* INPUT STAGE AND GATE-LEVEL SERVOS
* Gmin stepping at fast_hot lost its way in 3 of 20 mismatch samples between the high-gain
* servo loops of the gate bias and the stage they bias. Starting the stage and both servos
* near their solution let every sample converge.
.nodeset v(xdut.xcore.xamp.rep_bn)=0.75 v(xdut.xcore.rep_tn)=0.2 v(xdut.xcore.servo_n)=0.22
.nodeset v(xdut.xcore.rep_bp)={vdd-0.8} v(xdut.xcore.xamp.rep_tp)={vdd-0.2} v(xdut.xcore.servo_p)={vdd-0.3}
.nodeset v(xdut.xcore.xamp.level_p)=0.15
.nodeset v(xdut.xcore.bnp)=0.75 v(xdut.xcore.bnn)=0.75 v(xdut.xcore.gnp)=0.75 v(xdut.xcore.gnn)=0.75
.nodeset v(xdut.xcore.bpp)={vdd-0.8} v(xdut.xcore.bpn)={vdd-0.8} v(xdut.xcore.gpp)={vdd-0.8} v(xdut.xcore.gpn)={vdd-0.8}
.nodeset v(xdut.xcore.xamp.tn)=0.2 v(xdut.xcore.xamp.tp)={vdd-0.2}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.xcore.inp)={vdd/2} v(xdut.xcore.inn)={vdd/2}
