.subckt couple micp micn inp inn gnp gnn gpp gpn

* Top plates on inp and inn. Their substrate parasitic would add to the
* summing-node capacitance and so to the noise gain, while the microphone and
* gate nodes can carry the bottom plates.

* C_C
xcc_p inp micp cap_cmim w=63.19u l=63.19u ; 6 pF, 3 x C_M
xcc_n inn micn cap_cmim w=63.19u l=63.19u

* C_G
xcg_np inp gnp cap_cmim w=44.67u l=44.67u ; 3 pF
xcg_pp inp gpp cap_cmim w=44.67u l=44.67u
xcg_nn inn gnn cap_cmim w=44.67u l=44.67u
xcg_pn inn gpn cap_cmim w=44.67u l=44.67u

.ends couple
