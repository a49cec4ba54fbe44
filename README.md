# skelc

skelc is a Tcl package for Magic 8.3 that generates asynchronous C-element
standard cells for IHP SG13G2. The cells sit on the kit's sg13g2_stdcell
rows (CoreSite, 0.48 um by 3.78 um), tie their wells under the rails as the
kit's cells do, and abut the kit's cells on either side. They are sized for
low standby leakage at reduced supply.

Each cell is described once in the circuit table (`skelc/circuits.tcl`),
as its transistors with their nets, the sizes of each drive and its
placement. The package writes the schematic from that table, and one
placer (`skelc/place.tcl`) draws the layout of any function from it. The
schematic is never read back from the layout. The layout is extracted by
`signoff extract`, and Magic writes the LEF abstract.

## 1 Cells

The library lists twelve cells. The following table gives the ones that
are built.

| cell | function | pins | devices | size (um) | area (um2) |
|---|---|---|---|---|---|
| c2wf_1 | symmetric C-element, Weak-Feedback | A B Z | 9 | 3.36 x 3.78 | 12.70 |
| c2cv_1 | symmetric C-element, conventional | A B Z | 12 | 4.32 x 3.78 | 16.33 |
| c2asp_1 | C-element with positive asymmetry on B, Weak-Feedback | A B Z | 8 | 3.84 x 3.78 | 14.52 |
| c2wfr_1 | symmetric C-element, Weak-Feedback, reset | A B RESET_B Z | 12 | 4.32 x 3.78 | 16.33 |
| c2wf_2 | c2wf_1 with twice the output drive | A B Z | 9 | 4.32 x 3.78 | 16.33 |
| sg13g2_inv_2 (kit, for scale) | inverter | A Y | 2 | 1.92 x 3.78 | 7.26 |

The areas are the figures `CELL.area_um2` of `signoff run
signoff/skelc.toml` of 2026-12-23 (c2wf_2 at commit 67a8103). The
cells are 7, 9, 8, 9 and 9 sites of 0.48 um wide, and sg13g2_inv_2,
whose size is that of the kit's LEF, is 4. The kit-built C-element of
sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_1 takes 23.6 um2 (1.92,
2.40 and 1.92 um wide, from the kit's LEF), so c2wf_1 takes 54 %,
c2asp_1 62 % and c2cv_1 and c2wfr_1 69 % of its area.

c2wf_1 and c2cv_1 hold two series input stacks on the storage node Y,
and every cell has an output inverter with the sizes of sg13g2_inv_1.
c2wf_1 has an always-on keeper, a minimum-length PMOS and two
minimum-length NMOS in series, and input stacks as wide as its rows
allow, so that both its edges are at least as fast as those of the
C-element of kit cells (section 2.3). In c2cv_1 the keeper PMOS and NMOS on Y are gated by Z and
reach their rails through two devices in parallel gated by A and B, so
the half of the keeper that opposes the input stacks is off once the
inputs agree. c2asp_1 has no PMOS on B, so B takes part in the rising
output only, and Z falls as soon as A is 0. Its keeper has the form of
c2wf_1's, with a wider NMOS against the single input PMOS and a narrow,
long PMOS that keeps the threshold of B inside its window. c2wfr_1 is
c2wf_1 with an active-low, dominant RESET_B: a reset PMOS pulls Y to
VDD, and two NMOS gated by RESET_B open the input stack and the keeper
NMOS where they meet Y, so Z falls when RESET_B falls and rises on its
release only where A and B are 1. The reset PMOS fights no keeper.
c2wf_2 is c2wf_1 with the output stage of sg13g2_inv_2 (1.48/0.13 um
NMOS and 2.24/0.13 um PMOS, each in two fingers on either side of Z).
Its input stacks keep the widths of c2wf_1, which already fill the
rows, and its keeper NMOS is narrowed from 0.31 to 0.22 um, so that Z
falls at twice the load as fast as c2wf_1's at one load. The keeper
sweep has not been run on c2wf_2.
The device sizes are those of the circuit table. The keepers of the
other cells were sized by the keeper sweep of `make study`, whose tables and choice are in the document
"Keeper sweep and supply trend" (section 3 gives the choice).

The specification asks for a threshold gap VTH - VTL of at least 5 % of
VDD on every input that causes both output edges, and a threshold
between 20 % and 80 % of VDD on an input that causes one edge, at tt and
ss and at 1.2, 1.0 and 0.8 V. The cells are specified for supplies of
0.8 to 1.2 V. Above that range the threshold order fails: with fast
transistors at 125 C and 1.32 V, the VTL of input A of c2wf_2 and of
c2wfr_1 lies above its VTH, so a slow or held input A can make either
cell switch falsely, and the block of section 5, whose first stages are
c2wfr_1, can create tokens there; no bench of the project runs that
point. For RESET_B the one-edge figures judge its
asserting (falling) edge, measured from Z = 1 with A and B in every
state that holds Z at 1, and the threshold of its release is reported
beside them by the bench. The bench ramps the measured input slowly enough
that doubling the ramp moves no threshold by 2 mV or more (the document
"Design review", row C1, gives the ramp). The following table gives the
least gap and the range of the one-edge thresholds that the benches
vt_c2wf_1, vt_c2cv_1, vt_c2asp_1 and vt_c2wfr_1 measured on the
extracted netlists in `signoff run signoff/skelc.toml` of 2026-12-23,
the row of c2wf_1 in the run at commit ab166bb, after its resize, and
that of c2wf_2 in `signoff run signoff/skelc.toml --only
logic,liberty,arcs,spec` at commit 41665cf, whose circuit is that of
commit 67a8103.

A second drive is judged against the first at twice the load. The
following table gives the delays of c2wf_1 at 0.0234 pF and of c2wf_2 at
0.0468 pF, both at an input slew of 0.0966 ns, read from the typical
tables of `lib/skelc_tt.lib` of commit 67a8103 (1.2 V, 25 C). The
c2wf_2 figures are linear between the grid points 0.039 and 0.0648 pF.
The goal is at most 10 % above drive 1 on each edge.

| arc | c2wf_1 at 0.0234 pF (ns) | c2wf_2 at 0.0468 pF (ns) | ratio |
|---|---|---|---|
| A to Z rising | 0.1703 | 0.1790 | 1.051 |
| B to Z rising | 0.1735 | 0.1822 | 1.050 |
| A to Z falling | 0.2428 | 0.2428 | 1.000 |
| B to Z falling | 0.2483 | 0.2482 | 1.000 |

With the keeper NMOS of c2wf_1 (0.31 um), Z fell 11.9 % (A) and 11.5 %
(B) slower than c2wf_1's, and with 0.15 um no faster than with 0.22 um
(0.998).

| cell | least gap (% of VDD) | where | one-edge threshold (% of VDD) |
|---|---|---|---|
| c2wf_1 | 24.05 | ss, 1.2 V | |
| c2cv_1 | 8.03 | tt, 1.2 V | |
| c2asp_1 | 19.13 | ss, 1.2 V | B rising, 41.90 (ss, 1.2 V) to 59.00 (tt, 0.8 V) |
| c2wfr_1 | 22.00 | ss, 1.2 V | RESET_B falling, 44.86 to 51.80 (ss, 1.2 V) |
| c2wf_2 | 19.13 | ss, 1.2 V | |

The placement of a function is a stick diagram of its two rows, read
column by column, with the Metal1 wire of each net. The entry of c2wf_1
is shown below. A device name is its gate, a net name is diffusion
between gates, `.` carries the gate on its left over one more column
(as the long keeper PMOS of c2asp_1 spans its two keeper NMOS), and `-`
leaves a column without diffusion. A device named twice is drawn as two
fingers of half its width. A metal row gives the net, the level of the
wire's centre in um and its first and last column, and a poly row joins
gates of one net by a GatPoly strap in the gap (here the keeper PMOS
and both keeper NMOS). A stretch widens a column, and with two widths
it also sets how far the contact moves right.

    pmos   {VDD  MPA  p1  MPB  Y  MPK   VDD  -     VDD  MPO  Z}
    nmos   {VSS  MNA  n1  MNB  Y  MNK1  nk   MNK2  VSS  MNO  Z}
    metal  {A 1.66 2 2   B 1.66 4 4   Y 1.66 5 10   Z 2.05 6 11}
    poly   {Z 1.86 6 8}
    stretch {5 0.15}

The placer sizes each column from the kit's rules, contacts every
diffusion of a net that reaches more than its two devices, straps it to
its rail or wire, and gives every gate a contact on each wire of its net
above it. It chooses where each gate contact and pin landing sits, and
refuses, naming the part, a device without a place, a net without a
wire, two wires on one track, a row too tall for the well, a device
whose fingers are too tall for its row and anything that leaves no
room. It widens every signal pin over a Via1 landing on
the track grid (section 3).

The other seven cells (c2cv_2, c3wf_1, c2asn_1, c2wfs_1, c2wfl_1,
c2cvl_1 and c2aspl_1) are listed in `signoff/skelc.toml` and
not built yet. Each has its rows in
`signoff/pending`.

The keepers of c2asp_1 were sized by the keeper sweep against the gap
of A and against the window of B's threshold, which must lie between
20 % and 80 % of VDD because B causes the rising edge only.

The keepers of c2wfr_1 were sized by the same sweep, whose tables also
hold the threshold of RESET_B at every point and keeper scale (document
"Keeper sweep and supply trend", section 2.4). Because RESET_B opens the keeper NMOS as
well as the input stack, that threshold hardly moves with the keeper,
and it stays inside its window over the whole of zone 2.

### 1.1 Leakage

The leakage bench (`benches/leak.tcl`, run by signoff as leak_CELL)
measures the extracted netlist of a cell in every held state, that is
every input vector with every value of Z that it holds. A held state is
reached along a path of inputs in a transient, because an operating
point at a vector that holds Z can settle in either state. The path
starts at a vector that forces Z and takes one step where every order
of its edges keeps Z, and moves one input at a time otherwise. Each
state is then held for 10 ms, with the step left to the simulator. The
leakage is the mean power over the last 1 ms, drawn from VDD and from
the input sources held high, as in the kit's Liberty leakage, since a
driving cell supplies the gate current of its load. A state fails when
Z lies more than 10 % of VDD off its level, or when the current of the
millisecond before differs by more than 1 %. The same bench measures
sg13g2_dlhrq_1 and sg13g2_dlhq_1 from the kit's netlist, with the same
models, temperature and supply, in their four held states (GATE low,
RESET_B high, every D and Q). Each latch state is reached with the latch
open and D at Q, then GATE falling, then D moving to its level. The
bench prints the worst state of each in pW and worst_vs_latch, the
worst state of the cell over that of sg13g2_dlhrq_1.

The rows require worst_vs_latch of at most 1, with a stretch goal of
0.5, at tt and ss and at 1.2, 1.0 and 0.8 V. The following table gives
the figures of `signoff run signoff/skelc.toml --only spec` of
2026-12-23 (for c2wf_1, the whole run at commit ab166bb) and the worst
state at tt and 1.2 V, where sg13g2_dlhrq_1 leaks 416.8 pW (D=1, Q=0)
and sg13g2_dlhq_1 395.0 pW.

| cell | worst state at tt, 1.2 V | worst_vs_latch at tt | worst_vs_latch at ss | goal |
|---|---|---|---|---|
| c2wf_1 | A=0 B=1 Z=1, 165.4 pW | 0.3627 to 0.3969 | 0.4046 to 0.4080 | met |
| c2cv_1 | A=1 B=1 Z=1, 335.9 pW | 0.5773 to 0.8061 | 0.6289 to 0.6568 | missed |
| c2asp_1 | A=1 B=1 Z=1, 132.8 pW | 0.2843 to 0.3187 | 0.2825 to 0.2833 | met |
| c2wfr_1 | A=0 B=1 RESET_B=1 Z=1, 194.2 pW | 0.3907 to 0.4660 | 0.4320 to 0.4419 | met |
| c2wf_2 | A=1 B=0 Z=0, 238.3 pW | 0.5396 to 0.5717 | 0.5424 to 0.5431 | missed |

Every leakage row passes. c2wf_2 leaks more than a third of the
latch because its output stage is twice as wide. Its Z=0 states draw
about 65 pA more from VDD than those of c2wf_1 (171.9 against 106.8 pA
in the worst state) and its Z=1 states about 26 pA more, so in the
worst state the off output PMOS MPO (2.24 um) leaks most, at least
130 pA of the 171.9 pA. This is inferred from the two cells' figures,
not measured on the device. The figures of c2wf_2 are those of the run
at commit 41665cf, and its state table of `skelc::leak c2wf_2` at
commit 67a8103. The goal stands in `signoff/pending`. Gate current sets
the missed goal of c2cv_1.
In its worst state the inputs supply 158.1 pA against 121.9 pA from
VDD, and each input drives 0.151 um2 of keeper NMOS gate (0.58/0.26 um)
beside 0.047 um2 of input NMOS gate. The goal stands in
`signoff/pending`. With the circuit of commit f1d432b, c2wfr_1 missed
its goal too (0.598 at tt), with RESET_B supplying 47.0 pA of gate current to two 0.84 um
series NMOS and a 1.0 um reset PMOS leaking into Y, so the series NMOS
of its keeper was narrowed to 0.29 um and the reset PMOS to 0.5 um.

The bench was checked against the kit in `tests/leak.test` at tt,
25 C and 1.2 V. Every held state of sg13g2_dlhrq_1 and sg13g2_dlhq_1
lies within a factor of 1.35 of the kit's typical Liberty (the bench
gives 350.1 to 416.8 pW for sg13g2_dlhrq_1, against 371.4 and 439.0 pW
in the kit's file, which gives the same figure for both values of Q).
An operating point of sg13g2_dlhrq_1 in each state, with its storage
nodes set by `.nodeset`, must agree with the bench within 1 %, and the
states lie at least 4.7 % apart, so a swapped state fails the test as
well as a wrong scale. The operating points agreed within 0.1 pA per
source. A hold of 10 us, as in the Liberty deck, read
sg13g2_dlhrq_1 at D=0 Q=0 4 % low, and at ss, -40 C and 0.8 V the
current of c2wfr_1 still moved by 40 % per microsecond after it.

`skelc::leak` prints the same table for one cell beside both latches,
from an interactive Magic session or tclsh, and returns its rows as
{cell state power}.

    % skelc::leak c2wf_1 -corner slow -temp hot

The options are listed in the following table. Every option is checked
before the cell is extracted, and a refused value writes nothing. The
runs go to `build/runs/leak/`.

| option | accepted values | default |
|---|---|---|
| -corner | a corner name of section 2.2 | tt |
| -temp | a temperature of section 2.2 | that of the corner (section 2.2) |
| -vdd | 0.6 to 1.5 V | 1.2 |

The four leak benches take 46 core-seconds in a whole `signoff run`,
24 runs of about 2 s, measured with `/usr/bin/time` on each run of the
bench with two ngspice jobs on 2026-12-23. Each run simulates the cell
and both latches.

### 1.2 Retention

The retention bench (`benches/hold.tcl`, run by signoff as hold_CELL)
holds every state that a cell keeps for 1 ms, with a maximum time step
of 1 us, on the extracted netlist with Z loaded by one sg13g2_inv_1. A
held state is an input vector that keeps either value of Z, taken once
with each value. c2wf_1, c2cv_1 and c2wfr_1 (with RESET_B at 1) have
four, with A and B disagreeing, and c2asp_1 has two, with A at 1 and B
at 0. Each state is reached from a vector that forces its value, one
input moving at a time with 1 ns edges 100 ns apart. The bench prints
droop_pct, the largest departure of Z from its rail from the last input
edge to the end of the hold, over all held states, in % of VDD. It exits
1 when a run fails or when Z is more than 10 % of VDD from its stored
value as the last input moves, because then the state was never reached.

The following table gives the largest droop_pct of each cell, over tt
and ss at 1.2, 1.0 and 0.8 V, from the whole `signoff run
signoff/skelc.toml` of 2026-12-23 at commit a2bb524, and for c2wf_1 at
commit ab166bb. The row allows 10 %.

| cell | droop_pct | where |
|---|---|---|
| c2wf_1 | 0.051 | ss, 0.8 V |
| c2cv_1 | 0.035 | ss, 0.8 V |
| c2asp_1 | 0.028 | ss, 0.8 V |
| c2wfr_1 | 0.038 | ss, 0.8 V |

In all 84 runs of the four cells, in an earlier run with the c2wfr_1
of commit f1d432b, the largest departure is the kick that
the last input edge couples into Z at the start of the hold, and Z is
back within 0.002 mV of its rail at the end.

The planted fault keeper_removed (`tests/faults/keeper_removed.patch`)
takes the keeper PMOS and both keeper NMOS out of c2wf_1's entry in the
circuit table, with their sizes and placement columns, which leaves a
2.88 um cell with six devices. Built in a scratch copy with
`make layout CELL=c2wf_1`, it passed drc and lvs in
`signoff run signoff/skelc.toml --only drc,lvs`. In the fault run of
the whole `signoff run` of 2026-12-23 at commit ab166bb, read from the
waveforms of its 1 us steps, Z left 10 % of VDD after 110 to 127 us at
tt and 6 to 12 us at ss in the two states that hold Z at 1 (node Y at
0), and the row retention_c2wf_1 failed at 99.969 % to 100 % of VDD at
every point. In the two states that hold Z at 0, Z moved by at most
2.5 mV, because Y settles where the leakage of its two off stacks
balances.

The same copy serves two tests in `tests/hold.test`. In hold-8.1 the
drift of Y over 2 us, read from 0.5 us into the hold, is checked against
leakage current times time over the capacitance of Y. A second deck
holds Y at its rail with a voltage source, and its operating point gives
the current and a 1 MHz AC run the capacitance. The following table
gives the figures of the `make test` run of 2026-12-23 at commit
ab166bb, at tt, 1.2 V, which agree within the test's factor of 1.5.

| held state | leakage into Y | capacitance of Y | predicted drift | measured drift |
|---|---|---|---|---|
| A=0 B=1, Z=1 | 88.1 pA | 6.16 fF | 28.62 mV | 29.29 mV |
| A=1 B=0, Z=1 | 53.9 pA | 4.38 fF | 24.64 mV | 21.38 mV |

In hold-6.3 the threshold bench runs on the copy at tt, 1.2 V, and must
find a gap below -20 % of VDD, which a deck that swapped VTL and VTH
could not give. In the same run it measured VTH 0.243 V on A and
0.247 V on B, VTL 0.970 V on A and 0.965 V on B, and a gap of -60.6 %.

The four hold benches took 73 core-seconds at both corners in the
`signoff sim signoff/skelc.toml hold_CELL --corner tt` and `--corner ss`
runs of 2026-12-23 with two ngspice jobs. The fault's build and the bench
on the keeperless netlist at the six points, run alone, took 3.1 and
11.2 core-seconds, so the retention rows and the fault add about 88
core-seconds to a whole `signoff run`.

### 1.3 Slow slope

The slow-slope bench (`benches/slope.tcl`) is the single-rail circuit of
figure 4.6 of "Robustness analysis and improvement of QDI self-timed
circuits", run in the slow-request case of section 4.2 and the
slow-acknowledge case of section 4.3. Two copies of the cell are placed
as two half-buffers in series. C1 takes the request inq and the enable
neta and drives netq, and C2 takes netq and the enable outa and drives
outq. Each completion detector is a kit sg13g2_nor2_1 with its second
input, the removed rail, tied to VSS. In the request case inq ramps up
and down over 5 us each way and a NOR on outq drives outa. In the
acknowledge case outa ramps down and up over 5 us, and two sg13g2_inv_1
return ina to inq as a fast input environment. The bench runs on the
netlist that signoff names, the extracted one in sign-off.

The pins of each cell are connected as in the following table.

| cell | request case | acknowledge case |
|---|---|---|
| c2wf_1, c2cv_1 | A request, B enable | A request, B enable |
| c2asp_1 | A request, B enable | A enable, B request |
| c2wfr_1 | A request, B enable | A request, B enable |

Z of c2asp_1 falls on A alone, which follows the protocol only where A
falls after B. The request falls last when it is the slow signal and
the enable falls last when the acknowledge is slow, so A takes that
signal in each case. RESET_B of c2wfr_1 is held low for the first
0.2 us to empty both stages and is never ramped. The other cells start
empty from an initial condition on netq and outq.

An edge is counted when a net passes 80 % of VDD after last being
below 20 %, or the reverse. Each run is cut into three windows at the
starts of the two ramps, and the edges of netq and outq in each window
are compared with those the protocol expects. An edge beyond the
longest common subsequence of the two is extra and an expected edge
outside it is missing. The figure wrong_edges is the sum of both over
the two cases, and its row allows none. The bench also prints every
net's edges per window, including those of inq, ina, neta and outa,
which are shown and not judged.

The runs use gear steps with trtol=1 and a 5 ns largest step. With the
default trtol a 5 ns step gave false edges, in both directions
(outq held at 0.62 V in c2wf_1 with gear steps, and a false outq pulse
in c2cv_1 at 1.2 V with trapezoidal steps), where 0.1 ns steps gave
none. A run is stopped at 20000 steps, about seven times a clean run.
A stopped run whose waveform already holds an extra edge gives a lower
bound on wrong_edges, and any other stopped or failed run makes the
bench exit 1 with no figure.

At a tenth of that step (`skelc::slope::run_cell` with the largest step
set to 0.5 ns) every net had the same edges in every window at all 24
corner and supply points of the four cells, and no edge of netq or outq
moved by more than 6.3 ns. A run whose time step collapses is run again
at half the step, which two of the 48 runs of that comparison needed,
both of c2wfr_1.

The following table gives the figures of the benches slope_c2wf_1,
slope_c2cv_1, slope_c2asp_1 and slope_c2wfr_1 on the extracted
netlists, from `signoff sim signoff/skelc.toml slope_CELL --corner tt`
and `--corner ss` of 2026-12-23 with two ngspice jobs. The core-seconds
are the user time of the two commands.

| cell | wrong_edges at tt, 1.2, 1.0 and 0.8 V | wrong_edges at ss, 1.2, 1.0 and 0.8 V | core-seconds, both corners |
|---|---|---|---|
| c2wf_1 | 0, 0, 0 | 0, 0, 0 | 19.0 |
| c2cv_1 | 0, 0, 0 | 0, 0, 0 | 42.0 |
| c2asp_1 | 0, 0, 0 | 0, 0, 0 | 33.1 |
| c2wfr_1 | 0, 0, 0 | 0, 0, 0 | 47.4 |

The row of c2wf_1 was measured again after its resize, at commit
ab166bb, on a machine with less other work, where one characterisation
of c2cv_1 took 0.62 of its core time of section 3, so its core-seconds
cannot be set against those of the other cells.

`signoff run signoff/skelc.toml --only spec` of 2026-12-23 met the
four rows at all six points each. The 157 core-seconds of the four
benches are more than their share of the budget of architecture
section 12, where 8 core-minutes cover the threshold, slope, retention
and leakage rows of twelve cells (`plan:bench_budget`).

The schematic of c2wf_1 without MPK, MNK1 and MNK2
(`tests/cases/c2wf_1_keeperless.spice`, which keeps the input stacks of
0.84 and 0.64 um that c2wf_1 had before stage 1i) gave 993 to 1446 wrong edges at
tt and ss and 1.2, 1.0 and 0.8 V, run through `skelc::slope::run_cell`
with the bench's settings on 2026-12-23. Its node Y floats while the inputs
disagree, so C1, C2 and N2 ring as in section 4.2.4 of the thesis
whenever inq or outa sits between the thresholds. All runs but the
acknowledge cases at 0.8 V stopped at the step limit, so these counts
are lower bounds.

The planted fault keeper_removed_slope builds the same cell from
`tests/faults/keeper_removed.patch` and must fail the row
slope_c2wf_1 on the extracted netlist.

## 2 Set-up

The following tools are needed. They are on the machine image, and
`.ci/run` fails with a message naming any that is missing.

| tool | use |
|---|---|
| Magic 8.3 | drawing, LEF |
| `signoff` | extraction and sign-off |
| KLayout Python module, run by `$PYTHON_EXE` | template test against the kit's GDS, layout pictures of the datasheet |
| ngspice | thresholds, keeper sweep, characterisation |
| OpenSTA (`sta`), Yosys, Icarus Verilog | tests of the Liberty and Verilog views |
| OpenROAD | test of the LEF views, place and route of the block |
| OpenROAD-flow-scripts at `$FLOW_HOME` (default `/opt/orfs/flow`), with its ihp-sg13g2 platform | `make block` |
| tclsh 8.6 with tcltest, GNU make | tests and targets |
| Python 3 (`python3`, standard library) | explorer of the block, signal tests of the run pool |
| IHP SG13G2 kit under `$PDK_ROOT` | rules, device models, kit cells |

The kit is taken from `$PDK_ROOT/ihp-sg13g2`, and from `/opt/pdk` when
`PDK_ROOT` is unset or empty. The targets, the package in Magic or
tclsh and `.ci/run` share this default. A kit that is not found stops
the target or the session with a message that names the file it looked
for.

The simulations run in a pool of ngspice processes, each with one
thread. The pool uses every core that `nproc` reports, and
`SKELC_JOBS=N` in the environment limits it to N runs at a time (for
example `SKELC_JOBS=2 make lib` on a machine shared with other work).
A value that is not a whole number of at least 1 is refused.

### 2.1 Targets

Two commands build and test the library.

    make lib     # draw, extract and characterise every built cell, write its views
    make test    # the project's tests; the last line is "N passed, N failed"

`make lib` prints one line for each cell and step, and exits non-zero when
any step fails. The threshold tests read the netlists that `make lib`
extracts, so `make test` must follow it. A missing or stale netlist fails
them. `make help` lists every target, and the following table gives
them.

| target | action |
|---|---|
| lib | every built cell, its LEF and Liberty groups, then the libraries and Verilog models |
| cell CELL=c2wf_1 | one cell and its views |
| layout CELL=c2wf_1 | one cell's layout and extracted netlist |
| views | copies the views of the last `make lib` over the committed ones |
| test | every test |
| signoff | `signoff run signoff/skelc.toml` |
| study | keeper sweep of every built cell, then `make trend`, into the document "Keeper sweep and supply trend" |
| trend | threshold gap of c2wf_1 and c2cv_1, saturation current ratio and off current against the supply, into the same document (section 2.1.1) |
| compare | every built cell beside a C-element of kit cells and sg13g2_dlhrq_1, into `build/compare/compare.csv` (section 2.3) |
| explore | every lane of the block netlist under unbounded gate delays (section 5.3) |
| block-test | token test of a block netlist (section 5.2) |
| block | places and routes the block, with its figures, route checks, loop delays and token test (section 5.4) |
| corners | not built yet, built by stage 2 |
| datasheet | thresholds and layout pictures of every built cell, with the figures of the comparison and the device study, into the document "Datasheet" (`doc/datasheet.rst`) |
| kit | checks that the kit is found |
| clean | removes `build/` |
| help | lists the targets |

A target that is not built yet exits non-zero with a message that names
the stage that builds it. `make study` runs the keeper sweep over seven
corners and three supplies. On a clean clone of commit 1c8aee3, `make
lib` and then `make study` on 2 cores (`taskset -c 0,1`) took 3699 s on
2026-12-23, wrote the committed document "Keeper sweep and supply trend"
and gave every sweep table as the sweeps of c2wf_1 and of the other
cells before it had given them. That run swept the four central cells,
before c2wf_2 was built. Neither `make study` nor `make compare` (the
comparison of section 2.3) is part of CI.

`make datasheet` is not part of CI either, and must follow `make lib`.
It runs the threshold bench of every built cell at tt and ss and at
1.2, 1.0 and 0.8 V (`scripts/datasheet_vt.tcl`, into
`build/datasheet/thresholds.csv`), draws each extracted GDS with
KLayout (`scripts/datasheet_layout.py`, into `build/datasheet/` and the
committed `doc/datasheet_CELL.png`), and writes `doc/datasheet.rst`
(`scripts/datasheet.py`). The pins, function, delays and leakage come
from the committed LEF and Liberty views. The comparison with the kit's
cells is read from `build/compare/compare.csv` (COMPARE_CSV=) and the
off current of the devices from `build/study/off_current.csv`
(OFF_CURRENT_CSV=). `make compare` and `make trend` run first to write
them, unless DATASHEET_NEEDS= names other targets or none. A file still
missing then stops the target before any run, with a message that
names it. The committed document was written on 2026-12-23 by
`make datasheet DATASHEET_NEEDS=` at commit 3baa693, from the files of
`make datasheet` run at commit fb1c482 a few minutes before, with the
same views. The threshold runs of 2026-12-23 took 31 s on
two ngspice jobs (58 core-seconds). Their least gaps and one-edge
ranges were those of the vt benches of `signoff run` in section 1, to
0.01 % of VDD at every cell.

`make lib` writes every view to a hidden file beside it and renames it
into place once it is whole, and it writes the libraries and Verilog
models only after every cell is characterised. An interrupt (SIGINT or
SIGTERM to make, to Magic or tclsh, or to the whole process group as a
terminal sends it) kills every ngspice run of the pool before the
target returns, and leaves each view either whole and new or as it was.
A hidden partial file (`.NAME.PID.partial`) can be left beside a view
by a killed run, and no view glob matches it. A refused cell is
refused before `build/` is touched.

#### 2.1.1 Supply trend

`make trend` repeats the study of "Robustness analysis and improvement of
QDI self-timed circuits", section 5.4.2, on SG13G2, as set out in section
7.3 of the architecture. It measures the least threshold gap VTH - VTL of
c2wf_1 and c2cv_1 on their extracted netlists, with `skelc::thresholds`,
from 1.5 V down to 0.6 V in 0.1 V steps at tt, 25 C and ss, 125 C. A
point at which the cell does not switch is recorded as such. The runs at
1.5 and 0.6 V are repeated with twice the ramp, because the ramp rule was
proven between 0.8 and 1.2 V. At the same points it measures the ratio of
the saturation current (Vgs = Vds = VDD) of a 0.15 um sg13_lv_nmos to
that of a 0.45 um one at L = 0.13 um (curve N1 of figure 5.7 of the
thesis), with the sg13_lv_pmos pair beside it. It also measures the off
current per um (Vgs = 0, |Vds| = VDD) of both devices at L = 0.13, 0.30
and 1.0 um and W = 0.15, 0.5 and 1.0 um, at tt, 25 C at 1.2 and 0.8 V
and at ss, 125 C at 1.08 and 0.8 V. `make lib` must come first.

The target writes the tables of the following table to `build/study`,
with `trend_run.txt`, which records the date, command and commit of the
run. `scripts/trend_plot.py`, run with the Python of the plotting venv
(`build/venv`, from `scripts/requirements.txt`), draws
`doc/study_gap.png` and `doc/study_ratio.png` from them, and
`scripts/study_doc.tcl` writes sections 4 and 5 of the document "Keeper
sweep and supply trend" (`doc/study.rst`). `make trend` keeps sections 1
to 3, the keeper sweep, as they stand in the committed document, and
`make study` writes them again from its own sweep. The generator fails,
and leaves the document as it was, when a table, the record of the run
or the keeper sweep is missing or unreadable. The run of 2026-12-23 at
commit bc0d77d took 54 s and 101 core-seconds with `SKELC_JOBS=2`,
measured with `/usr/bin/time`.

| file | header |
|---|---|
| gap_vs_vdd.csv | cell,corner,temp_c,vdd,vth,vtl,gap_mv,gap_pct,switches |
| current_ratio.csv | device,corner,temp_c,vdd,w_small_um,w_large_um,id_small_ua,id_large_ua,ratio |
| off_current.csv | device,l_um,w_um,corner,temp_c,vdd,ioff_pa_per_um |

The column switches is yes, no (an input did not move Z across VDD/2
within its ramp) or flipped (Z left its stored level before the ramp),
and the threshold columns are empty where it is not yes.

### 2.2 Interactive session

One cell can also be built from an interactive Magic session.

    magic -dnull -noconsole -rcfile skelc/magicrc
    % skelc::build c2wf -drive 1
    % skelc::views c2wf_1

`skelc::build` writes `build/mag/c2wf_1.mag` and `schematic/c2wf_1.spice`.
`skelc::views CELL` writes `build/lef/CELL.lef` (in Magic), characterises
the cell at every corner of the specification, rebuilds the libraries in
`build/lib/` and writes `build/verilog/CELL.v`. With `-corner slow` (or
`ss`) it characterises that corner alone and leaves the Verilog model,
whose delays are those of the typical library, as it is. It extracts
the cell first when its netlist is missing or stale.
`skelc::thresholds c2wf_1 -vdd {1.2 1.0 0.8} -corner tt` prints VTL, VTH
and their gap for each input and supply, and extracts the cell first when
its netlist is missing or older than the layout or the schematic.
`skelc::leak` is described in section 1.1.

Every command that takes a corner or a temperature reads the same names,
which the following table gives. `skelc::views` and `scripts/charac.tcl`
accept only the corners of the specification (tt and ss) and take their
temperature and supply from it.

| option | accepted values | temperature when none is given |
|---|---|---|
| -corner | typical or tt | 25 C |
| | slow or ss | 125 C |
| | fast or ff | -40 C |
| | sf, fs | 25 C |
| -temp | cold (-40 C), room (25 C), hot (125 C), or a number from -40 to 125 C | |

The commands refuse an unknown function, a drive other than 1 or 2, a
stack other than 1 or 2, an option given twice, a supply that is not a
number or lies outside 0.6 to 1.5 V, an unknown corner or temperature,
a cell that `signoff/skelc.toml` does not list and a cell that has no
circuit yet. A refused corner is answered with the accepted names, and
a refused cell with the cells that have a circuit. They write nothing
on a refusal.

### 2.3 Comparison with the kit's cells

`make compare` (`scripts/compare.tcl`) measures every built cell beside
a C-element built from kit cells (kit_c2) and beside the kit's latch
sg13g2_dlhrq_1, in one pool of ngspice runs. kit_c2 is a sg13g2_nand2_1
on A and B (n1), a sg13g2_o21ai_1 with A1 on A, A2 on B and B1 on Z
(n2), and a second sg13g2_nand2_1 with A on n1 and B on n2 driving Z, so
Z = AB + Z(A + B). The target first runs `signoff extract
signoff/skelc.toml sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_dlhrq_1 --to
build/kit`, and kit_c2 (`build/kit/kit_c2.spice`) holds its own copies
of the extracted kit cells inside it, so a deck that also reads the
kit's cell netlist keeps the two apart. Every figure is taken on
extracted netlists. The figures are listed in the following table.

| figure | unit | bench |
|---|---|---|
| area_um2, width_sites | um2, sites of 0.48 um | the SIZE line of the LEF (the kit's for kit_c2, the sum of its three cells) |
| gap_pct, gap_mv | % of VDD, mV | least threshold gap of `skelc::threshold` at tt, 25 C and 1.2, 1.0 and 0.8 V, with one sg13g2_inv_1 on Z |
| delay_rise_ps, delay_fall_ps | ps | handshake bench at tt, 25 C and 1.2 V, from 50 % of A to 50 % of Z |
| charge_fc, energy_fj | fC, fJ | charge drawn from VDD over the whole handshake, and that charge times VDD |
| leakage_worst_pa, leakage_worst_state | pA | greatest held-state current of `skelc::leakage` (from VDD and the inputs held high, 10 ms holds) at tt 1.2 and 0.8 V and ss (125 C) 1.08 and 0.8 V, and its state |

The handshake bench loads Z with 5 fF and drives each input from an
ideal source whose edges take 0.1 ns from 10 % to 90 % of VDD
(0.125 ns from rail to rail). B rises at 1 ns and A at 3 ns, which
switches Z up, then B falls at 6 ns and A at 8 ns, which switches Z
down, and the run ends at 11 ns. A moves last, so the delays are those
of A. The run fails when Z is more than 10 % of VDD from its level as A
moves or more than 0.1 % from 0 V at the end. RESET_B of c2wfr_1 is held
at 1. sg13g2_dlhrq_1 is measured with GATE and RESET_B at 1, from D to Q
while the latch is transparent, on the same edges as A. A latch has no
handshake and no pair of thresholds around a held state, so it has no
charge, energy or gap rows. Its leakage is taken in its four held states
(GATE low) as in section 1.1, from the extracted netlist, where the
leak benches read the kit's schematic netlist.

The run of `make compare` of 2026-12-23 at commit ab166bb gave the
figures of the following table (`build/compare/compare.csv`). The gaps
are at tt, 25 C, the delays and energy at tt, 1.2 V, and the leakage is
the worst held state in pA.

| cell | area (um2) | sites | gap at 1.2, 1.0, 0.8 V (% of VDD) | rise (ps) | fall (ps) | energy (fJ) | leakage tt 1.2 V | tt 0.8 V | ss 1.08 V | ss 0.8 V |
|---|---|---|---|---|---|---|---|---|---|---|
| c2wf_1 | 12.70 | 7 | 26.77, 36.62, 47.79 | 104.2 | 168.3 | 32.94 | 137.84 | 59.41 | 794.87 | 627.35 |
| c2cv_1 | 16.33 | 9 | 8.03, 8.54, 9.03 | 167.5 | 242.3 | 29.04 | 279.95 | 94.54 | 1244.78 | 1009.89 |
| c2asp_1 | 14.52 | 8 | 21.19, 26.50, 35.90 | 114.5 | 118.1 | 29.36 | 110.69 | 46.57 | 551.72 | 435.62 |
| c2wfr_1 | 16.33 | 9 | 24.60, 35.44, 49.06 | 158.9 | 211.6 | 38.31 | 161.84 | 63.99 | 849.65 | 679.43 |
| kit_c2 | 23.59 | 13 | 2.14, 1.68, 1.46 | 105.3 | 176.4 | 39.17 | 294.28 | 111.84 | 1570.11 | 1256.32 |
| sg13g2_dlhrq_1 | 27.22 | 15 | | 216.9 | 192.1 | | 337.12 | 161.00 | 1950.18 | 1536.17 |

The gap of kit_c2, 1.46 % to 2.14 % of VDD at tt, is under the 5 %
that the specification asks of the skelc cells. c2cv_1 stays slower
than kit_c2 because its input stacks are 0.46 um PMOS and 0.36 um NMOS,
small enough that its gated keeper, at 1.3 k5, still meets the leakage
row. On its schematic netlist (163.7 and 239.0 ps on this bench,
2026-12-23), input stacks of 0.84 and 0.64 um gave 126.6 and 173.1 ps,
while a keeper too weak to fight (0.15/2.0 um devices) gained 10.6 ps
on the rising edge and cost 5.4 ps on the falling one.

An independent deck had given, at tt, 1.2 V and 5 fF with A last, 110
and 197 ps for kit_c2, 123 and 184 ps for c2wf_1 before its resize and
167 and 242 ps for c2cv_1, and 40.2, 33.1 and 30.1 fJ a handshake. This
bench gave 123.0 and 183.9 ps for that c2wf_1 and 167.5 and 242.3 ps
for c2cv_1, so both take the 0.1 ns edge from 10 % to 90 %, since
20 % to 80 % gave 9 to 10 ps more. It gave 105.3 and 176.4 ps for
kit_c2. Built from the kit's schematic netlists
(`sg13g2_stdcell.spice`), whose devices carry unshared drain and source
areas and no wiring, kit_c2 gives 109.6 and 196.9 ps on this bench, so
the other deck took those netlists. The energies of this bench (39.2,
31.7 and 29.0 fJ) are 2.5 % to 4 % below the other deck's. With A and B
moving together and kit_c2 from the schematic netlists, the bench gives
39.6, 32.4 and 30.1 fJ, within 2 % of them. These runs used
the jobs of `skelc::compare` of commit 360a25c, on 2026-12-23, and are
not part of `make compare`.

`tests/compare.test` checks the bench. On c2wf_1 at the Liberty grid
point of 0.0966 ns (20 to 80 %) and 23.4 fF its delays must agree with
`lib/skelc_tt.lib` within 3 %, and ideal 50 kOhm switches on a 5 fF
load (`tests/cases/switched_c2.spice`) must give C V = 6 fC from VDD
within 1 % and R C ln 2 = 173.3 ps on each edge within 2 %.

## 3 Views

Each built cell has a LEF abstract written by Magic, a cell in the
Liberty library of each corner of the specification (`lib/skelc_tt.lib`
at 1.2 V and 25 C, `lib/skelc_ss.lib` at 1.08 V and 125 C) and a Verilog
model (`verilog/CELL.v`). `make lib` writes them under `build/`, and
`make views` copies them over the committed ones.

The LEF follows the kit's own cells. Magic writes it with `lef write
-nomaster`, which leaves the GatPoly out, so every pin and obstruction
is Metal1 only. VDD and VSS are ABUTMENT pins (`port shape abutment` in
the layout). Magic puts a NOWIREEXTENSIONATPIN line into every header,
which LEF 5.6 made obsolete and OpenROAD warns on, so `skelc::write_lef`
drops it. The cells name SITE CoreSite, which the kit defines in its
cell LEF (`sg13g2_stdcell.lef`), not in its technology LEF
(`sg13g2_tech.lef`), so a tool must read both kit files before skelc's.

Every pin but VDD and VSS must cover a Via1 landing at a crossing of the
tracks of the kit's technology LEF, at x = 0.48 n um and y = 0.42 m um.
The landing is the 0.19 um cut with its Metal1 enclosure of 0.01 um on
two opposite sides and 0.05 um on the other two (V1.c and V1.c1), so a
0.29 by 0.21 um box in either orientation, and it may lie across several
rectangles of the pin. `skelc::lef::landings` lists the landings of every
pin of a LEF, and `tests/lef.test` requires one on every pin of each
committed abstract. The flow's `make_tracks.tcl` swaps the two pitches
(x = 0.42 n um, y = 0.48 m um), and `tests/lef.test` requires a landing
on that grid too. The placer adds a landing on each grid, and refuses a
pin without one on the first. Where a pin has no room on the flow's
grid it keeps the first alone, as most of the kit's pins do, and the
test fails for that cell. Every built cell has both.

The Liberty files use the units, thresholds (50 % delay, 20 to 80 % slew)
and 7 by 7 grid of the kit's own files, so they can be read beside them.
Each cell has a statetable on IQ, delay, slew and internal power tables
for every edge that each input causes, the capacitance of each input,
and the leakage of every held state. As in the kit's sg13g2_lgcp_1, IQ
is an internal pin and Z has the state_function IQ, so ABC can read the
libraries beside the kit's when it maps a design. Yosys reads them with
`read_liberty -lib`, as it must read the kit's own. The tables come from
ngspice runs on the netlist that `signoff extract` writes. Each load of
the grid has one deck, which holds one copy of the cell for each edge
and state of the other inputs and runs one transient for each input
slew. The other inputs hold their levels from the start, and the
operating point is solved with Z at its stored level. A transient ends
once every output has settled at its rail, and from the fourth load of
the grid on it takes a coarser time step. Where more than one
state of the other inputs enables an edge, the slowest sets the table.
The Verilog model holds a level-sensitive primitive made from the same
behaviour as the statetable and a specify block whose delays are those
of the typical library at the second slew and the second load of the
grid (0.0966 ns, 0.0234 pF). An input that causes one edge, such as
B of c2asp_1, has an edge-sensitive path for that edge alone,
`(posedge B => (Z +: B))`, so no delay is stated for an edge it never
causes. The falling edge of RESET_B is a `clear` arc in Liberty, as in
the kit's latches, and its release with A and B at 1 an arc of its own.
The libraries and models state no recovery, removal or pulse width for
RESET_B. Icarus applies the specify delays only when it compiles with
`-gspecify`.

The characteriser's cost was measured on 2026-12-23 with two ngspice
jobs (`SKELC_JOBS=2`) on a machine shared with other work, three runs of
`/usr/bin/time tclsh scripts/charac.tcl CELL CORNER` for each cell and
corner. The core time is the user and system time of tclsh and its
ngspice runs. The following table gives the medians against the budget
of the architecture, which allows 14 core-minutes for 12 cells at 2
corners.

| cell and corner | wall time | core time |
|---|---|---|
| c2wf_1 at tt | 6.5 s | 11.1 s |
| c2wf_1 at ss | 7.1 s | 12.3 s |
| c2cv_1 at tt | 13.7 s | 22.5 s |
| c2cv_1 at ss | 16.7 s | 28.2 s |
| c2asp_1 at tt | 11.0 s | 18.2 s |
| c2asp_1 at ss | 11.9 s | 20.1 s |
| c2wfr_1 at tt | 33.6 s | 60.5 s |
| c2wfr_1 at ss | 36.5 s | 64.0 s |
| c2wf_2 at tt | 7.2 s | 11.9 s |
| c2wf_2 at ss | 10.2 s | 12.5 s |
| budget for one cell at one corner | | 35 s |

Every two-input cell and corner is within its share. c2wfr_1 has three
inputs and twice as many arcs and side states, and takes 1.7 and 1.8
times its share at tt and ss (`plan:charac_budget`). Its figures were
measured on the circuit of commit 93a5ae6, with the
keeper opened by RESET_B and the narrow reset devices, on a machine
with no other work running. The four built cells take 252 core-seconds
together, 30 % of the budget for twelve. On 2026-12-22 the
characteriser of commit 89c01c1, with a deck for each edge and input
slew, took 82 core-seconds for c2wf_1 at tt on the same machine.

The rows of c2wf_1 were measured again on 2026-12-23 at commit ab166bb,
after its resize, on a machine with less other work. There one run of
c2cv_1 at tt took 8.1 s and 14.0 core-seconds against the 13.7 s and
22.5 s of the table, so c2wf_1 costs about what it cost before (19.2 and
19.7 core-seconds at tt and ss), and the total of 252 core-seconds is
that of the earlier runs.

The rows of c2wf_2 are one run each at commit 67a8103 on 2026-12-23,
while `make test` ran on the same machine. In the same minute c2wf_1 at
tt took 9.1 s and 11.3 core-seconds, so c2wf_2 costs about what c2wf_1
costs.

## 4 Sign-off

`signoff` is the project's sign-off command, and `make signoff` runs it on
`signoff/skelc.toml`. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, each row with its reason. That list also holds every
part of the design that is not built yet, under keys beginning `plan:`,
and no release is cut while it holds a row.

The specification is `signoff/skelc.limits.toml`, an exact copy of the
locked file, and it is never edited here. The review of the design and the
cover of each finding are in the document "Design review".

A planted fault, keeper_widened, multiplies both keeper widths of c2wf_1
by four (tests/faults/keeper_widened.patch). signoff builds it in a copy
of the project with `make layout CELL=c2wf_1` and must see the row
vt_order_c2wf_1 fail, which it does, because the widened cell no longer
switches. The build stops at extraction because a cell that does not
switch cannot be characterised, and `make lib` would fail on it.

A second fault, c2asp_swapped, swaps A and B at the gates of the input
stage of c2asp_1 (tests/faults/c2asp_swapped.patch), so the cell falls
when B is 0 instead of when A is 0. It is built with
`make layout CELL=c2asp_1` and must fail the logic check, which it does.
A third, keeper_removed, takes the keeper out of c2wf_1 and must fail
the row retention_c2wf_1 (section 1.2), and keeper_removed_slope builds
the same cell and must fail slope_c2wf_1 (section 1.3).

`.ci/run` runs `make lib`, `make block`, `make test` and the whole
`signoff run`, prints `signoff/pending` and ends with the summary line of
the tests. `make block` comes before `make test` because the tests of the
routed block read `build/block`. The routed block is judged by signoff's
`routed` check, from the [routed] section of `signoff/skelc.toml`
(section 5.4).

The 60 minute budget of CI is set for a machine of 2 cores (skelc
architecture, section 12). `.ci/run` on a clean clone, with an empty
environment and HOME, took the wall times of the following table on
2026-12-23, and each run ended with exit 0.

| commit | cores | wall time | flow of `make block` |
|---|---|---|---|
| 4e1bfe2 | 2 (`taskset -c 0,1`) | 586 s | 33.6 s |
| 16a7da8 | 8 | 395 s | 31.5 s |
| c5a13e1 | 2 (`taskset -c 0,1`) | 590 s | 32.7 s |


## 5 Block

The block (`block/fifo.v`) is a four-stage Muller pipeline FIFO of skelc
cells and kit inverters in two lanes, as set out in section 9.1 of the
architecture. The stages of each lane are given in the following table,
where Zn is the output of stage n and each inverted input is taken from
one sg13g2_inv_1.

| lane | stage 1 | stage 2 | stage 3 | stage 4 |
|---|---|---|---|---|
| 0 | c2wfr_1 (in_req0, !Z3) | c2asp_1 (Z1, !Z3) | c2wfr_1 (Z2, !Z4) | c2wf_1 (Z3, !out_ack0) |
| 1 | c2wfr_1 (in_req1, !Z2) | c2wfr_1 (Z1, !Z3) | c2wfr_1 (Z2, !Z4) | c2cv_1 (Z3, !out_ack1) |

The ports of each lane are listed in the following table, with n the
lane number.

| port | direction | meaning |
|---|---|---|
| reset_bn | in | active-low reset of the lane's c2wfr_1 stages |
| in_reqn | in | request of the producer |
| in_ackn | out | acknowledge to the producer, Z1 |
| out_reqn | out | request to the consumer, Z4 |
| out_ackn | in | acknowledge of the consumer |

### 5.1 Reset

c2asp_1, c2wf_1 and c2cv_1 have no reset, so they are cleared through
their inputs. RESET_B must be held low with in_req low and out_ack high,
and is then raised. After the release both in_ack and out_req are 0, and
the consumer leaves the reset state by lowering out_ack.

### 5.2 Token test

`make block-test` simulates the block netlist in Icarus (`block/fifo_tb.v`)
with the cells' Verilog models (`verilog/`) and the kit's model of each
kit cell the netlist uses, compiled with `-gspecify` so that the cells'
specify delays apply. Another netlist is tested with
`make block-test NETLIST=path/to/netlist.v`, and BLOCK_DIR moves the run
folder from `build/block`. The producer and consumer of each lane follow
the four-phase protocol with delays of 0 to 1000 ps in whole picoseconds,
drawn by `$random` from fixed seeds (SEED = 13).

The test runs in the three phases of the following table, and each lane
that runs carries 10,000 tokens in its phase. Phase 1 follows the reset
of both lanes (section 5.1). A lane that is pulsed keeps in_req low and
out_ack high while its RESET_B is pulsed low and high, with pulses and
gaps of 1 to 1000 ps drawn from a seed of its own, until the running
lane is done. A stage that takes the other lane's RESET_B is then reset
while its own lane carries tokens.

| phase | lanes that run | lane pulsed in reset |
|---|---|---|
| 1 | 0 and 1 | none |
| 2 | 1 | 0 |
| 3 | 0 | 1 |

The consumer of a running lane leaves the reset state by lowering
out_ack, and after its last token it leaves out_ack high, which is the
reset state again. A phase ends 20 ns after its lanes are done, when the
counts of each running lane are checked and the ports of the pulsed lane
must be back at 0.

The testbench counts, for each phase, a token in on each rise of in_ack
and a token out on each rise of out_req, and it stops with a line
beginning `fifo_tb: FAIL` on the first of the following.

| failure | message |
|---|---|
| in_ack or out_req is X or Z when checked after a reset | `X after reset` |
| in_ack or out_req is 1 after a reset | `not cleared by reset` |
| a port becomes X or Z during the run | `in_ackn is` or `out_reqn is`, and the value |
| more tokens out than in | `token created` |
| more than 4 tokens in the lane, one for each stage | `token absorbed` |
| a port edge outside the four-phase protocol | `rose with` or `fell with` |
| the three phases not done within 20 ns a token and phase, counted from time 0 (600 us) | `time limit` |
| a lane done with other than 10,000 tokens in or out in its phase | `token count` |

A token lost in a running lane leaves its consumer waiting, so the run
stops on the time limit with fewer tokens out than in. A token created
stops it on `token created` or on the count.

A run passes only when vvp exits with 0 and its last line begins
`fifo_tb: PASS`. A zero-delay loop inside the netlist would stall vvp at
one time step, where the simulated time limit cannot stop it.

The parameters of the testbench are listed in the following table.
BLOCK_FLAGS sets them, as in `BLOCK_FLAGS=-Pfifo_tb.TOKENS=50`.

| parameter | default | meaning |
|---|---|---|
| TOKENS | 10000 | tokens of each running lane in each phase |
| PRODUCER_TOKENS | TOKENS | tokens the producer sends in a phase |
| CONSUMER_TOKENS | TOKENS | tokens the consumer takes in a phase |
| SEED | 13 | seed of the delays |
| DELAY_PS | 1000 | longest delay of the producer, consumer and reset pulses, in ps |
| STAGES | 4 | tokens a lane may hold |
| RESET_PS | 10000 | reset of both lanes before phase 1, in ps |
| SETTLE_PS | 20000 | settling after that reset and after each phase, in ps |
| LIMIT_PS | 20000 x TOKENS x 3 | time limit from time 0, in ps |

Before the simulation, `scripts/netlist_cells.tcl` reads the netlist alone
through Yosys (`read_verilog -specify`, written out as RTLIL). Attributes
on an instance line, such as `(* dont_touch = "true" *)`, and escaped
names are then read like any other form. The netlist may hold instances
of skelc cells (those listed in `signoff/skelc.toml` and those with a
model in `verilog/`) and of kit cells (the sg13g2 modules of the kit's
`sg13g2_stdcell.v`), and assigns of one net to another, which the block
uses to name its ports. Anything else is refused with its file and line,
as given in the following table, and the run stops with a line beginning
`netlist_cells:`.

| found in the netlist | message |
|---|---|
| a syntax error | the line Yosys gives and its message |
| an assign of an expression, a gate primitive or a specify block | the Yosys cell, as in `$not is not a cell instance` |
| an always or initial block | `a process (an always or initial block) is not a cell instance` |
| an instance of any other module | `is neither a skelc cell nor a kit cell` |
| a constant on a pin or on a net | `is tied to`, with the line that declares the net |
| a module named after a skelc or kit cell | `redefines a cell` |
| any other construct, such as a memory | `unread RTLIL line from yosys` |

Yosys 0.69 names line 1 for an unexpected end of file, so the last line
of the file is named instead. A delay on an assign of one net to another
is dropped by Yosys and is not refused. A listed skelc cell without a
model passes the reader and is refused by Icarus (`Unknown module type`).

The kit's `sg13g2_stdcell.v` does not compile in Icarus as shipped,
because many of its specify blocks give an `ifnone` to an edge-sensitive
path. `scripts/kit_cells.tcl` therefore copies only the modules of the
kit cells that the reader lists, each with its own timescale and the kit
primitives it calls, into `build/block/kit_cells.v`. The kit itself is
not edited, and a copied module that holds an `ifnone` is refused with a
message rather than changed. The block uses sg13g2_inv_1 alone, which has
none.

The run of `make block-test` of 2026-12-23 at commit 9e5f6c6 on
`block/fifo.v` gave the lane times of the following table, with 10,000
tokens in and out of each running lane in each phase. The time a token is the time from the start
of the phase to the lane's done time, divided by 10,000.

| phase | lane | start (ns) | done (ns) | time a token (ns) |
|---|---|---|---|---|
| 1 | 0 | 30.000 | 17683.991 | 1.77 |
| 1 | 1 | 30.000 | 17150.421 | 1.71 |
| 2 | 1 | 17703.991 | 34766.754 | 1.71 |
| 3 | 0 | 34786.754 | 52488.645 | 1.77 |

All phases were done at 52488.671 ns, when the last reset pulse of lane 1
ended, against the limit of 600,000 ns. With the resized c2wf_1 of stage
1i, the token test of `make block` of 2026-12-23 on the routed netlist
gave lane 0 done at 17576.903 ns in phase 1 and 52279.200 ns in phase 3
(1.75 ns a token), lane 1 as in the table, and all phases done at
52279.518 ns.

The planted fault c2asp_swapped_in_block swaps A and B of the c2asp_1
instance of lane 0 (`tests/faults/c2asp_swapped_in_block.patch`). Reset
then leaves that stage at X while the ports are still 0, and the X
reaches out_req0 through stages 3 and 4 with the first token of phase 1,
so the fault's `command`, `make block-test`, must print
`fifo_tb: FAIL lane 0: out_req0 is x`. Before c2wf_1 was resized in
stage 1i, stage 4 switched in 0.190 ns and the X reached in_ack0 first,
through the inverter of Z3 and stage 1.

The tests are in `tests/block.test`. A c2wfr_1 stage of lane 1 on
reset_b0 fails in phase 2 and a stage of lane 0 on reset_b1 in phase 3,
each with `token created`, because the stage passes its token again
after the pulse. A producer one token over and a consumer one token short
each leave one token in the lane at the end of phase 1, so only one of
the two counts is wrong. A lane rewired to three stages passes the token
test, because it is still a correct FIFO that holds two tokens, and its
test block-2.4 is listed in `tests/misses`.

### 5.3 Explorer

`block/explore.py` explores every state that each lane of the block
netlist can reach, and `make explore` runs it on `block/fifo.v`. Yosys
first reads the netlist alone, so that a syntax error is reported with
the file and line before any Liberty file is read. It then reads the
netlist again with every cell as a black box (`read_liberty -lib`). The
behaviour of each skelc cell is its statetable in `lib/skelc_tt.lib`, and
that of sg13g2_inv_1 is its function in the kit's typical Liberty.

A lane is paired from the netlist. It holds the stage that in_reqN
drives and every stage that nets join to it, and the stage that drives
out_reqN must be among them. Each lane is explored on its own, and its
token count is taken at its own in_reqN and out_ackN. A net that joins
two lanes is refused before any exploration, because the lanes would
otherwise be explored as one and their tokens counted together, which
hides ports that are crossed between them.

Every gate output is one variable, and a gate may fire at any time while
it is excited, so gate delays are unbounded. A net read by more than one
pin is split into one branch for each reader, a wire with a delay of its
own, except where an inverter drives it. The inverter's forked output is
isochronic, so every reader sees it switch at once. The producer raises
in_req when it sees in_ack at 0 and lowers it at 1, and the consumer
raises out_ack when it sees out_req at 1 and lowers it at 0, both with
unbounded delays.

Reset holds RESET_B and in_req low and out_ack high. A ternary
simulation from every variable at X gives what reset defines from any
start. Reset then tries both levels of each of the n cells that hold
state, 2^n states, and every stable state of the held inputs among them
is a state that reset can leave. The exploration starts from each of
them with RESET_B high, and its branches to the cells rise in any order
while the producer and consumer already run. A token enters when in_req
rises and leaves when out_ack rises. The token count of a state is the
number of tokens in less the number out since the release of reset. In
a FIFO that neither creates nor loses tokens it is the occupancy, which
is a function of the state. The explorer reports the findings of the
following table, and exits with status 1 on any finding.

| finding | reported when |
|---|---|
| hazard | a variable stops being excited without having fired |
| deadlock | no variable is excited |
| token count | a state is reached with two different token counts |
| progress | a reachable state from which no state where a token enters, or none where one leaves, can be reached |
| undefined | ternary simulation leaves a cell at X after reset, or reset leaves no stable state |

The progress check catches a lane that is stuck while some other gate
keeps firing, such as a ring beside it, which the deadlock check cannot
see. It gives the number of such states and the first one reached, with
its trace.

The run stops with status 2 on an error, listed in the following table.
The state limit is a count of states (`--limit`, 1,000,000 by default)
and is reached when a lane holds that many. Both the 2^n states that
reset tries and the states of the exploration count against it.

| error | message holds |
|---|---|
| syntax error in the netlist | the file and line (the last line that holds text where the file ends early, because Yosys names line 1 there) |
| Liberty file missing or not readable | the file |
| cell without a statetable or a function, or a statetable without a row for some state | the file and cell |
| Yosys missing | `cannot run yosys` |
| in_reqN that drives no stage, or out_reqN that no stage drives | the port |
| lanes joined by a net | the lanes and the nets, with the pairing of in_req and out_req where ports are crossed |
| state limit reached | the lane and the limit |

A net that joins two lanes is named as the fewest nets (up to two) whose
removal parts the lanes, or as the nets that cross from one lane to the
other where the ports are crossed. The following table gives the run of
`make explore` of 2026-12-23.

| lane | states | findings |
|---|---|---|
| 0 | 765 | none |
| 1 | 3186 | none |

`tests/explorer.test` runs the explorer on the block netlist and on the
variants in `tests/cases`. One c2wfr_1 stage with its producer and
consumer has 24 states. While Z is 0, and again while it is 1, the
producer's handshake is at one of three points and the consumer's at one
of four, and the two sides move on their own, so each level of Z gives
3 x 4 = 12 states. The naive
placement, c2asp_1 in stage 1 acknowledged by stage 2, gives hazards and
token counts that differ. With A and B of the c2asp_1 instance of lane 0
swapped, reset leaves stage 2 at X, and from either of its levels the
lane has hazards and token counts that differ. Lane 0 also fails when
stage 1 and stage 2 take !Z3 from two inverters of their own. It relies
on the isochronic fork, which the flow must keep with dont_touch (skelc
architecture, section 9.3). Lane 1 passes with a delay on every other
fork.

The progress cases place a ring that reset starts beside one stage. With
a working stage the lane passes with 150 states. A first stage whose B
is tied low lets in_req rise once and passes no token, and a second
stage whose B is tied high passes one token and then holds the next.
Both fail progress with no other finding. The block with the out_req and
out_ack ports of its two lanes swapped, a lane that reads the out_ack
inverter of the other, and a netlist cut short are refused with the
error of the table above.

### 5.4 Place and route

`make block` places and routes `block/fifo.v` with OpenROAD-flow-scripts
on the ihp-sg13g2 platform, from `block/flow/config.mk`. The flow runs
once, in one run folder (`build/orfs`, with its log in
`build/orfs/flow.log`), on every core that `nproc` reports (`NUM_CORES=N`
sets it). skelc's LEF, typical and slow Liberty and extracted GDS are
added to the platform's, so `make lib` must come first. The target then
copies the routed database, GDS, netlist and SPEF to `build/block`, and
checks them in the order of the following table. It stops at the first
step that fails.

| step | command | fails when |
|---|---|---|
| figures and route checks | `scripts/flow_report.tcl` | the detailed router left a violation or a net that breaks an antenna rule, a pin has no access point, or a log or metric is missing or unreadable |
| routed netlist against `block/fifo.v` | `block/compare.py` | an instance is added, missing or of another master, or a net joins other pins or ports |
| loop delays | `block/timing.tcl` in OpenSTA | the SPEF leaves a driver unannotated, or a loop cannot be traced |
| token test | `make block-test NETLIST=build/block/6_final.v` | as in section 5.2 |

The netlist of the block is taken as the synthesis result
(SYNTH_NETLIST_FILES), so no cell is mapped again. `block/flow/keep.tcl`,
run after synthesis, marks every net dont_touch, then connects VDD and
VSS, then marks every instance dont_touch. The order matters, because
global_connect skips an instance that is already dont_touch and the
power grid cannot add a terminal to a dont_touch supply net. The
resizer therefore neither buffers the !Z3 fork of lane 0 nor swaps a
cell (skelc architecture, section 9.3), and `block/compare.py` checks
that the routed netlist holds the instances and nets of `block/fifo.v`,
leaving out the fill cells. The die is 140 um and the core 100 um on a
side, as the kit's power ring needs. FILL_CELLS holds sg13g2_fill_1 and
sg13g2_fill_2 only, because the kit's decap cells break rule M1.b.

The run of `make block` in `.ci/run` of 2026-12-23 on commit 16a7da8,
with the resized c2wf_1 of stage 1i, gave the figures of the following
table (`build/block/flow_report.txt`). Core area,
cell area, utilisation and wire length are the flow's own metrics; the
pin count is the router's log line.

| figure | value |
|---|---|
| core area | 9434.88 um2 |
| cell area | 163.30 um2 |
| utilisation | 1.73 % |
| routed wire length | 363 um |
| detailed router violations | 0 (4 after the first pass) |
| nets that break an antenna rule | 0 |
| pins without an access point | 0 of 73 |
| wall time of the flow, 8 cores | 31.5 s |

The routed block passes signoff's `routed` check: LVS matches 103
devices, KLayout DRC finds no violation, and each of the four drawn
cells is used as it is now drawn (`signoff run signoff/skelc.toml --only
routed`, 2026-12-23). The eight cells that are not drawn yet stand as
rows `skelc:routed:CELL` in `signoff/pending`, and their lanes are
`plan:stage2_lanes`.

The token test on the routed netlist passes with the same lane times as
on `block/fifo.v` (section 5.2), because the Verilog models carry the
cells' specify delays and not the routed wires.

`block/timing.tcl` reads the routed netlist with the flow's SPEF and the
kit's and skelc's typical Liberty (tt, 1.2 V, 25 C), with 5 fF on every
output port. Each stage whose B is driven by the inverter of a later
stage's Z forms a loop: its Z runs forward along the A pins to that
stage, through the inverter and back into B. A half loop starts with one
edge of the first stage's Z and ends with the other: the wires and A to Z
arcs forward, the inverter, and the B to Z arc. OpenSTA breaks each such
loop by disabling the B to Z arc, so that arc is computed by report_dcalc
at the slew and load of the timing graph. The cycle of a loop is the sum
of its halves, and the cycle of a lane is its slowest loop. It is the
cycle of the lane under a producer and consumer that answer at once, and
it holds no handshake delay of theirs. The same run gave the loop
delays of the following table.

| lane | loop of | forward through | rising half (ns) | falling half (ns) | cycle (ns) |
|---|---|---|---|---|---|
| 0 | l0_s1 | l0_s2, l0_s3, l0_i3 | 0.5526 | 0.5660 | 1.1186 |
| 0 | l0_s2 | l0_s3, l0_i3 | none | 0.3491 | none |
| 0 | l0_s3 | l0_s4, l0_i4 | 0.3710 | 0.3871 | 0.7581 |
| 1 | l1_s1 | l1_s2, l1_i2 | 0.4403 | 0.4419 | 0.8823 |
| 1 | l1_s2 | l1_s3, l1_i3 | 0.4102 | 0.4155 | 0.8257 |
| 1 | l1_s3 | l1_s4, l1_i4 | 0.4385 | 0.4606 | 0.8991 |

The cycle time of lane 0 is 1.1186 ns, set by the loop of l0_s1, which
runs through two stages forward, and that of lane 1 is 0.8991 ns, set by
the loop of l1_s3 through the c2cv_1 of stage 4. c2asp_1 (l0_s2) leaves
B out of its rising edge, so its Liberty has no arc from a falling B to a
rising Z and its loop has a falling half only. The token test's time a
token (1.71 to 1.77 ns) is longer, because it holds the producer's and
consumer's delays of 0 to 1 ns. The loop of l0_s3 runs through c2wf_1,
and it took 0.7804 ns before c2wf_1 was resized. The loop of l0_s1 took
1.0750 ns, and it is slower now because Z3 drives A of c2wf_1, whose
capacitance grew from 2.16 to 2.86 fF with its wider input stacks
(`lib/skelc_tt.lib`).

The tests are in `tests/routed.test`. The flow report is tested on the
logs of one flow run (`tests/fixtures/flow`) and on copies with one
figure past its limit: one violation, one antenna net, one cell pin and,
apart, one macro pin without access, and on missing, doubled, cut and
unreadable lines, which are errors. The netlist comparison is tested
with renamed nets, which pass, and with two B inputs swapped (in both
orders), an added buffer, a missing instance, a changed master, a
garbled and a missing netlist, which fail. The loop delays are tested on
`build/block`, on `block/fifo.v` with a lumped load on every net
(`tests/lumped_spef.py`), and with one net left out of the SPEF, a
garbled and a missing SPEF, an unset netlist and a missing Liberty,
which are errors. One half loop is compared with a second calculation
(test routed-4.1): the falling half of l1_s1 is the time from Z falling
to B rising in OpenSTA's own path report, plus the arc from B rising to
Z rising, which the test reads from the c2wfr_1 table of
`lib/skelc_tt.lib` and interpolates bilinearly at the slew on B and the
whole load on Z. The two agree within 3 ps,
where the arc of the other edge would differ by more than 40 ps.
