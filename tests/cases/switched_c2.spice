* switched_c2.spice    ideal switches that charge Z from VDD
* Z follows A through 50 kOhm switches that change over at VDD/2 of
* 1.2 V, so the handshake bench must find C V of its load on VDD and a
* delay of R C ln 2 on each edge. B is left unconnected inside.
.subckt switched_c2 A B Z VDD VSS
sup VDD Z A VSS switch_up
sdown Z VSS VSS A switch_down
.model switch_up sw vt=0.6 vh=0 ron=50k roff=1e15
.model switch_down sw vt=-0.6 vh=0 ron=50k roff=1e15
.ends switched_c2
