# ivrclk

A standard-cell library for IHP SG13G2 (ihp-sg13g2 0.3.0, `sg13_lv` devices at 1.2 V) whose flops take a
resonant **sine clock** directly, as energy-recovery clocked flops do. Cells abut `sg13g2_stdcell`:
3.78 um rows, 0.48 um sites, rails and pins on Metal1, tie rows under both rails as the kit's cells have.

## Two commands

```sh
make          # builds the library: venvs, GDS, extraction, LEF, Liberty, Verilog, datasheet (into build/)
make test     # runs every sign-off gate (the command .ci/run calls)
```

`make goldens` rewrites the committed views (`views/`) from a fresh build; CI regenerates them and diffs.

Needs: `$PDK_ROOT` with ihp-sg13g2, `$PYTHON_EXE` with the klayout module (for the kit's `run_drc.py`
and `run_lvs.py`), ngspice 45, Icarus Verilog, OpenROAD/OpenSTA and ORFS in `$FLOW_HOME`, Python 3.11
and 3.12 (klayout-pex needs 3.12). `.ci/run` installs what a fresh machine lacks.

## Cells

Naming: `ivrclk_<family><g=gated><n=negative edge>_<drive>`.

| cell | function | pins (order) |
|---|---|---|
| `ivrclk_sccerg_1` | gated single-ended conditional-capture energy-recovery flop (SCCER family): Q takes D at a rising CLK while EN is low, holds while EN is high | CLK EN D Q VDD VSS |
| `ivrclk_hold_1` | hold-fix delay cell, drive 1: X = A, delayed | A X VDD VSS |
| `ivrclk_hold_2` | hold-fix delay cell, drive 2: X = A, delayed | A X VDD VSS |

Each cell lives in `cells/<name>/`: the hand-written CDL (M lines, the kit's device names), a manifest
(pins, function, layout route and why) and the layout source. Committed views: `views/lef`, `views/lib`
(tt, ss, ff), `views/verilog`, `views/doc` (one-page datasheet: our figures at tt and ss; a flop's
gated / active energy-per-cycle ratio and saving factor per sign-off corner, recomputed from our own
runs, beside the seed paper's published ratios as references, never pass marks; then beside the kit's
sg13g2_dfrbp_1 under the same 200 MHz sine, both extracted, with ours / kit ratios, then beside the
kit's cells under a square clock). GDS, extraction output and routed
results are build outputs, never committed.

### The clock
The stated clock is a 200 MHz sine from 0 to 1.2 V (`spec.yaml`, the single source of the sine,
corners, row and the routed block's constraints). The Liberty clock-pin transition is the sine's own
10-90% edge, asin(0.8)/(pi f) = 1.476 ns, with 10/90 slew thresholds declared. The D and EN
setup/hold tables carry a constrained-pin transition axis of 20, 40 and 200 ps and the sine's own
edge: real data edges are 30-50 ps, and a flop's hold grows as its data edge sharpens (D hold falling
at tt: -8 ps at the sine's edge, 233 ps at 40 ps). The sine's point is searched over each arc's whole
range; each faster point starts from the one above it (the Liberty header states how). The setup/hold
benches run at a 5 ps maximum step (trapezoidal), where the boundaries have stopped moving: at the 20 ps
step used before issue 21, EN rising's setup sat up to 27 ps optimistic (ff, 40 ps EN edge,
`shared/cases/c-08`).

**Function and timing are signed off for different ranges.** The function and gating are signed
off for the range in `spec.yaml` `operating_range`: 100-200 MHz, a sine centred on VDD/2 with a
peak-to-peak of 0.9-1.1 x VDD, at tt, ss and ff; those gates run on the extracted netlist at every
corner of that box, and the Liberty gives CLK `min_period : 5` and 2.5 ns pulse widths (the fastest
sine), which OpenSTA checks. **The timing views (Liberty, Verilog specify) describe the stated 200 MHz
sine only**: their one clock-transition point is its edge. At the range's slow end they are
optimistic and must not be used to time a slower sine: at 100 MHz clk->Q exceeds the late tables by
up to 20% at tt and 10% at ss, the largest over the histories measured on the extracted flop (5 fF, D
at the trough): Q held since the DC point (`shared/cases/c-06` rising, `c-05` falling; at ss the held
rise gives the 10%), Q toggled once (`c-05` rising: 7% at ss, the figure stated before issue 22), Q held
32 edges with the clock running (`tests/cases/timing`: at tt the held fall gives the 20%; at 100 MHz
clk->Q moves with how long Q was held, and longer holds were not measured). `spec.yaml` `timing_views`
holds the figures; `tests/test_timing_cases.py` measures every history at tt and ss and requires the
stated figure to be the largest of them. Setup and hold differ there too (not characterized). Why not mended: a second clock-transition point doubles the flop's
characterization (about 2,500 core-s for three corners since issue 21's finer step) and its
independent bench (about 2,300 core-s), about 4,800 core-s more, while the CI already takes 66
minutes on two cores against its 60 (row `ci_two_cores`); it is a row of UNMET.md (`timing_over_range`). 400 MHz fails at tt and ss today and
is a row of UNMET.md too.

**Early and late views.** A flop's clk->Q depends on its history: with the clock running, a Q held
longer is slower. The Liberty `views/lib/<cell>__<corner>.lib` (the late view) holds the slowest
history, Q held since the DC point, for setup (max) analysis; `views/lib/<cell>__<corner>_early.lib`
(the early view) is the same file but for its four CLK->Q tables, which hold the fastest running
history (Q toggling at every edge, D with 20 ps edges at the clock peak or the trough), for hold
(min) analysis: read the late view with `read_liberty -max` and the early one with
`read_liberty -min`, as the block's STA does. Extracted, ss, Q falling at 5 fF: 833 ps late, 695 ps
early. `tests/test_timing_cases.py` runs `shared/cases/c-03`'s toggling decks on the extracted flop and
requires the delay OpenSTA takes for a hold analysis to be no more than 5% (2 ps) above their fastest
clk->Q; the independent bench checks every entry of the early views. ORFS reads the late views only
(it repairs no hold here: the block's hold plan and its routed STA are ours and read both), and the
Verilog specify and the datasheet give the late view's clk->Q.

### How the gated SCCER works (`ivrclk_sccerg_1`)
- `CKB = NOR(CLK, EN)`, pull-down stronger than pull-up (trip point below VDD/2), long gates: on a
  rising sine CKB falls late enough to leave a capture window while CLK and CKB are both high; on a
  falling sine it rises too late to open a second one. EN high holds CKB low.
- Data is gated too: `DB = NOR(D, EN)`, `DG = NOT(DB)`; while EN is high DB=0 and DG=1 whatever D does.
  EN sits on top of the NOR's pull-up and the clamp MNDC holds its series node dp at VSS while EN is
  high (with D on top, a gating entry with D=1 left dp at 0 and D's first fall charged it through VDD/2).
- Set: node X falls in the window when D=1 and QB=1 (the conditional-capture device MNS2, gated by QB);
  X low pulls the storage node QI up. Reset: QI falls in the window when DB=1.
- Q is static (QI/QB with a weak feedback inverter; output buffer). X is never floating: QB low
  restores it after a set, a weak keeper gated by QI holds it otherwise.
- Stack nodes between two held-off devices are clamped by EN, so with EN high no internal node moves
  (measured: zero VDD/2 crossings on every node, gating entered from each of the four (D, Q) states
  with D toggling 100 times after each, at every corner of the operating range).

## Layout route
Two routes, both over the kit's layer map (`ivrclk/layers.py`) and the kit's rule table read by rule
name: `ivrclk/rules.py` reads `sg13g2_tech_default.json` of the kit under `PDK_ROOT` (another
`PDK_ROOT`, another table; cached by its path):
- **lclayout** (LibreCell 0.0.18, its own venv `.venv-lclayout`, Python 3.12, klayout 0.29.12): our
  SG13G2 tech module is generated by `ivrclk/lclayout_tech.py` (gate pitch widened for a cell's longest
  channel); `ivrclk/lclayout_run.py` drives it around its known defects (`ivrclk/lclayout_launch.py`)
  on the placement stored in the cell folder (`layout.script: placement.json`), and
  `ivrclk/lclayout_frame.py` gives the result the kit's frame (sites, rails, tie rows, NWell/pSD,
  prBoundary, Metal1 pins). The hold cells `ivrclk_hold_1`/`_2` come this way; routing is
  reproducible (Python 3.12's constant hash(None), fixed hash seed, transistors iterated by location).
- **klayout.db script** (`cells/<name>/layout.py` over `ivrclk/layout.py`) where lclayout cannot place a
  cell (`layout.route: klayout.db`): on `ivrclk_sccerg_1` its placer found no placement, so the flop is
  drawn by script. Metal1 only inside the cell, as the kit's flops; the manifest records the route and why.

Every spacing, width, enclosure and extension either route draws is a rule read by name when the cell
is built (`ivrclk.layout.Derived`, the cell script, the tech module), plus, in a cell script, a named
slack. Typed, and no rule values: the row template of sg13g2_stdcell measured on the kit's cells
(`ivrclk/layout.py`: 3.78 um height, 0.48 um site, 0.44 um rails, 0.30 um tie rows and their contact
pitch, the NWell box from y = 1.75 to 4.17 um and 0.24 um past the sides, the pSD boxes to y = 0.18 um
and from 1.76 to 3.60 um, 0.07 um past the sides); the devices' W and L (the hand CDL's, so a gate is
0.13 um long whatever `Gat_a` says); a cell script's floorplan (where its strips, levels, wires and
pins lie, and the slack it keeps over a rule, named at the top of the script). Before a GDS is written, the build
checks the cell against the table it was drawn from (`ivrclk/rulecheck.py`: `Act_a/b`, `Gat_a/b/c/d`,
`Cnt_a..g2`, `M1_a..e`, `pSD_c1/i/j`, `NW_c/d/e`, and half of `Act_b`, `Gat_b`, `M1_b` to the cell's
sides) and stops, naming the cell, each rule with its value and where, if the layout cannot follow it.

Under a changed table (`tests/test_rule_table.py`, `shared/cases/c-09`): the hold cells are routed
anew by lclayout and follow it (c-09's `Act_b` 0.30 and `M1_b` 0.22: both cells two sites wider,
passing the build's check). The
flop's floorplan has a fixed height and follows some values, not others (values tried, one rule
changed at a time; a refusal names the rules broken or, for a stack of levels that no longer fits,
the rules its bounds come from):

| rule (kit) | followed | the build stops |
|---|---|---|
| `M1_a` + `M1_b` (0.16 + 0.18) | none above the kit's: the five channel levels between the rows have no slack in the 3.78 um row | 0.185 (`M1_b`), 0.165 (`M1_a`), c-09's `M1_b` 0.22 |
| `Act_b` (0.21) | 0.215 to 0.33: the cell widens (22.08 um at 0.30, 21.12 um at the kit's) | 0.335 (the rows' Activ limits squeeze the channel) |
| `Gat_b` (0.18) | 0.20 | 0.205 |
| `Cnt_f` (0.11) | 0.12 to 0.20: the cell widens | |
| `Gat_c` (0.18), `NW_d` (0.31), `M1_c1` (0.05) | 0.25, 0.45, 0.06 | 0.30, 0.50, 0.065 (`M1_b` broken) |
| `Act_a`, `Gat_a`, `Cnt_a..e`, `Gat_d`, `pSD_i`, `pSD_j`, `pSD_c1`, `NW_e` | | 5 nm above the kit's (`Gat_a`: the CDL's gates are 0.13 um; `pSD_c1`, `NW_e`: the typed row template) |

The kit's DRC agrees where it was run with the changed table (`Act_b` 0.30, `Gat_b` 0.20, `Cnt_f`
0.20: clean); `run_drc.py` finds its table through its own resolved path, so a kit copy for it needs a
real copy of `run_drc.py`, not a link (the test does so).

## Substitutions
- **lctime is not served** by the package registry here: Liberty comes from our own ngspice benches
  (`ivrclk/char.py`), and a separate bench written apart from the characterizer (`tests/independent/`)
  checks every entry type.

## Sign-off gates (`make test`)
DRC (kit `run_drc.py --no_density`, extra deck on) alone, in a row between kit cells and in an
abutment array; LVS (kit KLayout deck) against the hand CDL, decided from the lvsdb, its `.SUBCKT`
port order required to be the one the cell declares (manifest, LEF, Liberty, Verilog: the deck pairs
top-level pins by net and never sees the order every positional instance relies on), and a copy of
each hand CDL with two ports swapped in its `.SUBCKT` line, one with a device's W and one with its L a
5 nm grid step off (the deck compares MOS W and L exactly), each failing LVS alone (`shared/cases/c-02`
too); klayout-pex 2.5D
RC extraction with no floating terminal; ngspice on the extracted netlist with a sine clock at every
corner of the operating range (tt, ss, ff x 100/200 MHz x swing 0.9/1.1) against the Verilog model in
Icarus; zero transitions while gated, entered from each (D, Q) state; Liberty regenerated within 1%
(0.5 ps) on every entry, text attributes included; an arc re-simulated on the extracted netlist within
5% (2 ps); an independent bench (`tests/independent/`, the same stated definitions written apart)
that every Liberty entry and datasheet figure at tt, ss and ff must match within 0.1% or 0.2 aJ
(energies), 1.5 ps (setup/hold, at every point of the data-edge axis, by its own search with ramps of
that edge and its own time step and integration rule, Gear at 4 ps against the characterizer's trapezoidal
5 ps, so that the two agree only where both have converged; OpenSTA's hold at a 40 ps data edge on a
two-flop path must equal it within 5% or 2 ps),
0.02% or 0.2 ps (delays), so that x2, x0.5, a swapped edge, a changed
timing_sense or timing_type, min for max and a leakage mean for its min or max each fail; cross-view pins; XOR originality against every sg13g2_stdcell cell (a cell whose XOR with a
kit cell is under 5% of its own area on each of Activ, GatPoly and Metal1 is a copy); OpenSTA; the routed
block with DRC and LVS of its merged GDS (below); the spec against the SDC, and the spec's min/max
pairs in order, which that comparison cannot see (derates 0 < early <= 1 <= late, `shared/cases/c-07`;
operating range low < high; ss/tt/ff models, ORFS, RC and Liberty names and VDD; RC slow >= typ >= fast);
damaged copies, each caught by its gate; `nokit` for an unknown kit; the shared cases' decks
on the extracted flop (`tests/test_timing_cases.py`: `c-03`'s running history against the delay
OpenSTA takes for hold, `c-05`'s stated sine between OpenSTA's min and max delays and its slowest sine
against the excess `spec.yaml` states, `c-08`'s EN rising setup decks: where EN lies inside the Liberty's
limit it must block, and every EN rising setup entry, at every corner and EN edge, must hold 1.5 ps inside
its limit and no longer 5 ps past it at a 2 ps step). The kit flop's figures under
our sine (`views/doc/kit_reference.json`) and the datasheet's like-for-like table are checked against
a bench of our own (`tests/independent/kit_sine.py`, `tests/test_kit_sine.py`).

### The routed block (`python -m ivrclk.block`, `tests/test_block.py`)
A shift chain (`spec.yaml` `block`) of every cell of the registry: `block.flops` and
`block.delay_cells` must together name every registry cell, or the block refuses to build, naming the
one left out. Stage i's flop is `flops[(i-1) % n]`; one of our delay cells sits in front of every
stage's D but the first, the delay cells taken in turn, and the hold planner adds the first delay cell
where STA's hold still fails. ORFS places and routes it (clock net dont_touch, no CTS, the delay cells
dont_touch); the test then requires the routed `6_final.v` to instantiate every registry cell
(`shared/cases/c-01` as well, and a copy with one cell's instances taken out fails both), every delay
instance handed to ORFS to survive with its master, the clock net to carry only flop clock pins, and
DRC and LVS of the merged GDS to pass.

### PPA targets
`brief.yaml` `targets` holds the library's PPA targets, each a figure of the datasheet's like-for-like
table (ours / sg13g2_dfrbp_1 under the same sine at tt, or ours alone), computed by
`python -m ivrclk.unmet` from the committed views: area <= 0.8x, clk->Q <= 0.8x (rise and fall),
energy per cycle <= 0.7x with D toggling and <= 0.4x with D held, setup + hold of a rising D at a
40 ps data edge <= 250 ps. Each one missed is a row of UNMET.md with its measured value. The
sign-off's own duration is a target too: CI within 60 minutes on two cores (`ci_two_cores`, read from
`views/doc/ci_time.json`, the wall time `.ci/run` printed for a clean clone under `taskset -c 0,1`:
66.1 minutes at b3131e3, 26.5 minutes on the other 6 cores of this machine; its speed varies from day
to day: the same benches ran 2.6 times faster on 2026-12-18 than on 2026-12-17, when 3429de3 took
91.4 minutes).
The delay cells' targets (at tt) come from their datasheet's table beside the kit's
sg13g2_dlygate4sd{1,2,3}_1, all extracted and measured by one bench (`python -m ivrclk.compare_kit
--delay-gates`, `views/doc/delay_reference.json`; the delay is the smaller of rise and fall at a
128.8 ps input edge and 5 fF): delay per um^2 >= 1.2x sg13g2_dlygate4sd3_1's, leakage per ps of delay
<= the lowest of the kit's three.

### Combinational cells: independent check and function
Every registry cell whose kind is not flop is checked by `tests/test_independent_comb.py` (our own
benches, `tests/independent/comb_bench.py`, written apart from `ivrclk/comb.py`: every Liberty entry at
tt, ss and ff, each damage of each entry caught, each tolerance edge on both sides) and by
`tests/test_funcsim.py` (>= 64 pseudo-random input changes, S pins too, on the extracted netlist at tt
and ss against the Verilog model in Icarus). A new combinational cell is a folder, not code.

### Circuit properties and design limits (on the extracted netlist, tt and ss)
Each gate checks a property of the cell itself, never a difference from an undamaged copy, so a
circuit fault fails it with the goldens regenerated. `ivrclk/faults.py` builds each fault into a
copy of the extracted netlist from the manifest's roles (clock NOR, conditional-capture device, EN
clamps, keeper, weak feedback); the test asserts that the named gate fails with its reason.

| gate | property | fault that must fail it |
|---|---|---|
| `nor_trip` (`ivrclk/properties.py`) | the clock NOR's DC trip point lies below VDD/2 | NOR re-skewed pull-up-strong |
| `conditional_capture` | D held equal to Q for 20 cycles: zero VDD/2 crossings on the set and reset stacks; energy per cycle D=1 held over D=0 held within the manifest's ratio | capture device's gate tied on |
| function, zero transitions (`funcsim`, `gating`) | Q as the Verilog model; no node crosses VDD/2 while gated, entered from every (D, Q) state | EN and CLK swapped; EN clamps removed; the data NOR with D on top and no clamp (as before issue 7) |
| `retention` | every storage node keeps its level from each stored state, clock stopped at trough and peak, EN low and high: at DC, over 10 us at ss (125 C), and while gated with the clock running | keeper cut; weak feedback cut |
| `limits` (`ivrclk/limits.py`) | the manifest's design limits at tt and ss: clk->Q, D setup and hold at a 40 ps data edge (decided at the limit: both start states pass there and 5, 20, 80 ps beyond), energy per cycle toggling and gated, CLK pin capacitance | the NOR's pull-down weakened (L doubled) |

Two clean builds give byte-identical GDS (no timestamps), LEF and extracted netlist; a test builds
each cell twice in separate folders. The extracted netlist is canonical: klayout-pex numbers nets,
devices and sub-nodes in run order, so `ivrclk.pex` names nets and devices as the hand CDL does (from
kpex's own LVS cross-reference), device-terminal sub-nodes `NET.DEVICE.TERMINAL`, network nodes
`NET.n<k>.LAYER` by their place in the RC network, and sorts every element. A source diffusion that
no resistor joins to its rail is an error naming the node: our cells draw every source contact (the
kit's reference cells, whose layout is not ours, are tied and the netlist header lists each tie).

Sign-off runs on the cell registry only: no switch puts a kit cell in the place of one of ours, and
the block test asserts its registers are our flops. A manifest missing a required field is refused;
an empty parameter list fails at collection; bad input on any `python -m ivrclk.<module>` gives one
line and a non-zero exit.

`UNMET.md`, which CI prints, is the one list of what is not met: every item of the brief
(`brief.yaml`: cells, benches, the routed block, corners, figure targets) not yet built or met.
`python -m ivrclk.unmet` writes it from brief.yaml, the cell registry and spec.yaml; a test fails
when it lacks a row.
