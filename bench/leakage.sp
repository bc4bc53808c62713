leakage: offset that leakage puts on each teraohm node, from the leakage current and the small-signal resistance
.param vdd=1.2 vmic=3.3

vdd_source vdd 0 {vdd}
vmic_source vmic 0 {vmic}
vsettle settle 0 0

* DRIVEN ENDS AT THEIR TYPICAL LEVELS
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
vbnp bnp 0 {vdd/2+0.06}
vbnn bnn 0 {vdd/2+0.06}
vbpp bpp 0 {vdd/2-0.13}
vbpn bpn 0 {vdd/2-0.13}

* HIGH-OHMIC ENDS HELD AT THE DRIVEN LEVEL
* The current each holder carries is the leakage that the node would otherwise take from
* its pseudo-resistor; an operating point with the nodes free does not converge at -40 C.
vhold_gnp bnp gnp dc 0 ac 1
vhold_gnn bnn gnn dc 0 ac 1
vhold_gpp bpp gpp dc 0 ac 1
vhold_gpn bpn gpn dc 0 ac 1
vhold_inp outn inp dc 0 ac 1
vhold_inn outp inn dc 0 ac 1
vhold_micp vmic micp dc 0 ac 1
vhold_micn vmic micn dc 0 ac 1

xcouple micp micn inp inn gnp gnn gpp gpn couple
xres vdd 0 vmic settle micp micn inp inn outp outn bnp bnn bpp bpn gnp gnn gpp gpn pseudo_res
cmic micp 0 2p
cdummy micn 0 2p
btemperature temperature 0 v=temper
.nodeset v(xres.settle_hv)=0 v(xres.settle_hv_b)={vmic} v(xres.settle_b)={vdd}

.control
op
* At -40 C the leakage is some 1e-20 A, below what ngspice resolves beside microamperes, and the
* held current is numerical noise, so the run stops there instead of printing a figure.
if v(temperature) < 0
  echo "Error: the leakage current is below what ngspice resolves at this temperature"
end
let leak_gnp = i(vhold_gnp)
let leak_gnn = i(vhold_gnn)
let leak_gpp = i(vhold_gpp)
let leak_gpn = i(vhold_gpn)
let leak_inp = i(vhold_inp)
let leak_inn = i(vhold_inn)
let leak_micp = i(vhold_micp)
let leak_micn = i(vhold_micn)
set op_plot = $curplot

* Real part of the holder admittance at 0.1 uHz, the pseudo-resistor and junctions in parallel.
ac lin 1 1e-7 1e-7
let offset_gnp = abs({$op_plot}.leak_gnp/real(i(vhold_gnp)))
let offset_gnn = abs({$op_plot}.leak_gnn/real(i(vhold_gnn)))
let offset_gpp = abs({$op_plot}.leak_gpp/real(i(vhold_gpp)))
let offset_gpn = abs({$op_plot}.leak_gpn/real(i(vhold_gpn)))
let offset_inp = abs({$op_plot}.leak_inp/real(i(vhold_inp)))
let offset_inn = abs({$op_plot}.leak_inn/real(i(vhold_inn)))
let offset_micp = abs({$op_plot}.leak_micp/real(i(vhold_micp)))
let offset_micn = abs({$op_plot}.leak_micn/real(i(vhold_micn)))
let gate_offset_mv = 1000*max(max(offset_gnp, offset_gnn), max(offset_gpp, offset_gpn))
let input_offset_mv = 1000*max(offset_inp, offset_inn)
let mic_offset_mv = 1000*max(offset_micp, offset_micn)
let rg_ohm = 1/real(i(vhold_gnp))
let rf_ohm = 1/real(i(vhold_inp))
print gate_offset_mv input_offset_mv mic_offset_mv rg_ohm rf_ohm
.endc
.end
