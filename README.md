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

Each cell lives in `cells/<name>/`: the hand-written CDL (M lines, the kit's device names), a manifest
(pins, function, layout route and why) and the layout source. Committed views: `views/lef`, `views/lib`
(tt, ss, ff), `views/verilog`, `views/doc` (one-page datasheet). GDS, extraction output and routed
results are build outputs, never committed.

### The clock
The stated clock is a 200 MHz sine from 0 to 1.2 V (`spec.yaml`, the single source of the sine,
corners, row and the routed block's constraints). The Liberty clock-pin transition is the sine's own
10-90% edge, asin(0.8)/(pi f) = 1.476 ns, with 10/90 slew thresholds declared.

### How the gated SCCER works (`ivrclk_sccerg_1`)
- `CKB = NOR(CLK, EN)`, pull-down stronger than pull-up (trip point below VDD/2), long gates: on a
  rising sine CKB falls late enough to leave a capture window while CLK and CKB are both high; on a
  falling sine it rises too late to open a second one. EN high holds CKB low.
- Data is gated too: `DB = NOR(D, EN)`, `DG = NOT(DB)`; while EN is high DB=0 and DG=1 whatever D does.
- Set: node X falls in the window when D=1 and QB=1 (the conditional-capture device MNS2, gated by QB);
  X low pulls the storage node QI up. Reset: QI falls in the window when DB=1.
- Q is static (QI/QB with a weak feedback inverter; output buffer). X is never floating: QB low
  restores it after a set, a weak keeper gated by QI holds it otherwise.
- Stack nodes between two held-off devices are clamped by EN, so with EN high no internal node moves
  (measured: zero VDD/2 crossings in 100 gated cycles with D toggling, tt and ss).

## Layout route
Layout is drawn by a klayout.db script per cell (`cells/<name>/layout.py`) over `ivrclk/layout.py`,
whose every spacing comes from the kit's rule table by rule name (`ivrclk/rules.py` reads
`sg13g2_tech_default.json`), and whose layers come from the kit's layer properties (`ivrclk/layers.py`).
lclayout 0.0.18 did not route a 20-transistor flop on this machine (shared notes), so the flops take
the klayout.db route; the manifest records it. Metal1 only inside the cell, as the kit's flops.

## Substitutions
- **lctime is not served** by the package registry here: Liberty comes from our own ngspice benches
  (`ivrclk/char.py`), and a separate bench written apart from the characterizer (`tests/independent/`)
  checks every entry type.

## Sign-off gates (`make test`)
DRC (kit `run_drc.py --no_density`, extra deck on) alone, in a row between kit cells and in an
abutment array; LVS (kit KLayout deck) against the hand CDL, decided from the lvsdb; klayout-pex 2.5D
RC extraction with no floating terminal; ngspice on the extracted netlist with a sine clock at tt and
ss against the Verilog model in Icarus; zero transitions while gated; Liberty regenerated within 1%
(0.5 ps); an arc re-simulated on the extracted netlist within 5% (2 ps); an independent bench per
entry type; cross-view pins; XOR originality against every sg13g2_stdcell cell; OpenSTA; the routed
block (ORFS, clock net dont_touch, no CTS) with DRC and LVS of its merged GDS; the spec against the SDC;
damaged copies, each caught by its gate; `nokit` for an unknown kit.

Figures measured and not yet met are listed in `UNMET.md`, which CI prints.
