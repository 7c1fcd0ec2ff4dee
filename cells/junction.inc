* source and drain junctions of a FinFET from its fins and fingers
*
* A finger's source or drain is one strip of diffusion a fin, between two gates or at the end
* of the active. The fin pitch sets its width (27 nm, FIN.S.1 and ACTIVE.W.2). Between two gates
* it is the gate pitch less the gate (54 - 20 nm, GATE.S.1 and GATE.W.1), and at an end the
* active's least extension past the gate (25 nm, GATE.ACTIVE.EX.2), which with the next dummy
* gate's 9 nm spacing (GATE.ACTIVE.S.4) is also its most. Each fin's strip has its two long
* edges as junction sidewall, and an end strip its outer edge too. The edges under the gate are
* the gate sidewall, which the cards leave at zero (CJSWGS).
*
* With nf fingers the nf + 1 strips alternate. The source takes both ends when nf is even, so
* the drain only has shared strips, and one end each when nf is odd. Every function takes the
* device's total fins (its nfin) and its fingers.
.param junction_fin_pitch=27e-9 junction_gate_pitch=54e-9 junction_gate=20e-9 junction_end=25e-9
.param junction_shared={junction_gate_pitch-junction_gate}

* strips of the source and drain, and those of them at an end
.func junction_source_strips(nf) {floor(nf/2)+1}
.func junction_drain_strips(nf) {floor((nf+1)/2)}
.func junction_source_ends(nf) {2-(nf-2*floor(nf/2))}
.func junction_drain_ends(nf) {nf-2*floor(nf/2)}

* area and perimeter of strips of one finger's fins
.func junction_area(fins, ends, shared) {fins*junction_fin_pitch*(ends*junction_end+shared*junction_shared)}
.func junction_perimeter(fins, ends, shared) {fins*(ends*(2*junction_end+junction_fin_pitch)+shared*2*junction_shared)}

.func jas(nfin, nf) {junction_area(nfin/nf, junction_source_ends(nf), junction_source_strips(nf)-junction_source_ends(nf))}
.func jad(nfin, nf) {junction_area(nfin/nf, junction_drain_ends(nf), junction_drain_strips(nf)-junction_drain_ends(nf))}
.func jps(nfin, nf) {junction_perimeter(nfin/nf, junction_source_ends(nf), junction_source_strips(nf)-junction_source_ends(nf))}
.func jpd(nfin, nf) {junction_perimeter(nfin/nf, junction_drain_ends(nf), junction_drain_strips(nf)-junction_drain_ends(nf))}
