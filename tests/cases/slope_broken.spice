* c2wf_1 with a model that no kit holds
* ngspice cannot build the circuit, so the slope bench must exit 1.
.subckt c2wf_1 A B Z VDD VSS
XMNO  Z   A   VSS VSS no_such_model w=740n l=130n
.ends c2wf_1
