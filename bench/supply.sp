supply: supply current with the clock running and settle finished, and the parked gate-to-bulk voltages
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp
.param clock_high=1 hold_ac=0 hold_tran=1 hold_inductance=1 hold_bypass=1
* Gear at reltol=1e-3 with 400 ps steps forced around every clock edge passes the kit's cells'
* edges; trapezoidal steps with a loose trtol skipped the delay line.
.options reltol=1e-3
.include ../build/bench/edges.inc

.control
save i(vdd_source) i(vmic_source) xdut.xcore.gnp xdut.xcore.gnn xdut.xcore.gpp xdut.xcore.gpn
+ xdut.xcore.sn_l xdut.xcore.sn_r xdut.xcore.sp_l xdut.xcore.sp_r
tran 100n 50u 0 100n

* CURRENT OVER 5 WHOLE CLOCK PERIODS
meas tran idd_average avg i(vdd_source) from=14.286u to=50u
meas tran imic_average avg i(vmic_source) from=14.286u to=50u
let idd_ua = -1e6*idd_average
let imic_ua = -1e6*imic_average
print idd_ua imic_ua

* PARKED GATE-TO-BULK VOLTAGE
* Path R is parked a quarter period into a low clock phase, path L a quarter period into a high one
* (rising edges at 3.571 us plus whole periods).
* Flat band of the hv devices at 27 C from the kit's PSP cards: -0.90 V (NMOS), +1.07 V (PMOS).
let vgb_nmos_r = v(xdut.xcore.gnp)-v(xdut.xcore.sn_r)
let vgb_pmos_r = v(xdut.xcore.gpp)-v(xdut.xcore.sp_r)
let vgb_nmos_l = v(xdut.xcore.gnn)-v(xdut.xcore.sn_l)
let vgb_pmos_l = v(xdut.xcore.gpn)-v(xdut.xcore.sp_l)
meas tran park_vgb_nmos_r find vgb_nmos_r at=44.64u
meas tran park_vgb_pmos_r find vgb_pmos_r at=44.64u
meas tran park_vgb_nmos_l find vgb_nmos_l at=41.07u
meas tran park_vgb_pmos_l find vgb_pmos_l at=41.07u
let margin_nmos = -0.90 - max(park_vgb_nmos_r, park_vgb_nmos_l)
let margin_pmos = min(park_vgb_pmos_r, park_vgb_pmos_l) - 1.07
let accumulation_mv = 1000*min(margin_nmos, margin_pmos)
print accumulation_mv
rusage time
.endc
.end
