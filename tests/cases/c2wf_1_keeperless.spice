* c2wf_1 without its keeper
* The schematic of c2wf_1 written by skelc::build, with the keeper
* devices MPK, MNK1 and MNK2 removed and the subcircuit renamed. Node Y
* floats whenever the inputs disagree, so the threshold bench must see
* VTH below VTL on both inputs (a negative gap).
.subckt c2wf_1_keeperless A B Z VDD VSS
XMPA  p1  A   VDD VDD sg13_lv_pmos w=840n l=130n ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ng=1 m=1
XMPB  Y   B   p1  VDD sg13_lv_pmos w=840n l=130n ad=0.2856p as=0.2856p pd=2.36u ps=2.36u ng=1 m=1
XMNB  Y   B   n1  VSS sg13_lv_nmos w=640n l=130n ad=0.2176p as=0.2176p pd=1.96u ps=1.96u ng=1 m=1
XMNA  n1  A   VSS VSS sg13_lv_nmos w=640n l=130n ad=0.2176p as=0.2176p pd=1.96u ps=1.96u ng=1 m=1
XMPO  Z   Y   VDD VDD sg13_lv_pmos w=1120n l=130n ad=0.3808p as=0.3808p pd=2.92u ps=2.92u ng=1 m=1
XMNO  Z   Y   VSS VSS sg13_lv_nmos w=740n l=130n ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ng=1 m=1
.ends c2wf_1_keeperless
