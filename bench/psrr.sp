psrr: supply rejection at 1 kHz referred to the microphone, path L held, and the output offset, tail margins and CMFB balance at the operating point
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp

.options keepopinfo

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
* The tail fingers and the CMFB amplifier's loads are found in the netlist by their nets, and
* bench/psrr.py computes the tail margins and the amplifier's balance from the values printed here.
* DEVICE LINES FROM THE NETLIST

alter vsig ac=0
alter vdd_source ac=1
ac lin 1 1k 1k
let supply_gain = abs(v(outp)-v(outn))
let psrr_db = db({$signal_plot}.signal_gain/supply_gain)
print psrr_db
.endc
.end
