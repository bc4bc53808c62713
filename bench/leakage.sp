leakage: offset that leakage puts on each teraohm node, from the leakage current and the conductance
.param vdd=1.2 vmic=3.3 level=0 hold=0 gate_n=0.06 gate_p=-0.13

* REFERENCE
* Every source is written against vss, and vss sits at -level, so that the nodes under test are
* at 0 V. A node at 0.6 V is resolved to about 1e-16 V, which across a device's series resistance
* is some 1e-17 A, as much as the leakage at -40 C.
vss_source vss 0 {-level}
vdd_source vdd vss {vdd}
vmic_source vmic vss {vmic}
vsettle settle vss 0

* DRIVEN ENDS AT THEIR TYPICAL LEVELS
voutp outp vss {vdd/2}
voutn outn vss {vdd/2}
vbnp bnp vss {vdd/2+gate_n}
vbnn bnn vss {vdd/2+gate_n}
vbpp bpp vss {vdd/2+gate_p}
vbpn bpn vss {vdd/2+gate_p}

* HIGH-OHMIC ENDS HELD AT THE DRIVEN LEVEL
* The current each holder carries is the leakage that the node would otherwise take from its
* pseudo-resistor; an operating point with the nodes free does not converge at -40 C. hold moves
* every node by the same small step, which gives the conductance.
vhold_gnp bnp gnp {hold}
vhold_gnn bnn gnn {hold}
vhold_gpp bpp gpp {hold}
vhold_gpn bpn gpn {hold}
vhold_inp outn inp {hold}
vhold_inn outp inn {hold}
vhold_micp vmic micp {hold}
vhold_micn vmic micn {hold}

* The capacitors carry no DC current and are left out, because the 55 mOhm in series with each
* MIM capacitor, on a node under test, rounds that node's current to some 1e-17 A.
xres vdd vss vmic settle micp micn inp inn outp outn bnp bnn bpp bpn gnp gnn gpp gpn pseudo_res
.nodeset v(xres.settle_hv)={-level} v(xres.settle_hv_b)={vmic-level} v(xres.settle_b)={vdd-level}

* Below about 1e-16 A the currents of the sources at vmic no longer converge and gmin stepping
* takes over, leaving 1e-12 S on every node, so abstol stops above that. The nodes under test sit
* at 0 V, and their currents come out the same from 1e-12 to 1e-16 A. The configuration's node
* shunt (gshunt) is set back to zero, so no current but the leakage is judged.
.options abstol=1e-15 gshunt=0

.control
* NODE LEVELS
op
let level = v(bnp)
set level_gn = "$&level"
let level = v(bpp)
set level_gp = "$&level"
let level = v(outn)
set level_in = "$&level"
let level = v(vmic)
set level_mic = "$&level"
set step = 1e-3

* LEAKAGE AND CONDUCTANCE OF EACH GROUP
* Groups 1 to 4 are the NMOS gate nodes, the PMOS gate nodes, the input nodes and the microphone
* nodes. Each is taken with its own nodes at 0 V, first held at the driven level, then one step off.
foreach group 1 2 3 4
  foreach shift 0 1
    if $group = 1
      alterparam level = $level_gn
    end
    if $group = 2
      alterparam level = $level_gp
    end
    if $group = 3
      alterparam level = $level_in
    end
    if $group = 4
      alterparam level = $level_mic
    end
    if $shift = 0
      alterparam hold = 0
    else
      alterparam hold = $step
    end
    reset
    op
    if $group = 1
      let current_a = i(vhold_gnp)
      let current_b = i(vhold_gnn)
    end
    if $group = 2
      let current_a = i(vhold_gpp)
      let current_b = i(vhold_gpn)
    end
    if $group = 3
      let current_a = i(vhold_inp)
      let current_b = i(vhold_inn)
    end
    if $group = 4
      let current_a = i(vhold_micp)
      let current_b = i(vhold_micn)
    end
    if $shift = 0
      set held_a = "$&current_a"
      set held_b = "$&current_b"
    else
      let offset_a = abs($held_a*$step/(current_a-$held_a))
      let offset_b = abs($held_b*$step/(current_b-$held_b))
      let offset = 1000*max(offset_a, offset_b)
      let ohm = abs($step/(current_a-$held_a))
      set offset_{$group} = "$&offset"
      set ohm_{$group} = "$&ohm"
    end
  end
end

let gate_offset_mv = max($offset_1, $offset_2)
let input_offset_mv = $offset_3
let mic_offset_mv = $offset_4
let rg_ohm = $ohm_1
let rf_ohm = $ohm_3
print gate_offset_mv input_offset_mv mic_offset_mv rg_ohm rf_ohm
.endc
.end
