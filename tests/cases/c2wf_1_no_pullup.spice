* c2wf_1 without its pull-up stack
* The schematic of c2wf_1 written by skelc::build, with MPA and MPB
* removed and the subcircuit renamed. Z still rises when A and B are 1,
* but once it is high the keeper holds Y low for good, so Z never falls.
.subckt c2wf_1_no_pullup A B Z VDD VSS
XMNB  Y   B   n1  VSS sg13_lv_nmos w=640n l=130n ad=0.2176p as=0.2176p pd=1.96u ps=1.96u ng=1 m=1
XMNA  n1  A   VSS VSS sg13_lv_nmos w=640n l=130n ad=0.2176p as=0.2176p pd=1.96u ps=1.96u ng=1 m=1
XMPK  Y   Z   VDD VDD sg13_lv_pmos w=420n l=440n ad=0.1428p as=0.1428p pd=1.52u ps=1.52u ng=1 m=1
XMNK1 Y   Z   nk  VSS sg13_lv_nmos w=210n l=130n ad=0.0714p as=0.0714p pd=1.1u ps=1.1u ng=1 m=1
XMNK2 nk  Z   VSS VSS sg13_lv_nmos w=210n l=130n ad=0.0714p as=0.0714p pd=1.1u ps=1.1u ng=1 m=1
XMPO  Z   Y   VDD VDD sg13_lv_pmos w=1120n l=130n ad=0.3808p as=0.3808p pd=2.92u ps=2.92u ng=1 m=1
XMNO  Z   Y   VSS VSS sg13_lv_nmos w=740n l=130n ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ng=1 m=1
.ends c2wf_1_no_pullup
