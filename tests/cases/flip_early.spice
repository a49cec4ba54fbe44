* flip_early: an AND gate posing as a C-element
* Its Z follows B down before A ramps, so the threshold deck must
* report a flip, never a threshold.
.subckt flip_early A B Z VDD VSS
x1 Z A B VDD VSS sg13g2_and2_1
.ends flip_early
